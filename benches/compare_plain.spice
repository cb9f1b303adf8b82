orrery-tune plain-cell copy at the filter's corner frequency
.include "$ROOT/benches/orrery_tune_plain.spice"
.param vgate=2.2
vsup vdd 0 {vdd}
iiref vdd iref 10u
vcmref vcmsource 0 1.0
rcmref vcmsource vcm 1k
vinp inps 0 dc 1.0 ac 0.5 sin(1.0 0.25 20k)
vinn inns 0 dc 1.0 ac -0.5 sin(1.0 -0.25 20k)
rinp inps inp 100
rinn inns inn 100
cloadp outp 0 2p
cloadn outn 0 2p
vvg vgsource 0 {vgate}
rvg vgsource vg 1k
xplain vdd 0 inp inn outp outn vcm iref vg orrery_tune_plain

.control
save outp outn

* gate voltage for the filter's corner frequency, by bisection
set target = @@corner_hz
set vg_low = 1.5
set vg_high = 3.0
set count = 0
while $count < 16
  let middle = ($vg_low + $vg_high) / 2
  set vg = "$&middle"
  alter vvg dc = $vg
  ac dec 100 10k 3meg
  let response = db(v(outp) - v(outn))
  meas ac passband find response at=10e3
  let edge = passband - 3.0103
  meas ac corner when response = $&edge
  set f_plain = "$&corner"
  if corner < $target
    set vg_low = $vg
  else
    set vg_high = $vg
  end
  let next = $count + 1
  set count = "$&next"
end
echo "search: plain gate $vg V, corner $f_plain Hz"
let miss_pct = abs($f_plain - $target) / $target * 100
if miss_pct > 1
  echo "error: the plain copy reaches $f_plain Hz at the end of its gate range, not $target Hz"
end

* 1.0 Vppd at the output
ac lin 1 20k 20k
let gain = mag(v(outp) - v(outn))
let amplitude = 0.25 / gain
let opposite = -amplitude
alter vinp sin = [ 1.0 $&amplitude 20k ]
alter vinn sin = [ 1.0 $&opposite 20k ]
tran 20n 250u 0 20n
let plainout = v(outp) - v(outn)
wrdata plain_record.txt plainout
echo "figure plain_vg = $vg"
echo "figure plain_corner_hz = $f_plain"
.endc
.end
