orrery-tune resistor array, cell ratio and gate node pole
* Each gate node sees its input (or damping) cell against its feedback (or second
* integrator) cell. At DC the filter's output follows its input, so the two far
* ends share one source here and the near ends sit on the summing node at vcm.
* 4.8 uA into four 1 Mohm legs sets V_c near 1.2 V, the cells near 50 kohm at tt
.param vcm=1.0 itune=4.8u

xdut drive drive drive drive drive drive drive drive
+ b0 b1 b2 b3 b4 b5 b6 b7 m0 m1 m2 m3 0 rarray

vdrive drive 0 dc {vcm}
vb0 b0 0 dc {vcm}
vb1 b1 0 dc {vcm}
vb2 b2 0 dc {vcm}
vb3 b3 0 dc {vcm}
vb4 b4 0 dc {vcm}
vb5 b5 0 dc {vcm}
vb6 b6 0 dc {vcm}
vb7 b7 0 dc {vcm}

* tuning current from the supply, as the DAC's sources feed each gate node
vsup vdd 0 dc {vdd}
im0 vdd m0 dc {itune} ac 0
im1 vdd m1 dc {itune} ac 0
im2 vdd m2 dc {itune} ac 0
im3 vdd m3 dc {itune} ac 0

.control
* conductance of each cell, from a step of the far ends about vcm
dc vdrive 0.99 1.01 0.02
if length(v(drive)) <> 2
  set failed = "conductance step"
end
let g0 = (i(vb0)[1] - i(vb0)[0]) / 0.02
let g1 = (i(vb1)[1] - i(vb1)[0]) / 0.02
let g2 = (i(vb2)[1] - i(vb2)[0]) / 0.02
let g3 = (i(vb3)[1] - i(vb3)[0]) / 0.02
let g4 = (i(vb4)[1] - i(vb4)[0]) / 0.02
let g5 = (i(vb5)[1] - i(vb5)[0]) / 0.02
let g6 = (i(vb6)[1] - i(vb6)[0]) / 0.02
let g7 = (i(vb7)[1] - i(vb7)[0]) / 0.02
let gmin = g0
let gmin = (gmin + g1 - abs(gmin - g1)) / 2
let gmin = (gmin + g2 - abs(gmin - g2)) / 2
let gmin = (gmin + g3 - abs(gmin - g3)) / 2
let gmin = (gmin + g4 - abs(gmin - g4)) / 2
let gmin = (gmin + g5 - abs(gmin - g5)) / 2
let gmin = (gmin + g6 - abs(gmin - g6)) / 2
let gmin = (gmin + g7 - abs(gmin - g7)) / 2
if gmin <= 0
  set failed = "cell conductance"
end

let ratio_m0_db = 20 * log10(g0 / g1)
let ratio_m1_db = 20 * log10(g2 / g3)
let ratio_m2_db = 20 * log10(g4 / g5)
let ratio_m3_db = 20 * log10(g6 / g7)
if abs(ratio_m0_db) >= abs(ratio_m1_db)
  let gain_db = ratio_m0_db
else
  let gain_db = ratio_m1_db
end
if abs(ratio_m2_db) >= abs(ratio_m3_db)
  let q_ratio_db = ratio_m2_db
else
  let q_ratio_db = ratio_m3_db
end
let cell_kohm = 2e-3 / (g0 + g1)
set figures = ( "gain_db = $&gain_db" "q_ratio_db = $&q_ratio_db" )
set figures = ( $figures "ratio_m0_db = $&ratio_m0_db" "ratio_m1_db = $&ratio_m1_db" )
set figures = ( $figures "ratio_m2_db = $&ratio_m2_db" "ratio_m3_db = $&ratio_m3_db" )
set figures = ( $figures "cell_kohm = $&cell_kohm" )

* gate node above vcm, and what it leaves the DAC's sources below vdd
op
let vc = v(m0) - 1.0
let headroom = v(vdd) - v(m0)
set figures = ( $figures "vc = $&vc" "headroom = $&headroom" )

* gate node impedance, one node driven at a time; a failed measure keeps -1
alter @im0[acmag] = 1
ac dec 40 1k 100meg
let pole_hz = -1
let z = vm(m0) / vm(m0)[0]
meas ac pole_hz when z=0.70711 fall=1
let gate_kohm = vm(m0)[0] / 1e3
set figures = ( $figures "gate_kohm = $&gate_kohm" )
let pole_khz = pole_hz / 1e3
set pole_m0 = $&pole_khz
alter @im0[acmag] = 0

alter @im1[acmag] = 1
ac dec 40 1k 100meg
let pole_hz = -1
let z = vm(m1) / vm(m1)[0]
meas ac pole_hz when z=0.70711 fall=1
let pole_khz = pole_hz / 1e3
set pole_m1 = $&pole_khz
alter @im1[acmag] = 0

alter @im2[acmag] = 1
ac dec 40 1k 100meg
let pole_hz = -1
let z = vm(m2) / vm(m2)[0]
meas ac pole_hz when z=0.70711 fall=1
let pole_khz = pole_hz / 1e3
set pole_m2 = $&pole_khz
alter @im2[acmag] = 0

alter @im3[acmag] = 1
ac dec 40 1k 100meg
let pole_hz = -1
let z = vm(m3) / vm(m3)[0]
meas ac pole_hz when z=0.70711 fall=1
let pole_khz = pole_hz / 1e3
set pole_m3 = $&pole_khz

* lowest of the four poles
let pole_khz = $pole_m0
let pole_khz = (pole_khz + $pole_m1 - abs(pole_khz - $pole_m1)) / 2
let pole_khz = (pole_khz + $pole_m2 - abs(pole_khz - $pole_m2)) / 2
let pole_khz = (pole_khz + $pole_m3 - abs(pole_khz - $pole_m3)) / 2
if pole_khz <= 0
  set failed = "pole measure"
end
set figures = ( $figures "pole_khz = $&pole_khz" "pole_m0_khz = $pole_m0" "pole_m3_khz = $pole_m3" )

* a failed step or measure prints no figure, so the row fails
if $?failed
  echo "ratio: $failed failed"
else
  foreach line $figures
    echo $line
  end
end
.endc
.end
