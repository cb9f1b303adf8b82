orrery-tune sampling comparator, residual offset, decision delay and supply current
.param tclk=277.78n ten=0.3u
.param tsr={ten+5*tclk} tsf={ten+8*tclk} tdr={tsf+12*tclk} tdf={tdr+2*tclk} tstep={tsf+6*tclk}
.param step=0 base=20m vcm=1.0

vsup vdd 0 dc {vdd}

* bias block's 10 uA sink
vbias feed 0 dc {vdd}
iref feed nref dc 10u
xmref nref nref 0 0 sg13_hv_nmos w=10u l=4u ng=1 m=1
xmib ib nref 0 0 sg13_hv_nmos w=10u l=4u ng=1 m=1
cnref nref 0 1p

* filter outputs with the ADC's 2 pF, base standing in for the filter's own offset
vinp inps 0 pwl(0 {vcm+base/2} {tstep} {vcm+base/2} {tstep+20n} {vcm+base/2+step/2})
vinn inns 0 pwl(0 {vcm-base/2} {tstep} {vcm-base/2} {tstep+20n} {vcm-base/2-step/2})
rinp inps inp 1k
rinn inns inn 1k
cinp inp 0 2p
cinn inn 0 2p

* controls from the level shifters
ven ens 0 pwl(0 0 {ten} 0 {ten+5n} {vdd})
venb enbs 0 pwl(0 {vdd} {ten} {vdd} {ten+5n} 0)
vs ss 0 pwl(0 0 {tsr} 0 {tsr+5n} {vdd} {tsf} {vdd} {tsf+5n} 0)
vsb sbs 0 pwl(0 {vdd} {tsr} {vdd} {tsr+5n} 0 {tsf} 0 {tsf+5n} {vdd})
vd ds 0 pwl(0 0 {tdr} 0 {tdr+5n} {vdd} {tdf} {vdd} {tdf+5n} 0)
vdb dbs 0 pwl(0 {vdd} {tdr} {vdd} {tdr+5n} 0 {tdf} 0 {tdf+5n} {vdd})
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
save vdd inp inn inps inns d out out_b vsup#branch

* the decision is read one clock after d rises (tdr + tclk)
let read = 6.134u
let low = -10m
let high = 10m
let pass = 0
let order = 0
let trial = 0

* both ends of the range first, then bisection on the step between the samples
while pass < 18
  let trial = (low + high) / 2
  if pass = 0
    let trial = low
  end
  if pass = 1
    let trial = high
  end
  alterparam step = $&trial
  reset
  tran 2n 6.5u
  meas tran upper find v(out) at=$&read
  meas tran lower find v(out_b) at=$&read
  if pass < 2
    if (upper - lower) * (2 * pass - 1) > 0
      let order = order + 1
    end
  else
    if upper > lower
      let high = trial
    else
      let low = trial
    end
  end
  let pass = pass + 1
end

* 99 marks a range that does not hold the threshold
let offset_mv = (low + high) / 2 * 1e3
if order < 2
  let offset_mv = 99
end
print offset_mv

* delay at 1 mV, supply current and input disturbance
alterparam step = 1m
reset
tran 2n 6.5u
meas tran supply avg v(vdd) from=1u to=2u
let half = supply / 2
meas tran delay trig v(d) val=$&half rise=1 targ v(out) val=$&half rise=1
let delay_ns = delay * 1e9
meas tran drawn_on avg vsup#branch from=3u to=5u
meas tran drawn_off avg vsup#branch from=50n to=250n
let supply_on_ua = -drawn_on * 1e6
let supply_off_na = -drawn_off * 1e9
let kick = abs(v(inp) - v(inps))
let kick_n = abs(v(inn) - v(inns))
let kick = (kick + kick_n + abs(kick - kick_n)) / 2
meas tran kick_sample max kick from=2.52u to=2.8u
meas tran kick_latch max kick from=5.85u to=6.4u
let kick_mv = (kick_sample + kick_latch + abs(kick_sample - kick_latch)) / 2 * 1e3
print delay_ns supply_on_ua supply_off_na kick_mv

* delay at 0.5 mV beyond the threshold
let trial = (low + high) / 2 + 0.5m
alterparam step = $&trial
reset
tran 2n 6.5u
meas tran supply avg v(vdd) from=1u to=2u
let half = supply / 2
meas tran settle trig v(d) val=$&half rise=1 targ v(out) val=$&half rise=1
let resolve_ns = settle * 1e9
print resolve_ns
.endc
.end
