orrery-tune start-up from a dead supply
.include fixture.spice
.include ../spice/orrery_tune.spice
.param code=32 start=0 ramp=10u
vinp inps 0 dc 1.0
vinn inns 0 dc 1.0

.control
save outp outn xdut.m0 xdut.m1 xdut.m2 xdut.m3
tran 20n 80u

* error against the final value, in units of each limit
* (5 mV differential, 20 mV common mode, 4 mV on a gate node, half a step)
let differential = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
let last = length(time) - 1
let worst = abs(differential - differential[last]) / 5m
let error = abs(common - common[last]) / 20m
let worst = (worst + error + abs(worst - error)) / 2
let error = abs(v(xdut.m0) - v(xdut.m0)[last]) / 4m
let worst = (worst + error + abs(worst - error)) / 2
let error = abs(v(xdut.m1) - v(xdut.m1)[last]) / 4m
let worst = (worst + error + abs(worst - error)) / 2
let error = abs(v(xdut.m2) - v(xdut.m2)[last]) / 4m
let worst = (worst + error + abs(worst - error)) / 2
let error = abs(v(xdut.m3) - v(xdut.m3)[last]) / 4m
let worst = (worst + error + abs(worst - error)) / 2
meas tran settled when worst=1 cross=last
let late = settled - 10u
let settle_us = (late + abs(late)) / 2 * 1e6
print settle_us
.endc
.end
