cubic coefficients of the linearized and plain resistor cells
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include rarray.spice
.include rarray_plain.spice
.option method=gear reltol=1e-4
.temp 27

* drive
vcm cm 0 dc 1.0
vdiff d 0 dc 0
eap ap cm d 0 0.5
ean an cm d 0 -0.5

* summing nodes at vcm, sensing the current each cell delivers
vsum0 sum0 cm dc 0
vsum2 sum2 cm dc 0
vsum4 sum4 cm dc 0
vsum6 sum6 cm dc 0
vsumpp sumpp cm dc 0
vsumpn sumpn cm dc 0

* linearized p/n pairs
* cells 0 and 2 have their gate partners (1 and 3) tied to vcm. Cells 4 and 6 have
* partners carrying the same voltages, as R_Q and R_2 do in the filter.
xlin ap cm an cm ap ap an an sum0 cm sum2 cm sum4 cm sum6 cm m0 m1 m2 m3 0 rarray
im0 0 m0 dc 5u
im1 0 m1 dc 5u
im2 0 m2 dc 5u
im3 0 m3 dc 5u

* plain cells 0 and 1
xplain ap an cm cm cm cm cm cm sumpp sumpn cm cm cm cm cm cm vg 0 rarray_plain
vgate vg 0 dc 2.2

.control
set num_threads=1

* bisection on the gate currents and vg to 50 kohm at v = 0
set lowa = 0
set higha = 10e-6
set lowb = 0
set highb = 10e-6
set lowp = 1.0
set highp = 3.0
repeat 36
  let trial = ($lowa + $higha) / 2
  set triala = "$&trial"
  let trial = ($lowb + $highb) / 2
  set trialb = "$&trial"
  let trial = ($lowp + $highp) / 2
  set trialp = "$&trial"
  alter im0 dc = $triala
  alter im1 dc = $triala
  alter im2 dc = $trialb
  alter im3 dc = $trialb
  alter vgate dc = $trialp
  dc vdiff -1m 1m 1m
  let ga = (vsum0#branch[2] - vsum2#branch[2] - vsum0#branch[0] + vsum2#branch[0]) / 2m
  let gb = (vsum4#branch[2] - vsum6#branch[2] - vsum4#branch[0] + vsum6#branch[0]) / 2m
  let gp = (vsumpp#branch[2] - vsumpn#branch[2] - vsumpp#branch[0] + vsumpn#branch[0]) / 2m
  if ga < 20u
    set lowa = $triala
  else
    set higha = $triala
  end
  if gb < 20u
    set lowb = $trialb
  else
    set highb = $trialb
  end
  if gp < 20u
    set lowp = $trialp
  else
    set highp = $trialp
  end
  destroy all
end
op
let vc = v(m0) - 1.0
echo "im_lin = $triala"
echo "vc_lin = $&vc"
echo "vg_plain = $trialp"

* sweep
dc vdiff -1 1 10m
let v = v(d)
let points = length(v)
let s2 = mean(v^2)
let s4 = mean(v^4)
let s6 = mean(v^6)

* least squares on v and v^3, odd part only
let lin = vsum0#branch - vsum2#branch
let plain = vsumpp#branch - vsumpn#branch
let driven = vsum4#branch - vsum6#branch
let lin_odd = lin * 0
let plain_odd = lin * 0
let driven_odd = lin * 0
let k = 0
while k < points
  let lin_odd[k] = (lin[k] - lin[points - 1 - k]) / 2
  let plain_odd[k] = (plain[k] - plain[points - 1 - k]) / 2
  let driven_odd[k] = (driven[k] - driven[points - 1 - k]) / 2
  let k = k + 1
end
let cubic_lin = (s2 * mean(v^3 * lin_odd) - s4 * mean(v * lin_odd)) / (mean(v * lin_odd) * s6 - mean(v^3 * lin_odd) * s4)
let cubic_plain = (s2 * mean(v^3 * plain_odd) - s4 * mean(v * plain_odd)) / (mean(v * plain_odd) * s6 - mean(v^3 * plain_odd) * s4)
let cubic_driven = (s2 * mean(v^3 * driven_odd) - s4 * mean(v * driven_odd)) / (mean(v * driven_odd) * s6 - mean(v^3 * driven_odd) * s4)
let cubic_ratio = cubic_plain / cubic_lin
let cubic_ratio_driven = cubic_plain / cubic_driven
echo "cubic_lin = $&cubic_lin"
echo "cubic_plain = $&cubic_plain"
echo "cubic_ratio = $&cubic_ratio"
echo "cubic_lin_driven = $&cubic_driven"
echo "cubic_ratio_driven = $&cubic_ratio_driven"
.endc
.end
