* orrery-tune bench fixture

* supply and reference current
* start is the supply's share at time zero; the start-up bench sets it to 0
.param start=1 ramp=10u
vsup vdd 0 dc {vdd} pwl(0 {vdd*start} {ramp} {vdd})
iiref vdd iref 10u

* code pins, driven at VDD CMOS levels through 1 kohm
.param code=32
vd0 d0s 0 {vdd*(floor(code/1)-2*floor(code/2))}
vd1 d1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd2 d2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd3 d3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd4 d4s 0 {vdd*(floor(code/16)-2*floor(code/32))}
vd5 d5s 0 {vdd*(floor(code/32)-2*floor(code/64))}
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k
rd5 d5s d5 1k

* input through 100 ohm per side, ADC sampling capacitors on the outputs
rinp inps inp 100
rinn inns inn 100
cloadp outp 0 2p
cloadn outn 0 2p

xdut vdd 0 inp inn outp outn iref d0 d1 d2 d3 d4 d5 orrery_tune

* The operating point can fail from a cold guess at some codes, so start it near
* the signal common mode, the OTA bias diodes and a typical gate node.
.nodeset v(xdut.x1p)=1 v(xdut.x1n)=1 v(xdut.x2p)=1 v(xdut.x2n)=1
.nodeset v(xdut.y1p)=1 v(xdut.y1n)=1 v(outp)=1 v(outn)=1
.nodeset v(xdut.ib1)={vdd-1.1} v(xdut.ib2)={vdd-1.1}
.nodeset v(xdut.m0)=2.2 v(xdut.m1)=2.2 v(xdut.m2)=2.2 v(xdut.m3)=2.2
