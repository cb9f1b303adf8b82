tone injector, currents, ratio and leakage
.param t_l=6u t_hp=10u t_hz=14u t_hn=16u t_end=20u

vsup vdd 0 {vdd}
vsupi vddi 0 {vdd}
iiref vdd iref 10u
vcm cm 0 1.0

* OTA1 summing nodes
vx1p x1p 0 1.0
vx1n x1n 0 1.0

xbias vdd 0 iref cm ib1 ib2 iu iped itone icmp bias
xinj vddi 0 itone x1p x1n en en_b hp hp_b hn hn_b l l_b inject

* the other bias outputs into their blocks' diodes
xmb1 ib1 ib1 vdd vdd sg13_hv_pmos w=8u l=2u ng=1
xmb2 ib2 ib2 vdd vdd sg13_hv_pmos w=8u l=2u ng=1
xmbc icmp icmp vdd vdd sg13_hv_pmos w=8u l=2u ng=1
xmbu iu iu vdd vdd sg13_hv_pmos w=8u l=10u ng=1
xmbp iped iped vdd vdd sg13_hv_pmos w=6u l=10u ng=1

* controls from the up-shifters, dc values for the idle operating point
ven ens 0 dc 0 pwl(0 0 100n 0 105n {vdd})
venb enbs 0 dc {vdd} pwl(0 {vdd} 100n {vdd} 105n 0)
vl ls 0 dc 0 pwl(0 {vdd} {t_l} {vdd} {t_l+5n} 0)
vlb lbs 0 dc {vdd} pwl(0 0 {t_l} 0 {t_l+5n} {vdd})
vhp hps 0 dc 0 pwl(0 0 {t_hp} 0 {t_hp+5n} {vdd} {t_hz} {vdd} {t_hz+5n} 0)
vhpb hpbs 0 dc {vdd} pwl(0 {vdd} {t_hp} {vdd} {t_hp+5n} 0 {t_hz} 0 {t_hz+5n} {vdd})
vhn hns 0 dc 0 pwl(0 0 {t_hn} 0 {t_hn+5n} {vdd} {t_end} {vdd} {t_end+5n} 0)
vhnb hnbs 0 dc {vdd} pwl(0 {vdd} {t_hn} {vdd} {t_hn+5n} 0 {t_end} 0 {t_end+5n} {vdd})
ren ens en 1k
renb enbs en_b 1k
rl ls l 1k
rlb lbs l_b 1k
rhp hps hp 1k
rhpb hpbs hp_b 1k
rhn hns hn 1k
rhnb hnbs hn_b 1k

.control
set num_threads=1
* the configuration's node shunts would read as leakage, so they are lifted
option rshunt=1e30

* leakage into x1 with the injector off, for either low-tone level; gmin is
* lowered because its default 1 pS per junction would read as nanoamperes here
option gmin=1e-15
op
let leak_a = abs(i(vx1n) - i(vx1p)) / 2
set leak_first = "$&leak_a"
let off_na = abs(i(vsupi)) * 1e9
print off_na
let high = v(vdd)
alter vl dc = $&high
alter vlb dc = 0
op
let leak = vector(2)
let leak[0] = $leak_first
let leak[1] = abs(i(vx1n) - i(vx1p)) / 2
* offset across one cell of about 39 kohm
let leak_offset_uv = vecmax(leak) * 39e3 * 1e6
print leak_offset_uv

option gmin=1e-12
save i(vx1p) i(vx1n)
tran 1n 20u 0 2n

* currents into x1n (in) and x1p (ip) over the last 0.5 us of each state
let in = i(vx1n)
let ip = i(vx1p)
meas tran in_a avg in from=5.5u to=6u > /dev/null
meas tran ip_a avg ip from=5.5u to=6u > /dev/null
meas tran in_b avg in from=9.5u to=10u > /dev/null
meas tran ip_b avg ip from=9.5u to=10u > /dev/null
meas tran in_c avg in from=13.5u to=14u > /dev/null
meas tran ip_c avg ip from=13.5u to=14u > /dev/null
meas tran in_d avg in from=15.5u to=16u > /dev/null
meas tran in_e avg in from=19.5u to=20u > /dev/null
meas tran ip_e avg ip from=19.5u to=20u > /dev/null

* differential steps, each level counted from both polarities
let i_low = ((in_a - ip_a) - (in_b - ip_b)) / 4
let i_high = ((in_c - ip_c) - (in_e - ip_e)) / 4
let i_low_ua = i_low * 1e6
let i_high_ua = i_high * 1e6
let ratio_error_pct = (i_low / i_high / (7 / 9) - 1) * 100

* source less sink, against the tone
let cm_low = ((in_a + ip_a) + (in_b + ip_b)) / 2
let cm_high = ((in_c + ip_c) + (in_e + ip_e)) / 2 - (in_b + ip_b)
let mismatch_low = cm_low / i_low * 100
let mismatch_high = cm_high / i_high * 100
let mismatch_pct = mismatch_low
if abs(mismatch_high) gt abs(mismatch_low)
  let mismatch_pct = mismatch_high
end

* settling into x1n to 0.1% of each step: low-tone step, high tone on and off
let t = time
let win = (t gt 6u) * (t lt 9.5u)
let err = abs(in - in_b) * win - 0.001 * abs(in_a - in_b)
meas tran settle_l when err=0 fall=last > /dev/null
let win = (t gt 10u) * (t lt 13.5u)
let err = abs(in - in_c) * win - 0.001 * abs(in_c - in_b)
meas tran settle_on when err=0 fall=last > /dev/null
let win = (t gt 14u) * (t lt 15.5u)
let err = abs(in - in_d) * win - 0.001 * abs(in_c - in_d)
meas tran settle_off when err=0 fall=last > /dev/null
let settle = vector(3)
let settle[0] = settle_l - 6.0025u
let settle[1] = settle_on - 10.0025u
let settle[2] = settle_off - 14.0025u
let settle_ns = vecmax(settle) * 1e9

* start after en rises, to 0.1% of the low tone
let idiff = (in - ip) / 2
let final = (in_a - ip_a) / 2
let win = (t gt 100n) * (t lt 5.5u)
let err = abs(idiff - final) * win - 0.001 * abs(final)
meas tran start_end when err=0 fall=last > /dev/null
let start_ns = (start_end - 102.5n) * 1e9

print i_low_ua i_high_ua ratio_error_pct mismatch_pct settle_ns start_ns
.endc
.end
