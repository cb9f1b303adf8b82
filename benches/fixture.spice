* orrery-tune bench fixture

* supplies and reference current
* start is the supplies' share at time zero; the start-up bench sets it to 0
.param start=1 ramp=10u
vsup vdd 0 dc {vdd} pwl(0 {vdd*start} {ramp} {vdd})
* The logic's supply and the code it drives are B sources, which source stepping
* does not scale, as if the logic were up before the filter. Scaled with vdd, the
* code stayed below the shifters' input threshold while their latches already held,
* so the stepping met a fold where a latch flipped and every operating point fell
* back to a transient one, five times slower.
bdsup dvdd 0 v=min(v(vdd), {dvdd}*min(1, {start}+(1-{start})*time/{ramp}))
iiref vdd iref 10u

* code at the logic's levels through 1 kohm, as a standard cell drives it; the
* nearest-code search sets each bit by alter. Source stepping scales the bit
* sources as well, so a bit counts as set at any level above zero and the pins
* follow dvdd alone, as in the B sources above.
.param code=32
vbit0 bit0 0 dc {floor(code/1)-2*floor(code/2)}
vbit1 bit1 0 dc {floor(code/2)-2*floor(code/4)}
vbit2 bit2 0 dc {floor(code/4)-2*floor(code/8)}
vbit3 bit3 0 dc {floor(code/8)-2*floor(code/16)}
vbit4 bit4 0 dc {floor(code/16)-2*floor(code/32)}
vbit5 bit5 0 dc {floor(code/32)-2*floor(code/64)}
bc0 c0s 0 v=v(dvdd)*(v(bit0) > 0)
bc1 c1s 0 v=v(dvdd)*(v(bit1) > 0)
bc2 c2s 0 v=v(dvdd)*(v(bit2) > 0)
bc3 c3s 0 v=v(dvdd)*(v(bit3) > 0)
bc4 c4s 0 v=v(dvdd)*(v(bit4) > 0)
bc5 c5s 0 v=v(dvdd)*(v(bit5) > 0)
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k
rc5 c5s c5 1k

* search controls held low by the logic, decision into a standard cell input
rtone_en tone_en 0 1k
rtone_hp tone_hp 0 1k
rtone_hn tone_hn 0 1k
rtone_l tone_l 0 1k
rcmp_en cmp_en 0 1k
rcmp_s cmp_s 0 1k
rcmp_d cmp_d 0 1k
ccmp_out cmp_out 0 5f

* input through 100 ohm per side, ADC sampling capacitors on the outputs
rinp inps inp 100
rinn inns inn 100
cloadp outp 0 2p
cloadn outn 0 2p

xdut vdd dvdd 0 inp inn outp outn iref c0 c1 c2 c3 c4 c5
+ tone_en tone_hp tone_hn tone_l cmp_en cmp_s cmp_d cmp_out orrery_tune

* The operating point can fail from a cold guess at some codes, so start it near
* the signal common mode, the OTA bias diodes and a typical gate node.
.nodeset v(xdut.x1p)=1 v(xdut.x1n)=1 v(xdut.x2p)=1 v(xdut.x2n)=1
.nodeset v(xdut.y1p)=1 v(xdut.y1n)=1 v(outp)=1 v(outn)=1
.nodeset v(xdut.ib1)={vdd-1.1} v(xdut.ib2)={vdd-1.1}
.nodeset v(xdut.m0)=2.2 v(xdut.m1)=2.2 v(xdut.m2)=2.2 v(xdut.m3)=2.2
