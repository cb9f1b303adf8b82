orrery-tune against the plain-cell copy
.include "$ROOT/spice/orrery_tune.spice"
.include "$ROOT/benches/orrery_tune_plain.spice"
.include "$ROOT/benches/fixture.spice"
.param amp=0.25
vinp inps 0 dc 1.0 ac 0.5 sin(1.0 {amp} 20k)
vinn inns 0 dc 1.0 ac -0.5 sin(1.0 {-amp} 20k)

* plain copy, with its own reference current and gate voltage
.param vgate=2.2
iirefplain vdd irefplain 10u
vvg vgsource 0 {vgate}
rvg vgsource vg 1k
rplainp inps plainp 100
rplainn inns plainn 100
cplainp plainoutp 0 2p
cplainn plainoutn 0 2p
xplain vdd 0 plainp plainn plainoutp plainoutn vcm irefplain vg orrery_tune_plain
.nodeset v(xplain.x1p)=1 v(xplain.x1n)=1 v(xplain.x2p)=1 v(xplain.x2n)=1
.nodeset v(xplain.y1p)=1 v(xplain.y1n)=1 v(plainoutp)=1 v(plainoutn)=1
.nodeset v(xplain.ib1)={vdd-1.1} v(xplain.ib2)={vdd-1.1}

.control
save outp outn plainoutp plainoutn
@search

* gate voltage of the plain copy for the same corner, by bisection
set vg_low = 1.5
set vg_high = 3.0
set count = 0
while $count < 16
  let middle = ($vg_low + $vg_high) / 2
  set vg = "$&middle"
  alterparam vgate = $vg
  reset
  ac dec 100 10k 3meg
  let response = db(v(plainoutp) - v(plainoutn))
  meas ac passband find response at=10e3
  let edge = passband - 3.0103
  meas ac corner when response = $&edge
  set f_plain = "$&corner"
  if corner < $f_nearest
    set vg_low = $vg
  else
    set vg_high = $vg
  end
  let next = $count + 1
  set count = "$&next"
end
echo "search: plain gate $vg V, corner $f_plain Hz"

* both copies at 1.0 Vppd out
ac lin 1 20k 20k
let gain = mag(v(outp) - v(outn))
let amplitude = 0.25 / gain
alterparam amp = $&amplitude
reset
tran 20n 250u 0 20n
let linear = v(outp) - v(outn)
let plain = v(plainoutp) - v(plainoutn)
wrdata linear_record.txt linear
wrdata plain_record.txt plain
echo "figure code = $nearest"
echo "figure plain_vg = $vg"
.endc
.end
