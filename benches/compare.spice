orrery-tune distortion for the comparison with the plain-cell copy
.include "$ROOT/spice/orrery_tune.spice"
.include "$ROOT/benches/fixture.spice"
@corner
vinp inps 0 dc 1.0 ac 0.5 sin(1.0 0.25 20k)
vinn inns 0 dc 1.0 ac -0.5 sin(1.0 -0.25 20k)

* KLU took a fifth less time than Sparse on the start-up search's transient with
* the same timepoints, and gave this bench's figures unchanged at tt; every
* operating point here starts from the corner's nodesets
.option klu

.control
save outp outn
set code_by_reset
@search

* 1.0 Vppd at the output
ac lin 1 20k 20k
let gain = mag(v(outp) - v(outn))
let amplitude = 0.25 / gain
let opposite = -amplitude
alter vinp sin = [ 1.0 $&amplitude 20k ]
alter vinn sin = [ 1.0 $&opposite 20k ]
tran 20n 250u 0 20n
let filtered = v(outp) - v(outn)
wrdata linear_record.txt filtered
echo "figure code = $nearest"
echo "figure corner_hz = $f_nearest"
.endc
.end
