level shifters, up and down, delays and skew

vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vhalf half 0 {vdd/2}
vdhalf dhalf 0 {dvdd/2}

* logic outputs, 1 kohm and 2 ns edges
vsa sa 0 pulse(0 {dvdd} 200n 2n 2n 553.6n 1111.2n)
vsb sb 0 pulse({dvdd} 0 200n 2n 2n 553.6n 1111.2n)
ra sa ina 1k
rb sb inb 1k
rc sa inc 1k

* b switches against a and c
xa vdd dvdd 0 ina outa outa_b shift
xb vdd dvdd 0 inb outb outb_b shift
xc vdd dvdd 0 inc outc outc_b shift

* code shifter, on a supply of its own so that its pull-up current is read apart
vvddc vddc 0 {vdd}
re sa ine 1k
xe vddc 0 ine oute shift_code
cle oute 0 50f

* switch gates
cla outa 0 50f
clab outa_b 0 50f
clb outb 0 50f
clbb outb_b 0 50f
clc outc 0 50f
clcb outc_b 0 50f

* latch output of the comparator into a standard cell input
vsd sd 0 pulse(0 {vdd} 200n 2n 2n 553.6n 1111.2n)
rd sd ind 1k
xd vdd dvdd 0 ind outd shift_down
cld outd 0 5f

.control
set num_threads=1
* the configuration's node shunts and gmin would read as idle current, so both
* are lowered
option rshunt=1e30 gmin=1e-15
save v(ine) v(oute) i(vvddc) v(sa) v(ina) v(inb) v(inc) v(outa) v(outa_b) v(outb) v(outb_b) v(outc) v(outc_b) v(ind) v(outd) v(half) v(dhalf) i(vvdd) i(vdvdd)
tran 0.1n 2600n

* measures print only the figures below

* source edges of the second period
meas tran t_up when v(sa)=v(dhalf) rise=2 > /dev/null
meas tran t_down when v(sa)=v(dhalf) fall=2 > /dev/null

* delays from each shifter's own input pin
meas tran ina_r when v(ina)=v(dhalf) rise=2 > /dev/null
meas tran ina_f when v(ina)=v(dhalf) fall=2 > /dev/null
meas tran inb_r when v(inb)=v(dhalf) rise=2 > /dev/null
meas tran inb_f when v(inb)=v(dhalf) fall=2 > /dev/null
meas tran outa_r when v(outa)=v(half) rise=2 > /dev/null
meas tran outa_f when v(outa)=v(half) fall=2 > /dev/null
meas tran outb_r when v(outb)=v(half) rise=2 > /dev/null
meas tran outb_f when v(outb)=v(half) fall=2 > /dev/null
let rise = vector(2)
let rise[0] = outa_r - ina_r
let rise[1] = outb_r - inb_r
let fall = vector(2)
let fall[0] = outa_f - ina_f
let fall[1] = outb_f - inb_f
let rise_ns = vecmax(rise) * 1e9
let fall_ns = vecmax(fall) * 1e9

* every output edge of the three shifters on one source edge
meas tran ab_f when v(outa_b)=v(half) fall=2 > /dev/null
meas tran ab_r when v(outa_b)=v(half) rise=2 > /dev/null
meas tran bb_f when v(outb_b)=v(half) fall=2 > /dev/null
meas tran bb_r when v(outb_b)=v(half) rise=2 > /dev/null
meas tran c_r when v(outc)=v(half) rise=2 > /dev/null
meas tran c_f when v(outc)=v(half) fall=2 > /dev/null
meas tran cb_f when v(outc_b)=v(half) fall=2 > /dev/null
meas tran cb_r when v(outc_b)=v(half) rise=2 > /dev/null
let up = vector(6)
let up[0] = outa_r
let up[1] = ab_f
let up[2] = outb_f
let up[3] = bb_r
let up[4] = c_r
let up[5] = cb_f
let down = vector(6)
let down[0] = outa_f
let down[1] = ab_r
let down[2] = outb_r
let down[3] = bb_f
let down[4] = c_f
let down[5] = cb_r
let spread = vector(2)
let spread[0] = vecmax(up) - vecmin(up)
let spread[1] = vecmax(down) - vecmin(down)
let skew_ns = vecmax(spread) * 1e9

* down-shifter
meas tran ind_r when v(ind)=v(half) rise=2 > /dev/null
meas tran ind_f when v(ind)=v(half) fall=2 > /dev/null
meas tran outd_r when v(outd)=v(dhalf) rise=2 > /dev/null
meas tran outd_f when v(outd)=v(dhalf) fall=2 > /dev/null
let down_delay = vector(2)
let down_delay[0] = outd_r - ind_r
let down_delay[1] = outd_f - ind_f
let down_ns = vecmax(down_delay) * 1e9

* supply current at rest in both states
meas tran idd_high avg i(vvdd) from=2150n to=2200n > /dev/null
meas tran iddl_high avg i(vdvdd) from=2150n to=2200n > /dev/null
meas tran idd_low avg i(vvdd) from=2450n to=2500n > /dev/null
meas tran iddl_low avg i(vdvdd) from=2450n to=2500n > /dev/null
let rest = vector(2)
let rest[0] = abs(idd_high) + abs(iddl_high)
let rest[1] = abs(idd_low) + abs(iddl_low)
let idle_pa = vecmax(rest) * 1e12

* code shifter: delays both ways, and its current with the bit high
meas tran ine_r when v(ine)=v(dhalf) rise=2 > /dev/null
meas tran ine_f when v(ine)=v(dhalf) fall=2 > /dev/null
meas tran oute_r when v(oute)=v(half) rise=2 > /dev/null
meas tran oute_f when v(oute)=v(half) fall=2 > /dev/null
let code_delay = vector(2)
let code_delay[0] = oute_r - ine_r
let code_delay[1] = oute_f - ine_f
let code_ns = vecmax(code_delay) * 1e9
meas tran code_high avg i(vvddc) from=1700n to=1800n > /dev/null
let code_ua = abs(code_high) * 1e6

print rise_ns fall_ns skew_ns down_ns idle_pa code_ns code_ua
.endc
.end
