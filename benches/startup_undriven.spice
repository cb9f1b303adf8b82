orrery-tune start-up with the inputs undriven until a late driver
.include fixture.spice
.include ../spice/orrery_tune.spice
.param code=32 start=0 ramp=10u connect=40u

* driver at 1.0 V through 100 ohm from 40 us; before it only 1 Tohm holds each input
vinp drivep 0 dc 1.0
vinn driven 0 dc 1.0
vconnect link 0 pwl(0 0 {connect} 0 {connect+10n} 1)
sinp drivep inps link 0 connect
sinn driven inns link 0 connect
rleakp inps 0 1e12
rleakn inns 0 1e12
.model connect sw vt=0.5 vh=0.1 ron=1m roff=1e12

.control
save inp inn outp outn xdut.m0 xdut.m1 xdut.m2 xdut.m3
tran 20n 100u

* highest input or output pin while undriven, and where the inputs rest
let pins = v(inp)
let pins = (pins + v(inn) + abs(pins - v(inn))) / 2
let pins = (pins + v(outp) + abs(pins - v(outp))) / 2
let pins = (pins + v(outn) + abs(pins - v(outn))) / 2
meas tran undriven_max_v max pins from=0 to=40u
meas tran undriven_cm_v find v(inp) at=39.9u

* settling after the driver connects, limits as in the start-up testbench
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
let late = settled - 40u
let settle_us = (late + abs(late)) / 2 * 1e6
print undriven_max_v undriven_cm_v settle_us
.endc
.end
