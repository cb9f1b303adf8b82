orrery-tune distortion at 20 kHz
.include "$ROOT/spice/orrery_tune.spice"
.include "$ROOT/benches/fixture.spice"
@corner
vinp inps 0 dc 1.0 ac 0.5 sin(1.0 0.25 20k)
vinn inns 0 dc 1.0 ac -0.5 sin(1.0 -0.25 20k)

* numerical floor: a linear RC of kit passives under the same transient
vfloor floorin 0 dc 1.0 sin(1.0 0.5 20k)
xrfloor floorin floorout 0 rppd w=2u l=384u b=0
xcfloor floorout 0 cap_cmim w=40.82u l=40.82u

* KLU took a fifth less time than Sparse on the start-up search's transient with
* the same timepoints, and gave this bench's figures unchanged at tt; every
* operating point here starts from the corner's nodesets
.option klu

.control
save outp outn floorout xdut.x1p xdut.x1n
set code_by_reset
@search

* input level for 1.0 Vppd at the output
ac lin 1 20k 20k
let gain = mag(v(outp) - v(outn))
let amplitude = 0.25 / gain
let opposite = -amplitude
alter vinp sin = [ 1.0 $&amplitude 20k ]
alter vinn sin = [ 1.0 $&opposite 20k ]

tran 20n 170u 0 20n
let vout = v(outp) - v(outn)
wrdata thd_record.txt vout
let ocm = (v(outp) + v(outn)) / 2
wrdata ocm_record.txt ocm
let x1cm = (v(xdut.x1p) + v(xdut.x1n)) / 2
wrdata x1cm_record.txt x1cm
wrdata floor_record.txt v(floorout)
echo "figure code = $nearest"
.endc
.end
