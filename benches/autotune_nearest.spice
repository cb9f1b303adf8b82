orrery-tune nearest code and the corner at the code that the start-up search picked
.include "$ROOT/spice/orrery_tune.spice"
.include "$ROOT/benches/fixture.spice"
@corner
vinp inps 0 dc 1.0 ac 0.5
vinn inns 0 dc 1.0 ac -0.5

.control
save outp outn
set past_range = 1
set code_by_reset
@search

alterparam code = @@code
reset
ac dec 100 10k 3meg
let response = db(v(outp) - v(outn))
meas ac passband find response at=10e3
let edge = passband - 3.0103
meas ac picked_hz when response = $&edge
let error_pct = 100 * abs(picked_hz - 300e3) / 300e3
let code_delta = @@code - $nearest
echo "figure nearest_code = $nearest"
echo "figure code_delta = $&code_delta"
echo "figure corner_hz = $&picked_hz"
echo "figure error_pct = $&error_pct"
.endc
.end
