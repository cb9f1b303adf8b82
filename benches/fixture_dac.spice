* tuning path alone: bias, DAC and the array it feeds, every cell end held at the
* 1.0 V common mode as in the filter at rest

vsup vdd 0 dc {vdd}
* B sources, which source stepping does not scale (see fixture.spice)
bdsup dvdd 0 v=min(v(vdd), {dvdd})
iiref vdd iref 10u
vcm cm 0 1.0

.param code=32
bc0 c0s 0 v=v(dvdd)*{(floor(code/1)-2*floor(code/2))}
bc1 c1s 0 v=v(dvdd)*{(floor(code/2)-2*floor(code/4))}
bc2 c2s 0 v=v(dvdd)*{(floor(code/4)-2*floor(code/8))}
bc3 c3s 0 v=v(dvdd)*{(floor(code/8)-2*floor(code/16))}
bc4 c4s 0 v=v(dvdd)*{(floor(code/16)-2*floor(code/32))}
bc5 c5s 0 v=v(dvdd)*{(floor(code/32)-2*floor(code/64))}
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k
rc5 c5s c5 1k
xshift0 vdd 0 c0 d0 shift_code
xshift1 vdd 0 c1 d1 shift_code
xshift2 vdd 0 c2 d2 shift_code
xshift3 vdd 0 c3 d3 shift_code
xshift4 vdd 0 c4 d4 shift_code
xshift5 vdd 0 c5 d5 shift_code

xbias vdd 0 iref cm ib1 ib2 iu iped itone icmp bias
xdac vdd 0 iu iped d0 d1 d2 d3 d4 d5 m0 m1 m2 m3 cm cm cm cm tune_dac
xcells cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm m0 m1 m2 m3 0 rarray
* the OTAs' bias diodes
xmb1 ib1 ib1 vdd vdd sg13_hv_pmos w=8u l=2u ng=1
xmb2 ib2 ib2 vdd vdd sg13_hv_pmos w=8u l=2u ng=1
.nodeset v(m0)=2.2 v(m1)=2.2 v(m2)=2.2 v(m3)=2.2
