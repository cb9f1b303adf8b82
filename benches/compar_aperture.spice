orrery-tune sampling comparator, sampling instants against the cmp_s and cmp_d edges
.param tclk=277.78n ten=0.3u
.param tsr={ten+5*tclk} tsf={ten+8*tclk} tdr={tsf+12*tclk} tdf={tdr+2*tclk} tstep={tsf+6*tclk}
.param step=0 slope1=0 slope2=0 span=150n vcm=1.0
.param first={tsf+2.5n} second={tdr+2.5n}

vsup vdd 0 dc {vdd}

* bias block's 10 uA sink
vbias feed 0 dc {vdd}
iref feed nref dc 10u
xmref nref nref 0 0 sg13_hv_nmos w=10u l=4u ng=1 m=1
xmib ib nref 0 0 sg13_hv_nmos w=10u l=4u ng=1 m=1
cnref nref 0 1p

* a ramp through each sampling edge (mid-edge at first and second), and the searched step between them
vramp ramp 0 pwl(0 {-slope1*span} {first-span} {-slope1*span} {first+span} {slope1*span}
+ {first+span+500n} {slope1*span} {first+span+600n} {-slope2*span} {second-span} {-slope2*span}
+ {second+span} {slope2*span})
vstep jump 0 pwl(0 0 {tstep} 0 {tstep+20n} {step})
einp inps 0 vol='vcm + (v(ramp) + v(jump)) / 2'
einn inns 0 vol='vcm - (v(ramp) + v(jump)) / 2'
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
save out out_b inp inn

* thresholds with no ramp, a 0.2 mV/ns ramp through both edges, and through the first alone
let read = 6.134u
let edge = 2.52474u
let rate = 0.2e6
let round = 0
let low = 0
let high = 0
let pass = 0
let trial = 0
let still = 0
let both = 0
let alone = 0
while round < 3
  if round = 0
    alterparam slope1 = 0
    alterparam slope2 = 0
  end
  if round = 1
    alterparam slope1 = $&rate
    alterparam slope2 = $&rate
  end
  if round = 2
    alterparam slope1 = $&rate
    alterparam slope2 = 0
  end
  let low = -10m
  let high = 10m
  let pass = 0
  while pass < 16
    let trial = (low + high) / 2
    alterparam step = $&trial
    reset
    tran 2n 6.5u
    meas tran upper find v(out) at=$&read
    meas tran lower find v(out_b) at=$&read
    if upper > lower
      let high = trial
    else
      let low = trial
    end
    let pass = pass + 1
  end
  if round = 0
    let still = (low + high) / 2
  end
  if round = 1
    let both = (low + high) / 2
  end
  if round = 2
    let alone = (low + high) / 2
  end
  let round = round + 1
end

* the 1 kohm and 2 pF delay the ramp at the pins, so the first sample is referred to
* the pins' zero crossing; skew is positive when the second sample lies later after the
* mid-edge of cmp_d rising than the first after that of cmp_s falling
let pins = v(inp) - v(inn)
meas tran crossing when pins = 0 rise=1 from=2u
let aperture_ns = ((alone - still) / rate + crossing - edge) * 1e9
let skew_ns = (still - both) / rate * 1e9
print aperture_ns skew_ns
.endc
.end
