orrery-tune sampling comparator, capacitance on each filter output
.param enable=0 zero=0

vsup vdd 0 dc {vdd}

* bias block's 10 uA sink
vbias feed 0 dc {vdd}
iref feed nref dc 10u
xmref nref nref 0 0 sg13_hv_nmos w=10u l=4u ng=1 m=1
xmib ib nref 0 0 sg13_hv_nmos w=10u l=4u ng=1 m=1
cnref nref 0 1p

* 1 MHz probe on inp, inn held
vinp inps 0 dc 1.0 ac 1
vinn inns 0 dc 1.0
rinp inps inp 1k
rinn inns inn 1k

* static controls: off, or on with the auto-zero closed (zero) or open
ven en 0 dc {enable*vdd}
venb en_b 0 dc {(1-enable)*vdd}
vs s 0 dc {zero*vdd}
vsb s_b 0 dc {(1-zero)*vdd}
vd d 0 dc 0
vdb d_b 0 dc {vdd}

xdut vdd 0 ib inp inn en en_b s s_b d d_b out out_b compar

* timer held at zero, as in the first 200 ns of the auto-zero, when the load is largest
vtimer xdut.timer 0 dc 0

.control
set num_threads=1
let mode = 0
let cin_off_ff = 0
let cin_zero_ff = 0
let cin_hold_ff = 0
while mode < 3
  if mode = 0
    alterparam enable = 0
    alterparam zero = 0
  end
  if mode = 1
    alterparam enable = 1
    alterparam zero = 1
  end
  if mode = 2
    alterparam enable = 1
    alterparam zero = 0
  end
  reset
  ac lin 1 1meg 1meg
  let load = imag((v(inps) - v(inp)) / 1k / v(inp)) / (2 * pi * 1meg) * 1e15
  if mode = 0
    let cin_off_ff = load
  end
  if mode = 1
    let cin_zero_ff = load
  end
  if mode = 2
    let cin_hold_ff = load
  end
  let mode = mode + 1
end
print cin_off_ff cin_zero_ff cin_hold_ff
.endc
.end
