orrery-tune sampling comparator, threshold shift in the cycle after a 1.2 V overdrive
.param tclk=277.78n ten=0.3u
.param tsr={ten+5*tclk} tsf={ten+8*tclk} tdr={tsf+12*tclk} tdf={tdr+2*tclk}
.param tsf2={tdf+3*tclk} tdr2={tsf2+12*tclk} tdf2={tdr2+2*tclk}
.param tswing={tsf+6*tclk} tback={tdr+1.5*tclk} tstep={tsf2+6*tclk}
.param step=0 sense=1 swing=1.2 vcm=1.0

vsup vdd 0 dc {vdd}

* bias block's 10 uA sink
vbias feed 0 dc {vdd}
iref feed nref dc 10u
xmref nref nref 0 0 sg13_hv_nmos w=10u l=4u ng=1 m=1
xmib ib nref 0 0 sg13_hv_nmos w=10u l=4u ng=1 m=1
cnref nref 0 1p

* overdrive in the first cycle, back to zero once decided, searched step in the second
vdiff diff 0 pwl(0 {-sense*swing/2} {tswing} {-sense*swing/2} {tswing+100n} {sense*swing/2}
+ {tback} {sense*swing/2} {tback+100n} 0 {tstep} 0 {tstep+20n} {step})
einp inps 0 vol='vcm + v(diff) / 2'
einn inns 0 vol='vcm - v(diff) / 2'
rinp inps inp 1k
rinn inns inn 1k
cinp inp 0 2p
cinn inn 0 2p

* controls from the level shifters, two cycles, the second auto-zero as short as allowed
ven ens 0 pwl(0 0 {ten} 0 {ten+5n} {vdd})
venb enbs 0 pwl(0 {vdd} {ten} {vdd} {ten+5n} 0)
vs ss 0 pwl(0 0 {tsr} 0 {tsr+5n} {vdd} {tsf} {vdd} {tsf+5n} 0
+ {tdf} 0 {tdf+5n} {vdd} {tsf2} {vdd} {tsf2+5n} 0)
vsb sbs 0 pwl(0 {vdd} {tsr} {vdd} {tsr+5n} 0 {tsf} 0 {tsf+5n} {vdd}
+ {tdf} {vdd} {tdf+5n} 0 {tsf2} 0 {tsf2+5n} {vdd})
vd ds 0 pwl(0 0 {tdr} 0 {tdr+5n} {vdd} {tdf} {vdd} {tdf+5n} 0
+ {tdr2} 0 {tdr2+5n} {vdd} {tdf2} {vdd} {tdf2+5n} 0)
vdb dbs 0 pwl(0 {vdd} {tdr} {vdd} {tdr+5n} 0 {tdf} 0 {tdf+5n} {vdd}
+ {tdr2} {vdd} {tdr2+5n} 0 {tdf2} 0 {tdf2+5n} {vdd})
ren ens en 1k
renb enbs en_b 1k
rs ss s 1k
rsb sbs s_b 1k
rd ds d 1k
rdb dbs d_b 1k

xdut vdd 0 ib inp inn en en_b s s_b d d_b out out_b compar

* down-shifter gates
cout out 0 20f
coutb out_b 0 20f

.control
set num_threads=1
save vdd inp inn inps inns out out_b

* tdr + 1 clock and tdr2 + 1 clock, and the second auto-zero's start
let first = 6.134u
let second = 10.856u
let again = 6.412u
let sense = 1
let low = 0
let high = 0
let pass = 0
let trial = 0
let wrong = 0
let after_rise = 0
let after_fall = 0
let reference = 0
let kick_reset_mv = 0
while sense > -2
  alterparam sense = $&sense
  let low = -10m
  let high = 10m
  let pass = 0
  while pass < 16
    let trial = (low + high) / 2
    alterparam step = $&trial
    reset
    tran 2n 11.2u
    meas tran upper find v(out) at=$&first
    meas tran lower find v(out_b) at=$&first
    if sense * (upper - lower) < 0
      let wrong = wrong + 1
    end
    meas tran upper find v(out) at=$&second
    meas tran lower find v(out_b) at=$&second
    if upper > lower
      let high = trial
    else
      let low = trial
    end
    let pass = pass + 1
  end
  if sense > 0
    let after_rise = (low + high) / 2
  end
  if sense < 0
    let after_fall = (low + high) / 2
  end
  if sense = 0
    let reference = (low + high) / 2
  end

  * input disturbance when the auto-zero pulls the input plates back
  let kick = abs(v(inp) - v(inps))
  let kick_n = abs(v(inn) - v(inns))
  let kick = (kick + kick_n + abs(kick - kick_n)) / 2
  meas tran kick_reset max kick from=$&again to=7u
  if kick_reset * 1e3 > kick_reset_mv
    let kick_reset_mv = kick_reset * 1e3
  end
  if sense = 0
    let sense = -2
  end
  if sense = -1
    let sense = 0
  end
  if sense = 1
    let sense = -1
  end
end

* shift of the threshold after each overdrive, and overdriven cycles decided the wrong way
let memory_rise_mv = (after_rise - reference) * 1e3
let memory_fall_mv = (after_fall - reference) * 1e3
let wrong_decisions = wrong
print memory_rise_mv memory_fall_mv wrong_decisions kick_reset_mv
.endc
.end
