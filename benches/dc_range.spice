orrery-tune DC gain at the ends of the input common-mode range
.include "$ROOT/spice/orrery_tune.spice"
.include "$ROOT/benches/fixture.spice"
@corner
vinp inps 0 dc 1.0 ac 0.5
vinn inns 0 dc 1.0 ac -0.5

.control
save outp outn
set code_by_reset
@search

* the code stays at the one found at 1.0 V while the driver's common mode moves
alter vinp dc = 0.975
alter vinn dc = 0.975
ac lin 1 1 1
let low = 20 * log10(mag(v(outp) - v(outn)))
set low = "$&low"

alter vinp dc = 1.025
alter vinn dc = 1.025
ac lin 1 1 1
let high = 20 * log10(mag(v(outp) - v(outn)))
set high = "$&high"

let worst = $low
if abs($high) > abs($low)
  let worst = $high
end
echo "figure code = $nearest"
echo "figure gain_low_db = $low"
echo "figure gain_high_db = $high"
echo "figure gain_db = $&worst"
.endc
.end
