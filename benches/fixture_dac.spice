* tuning path alone: bias, DAC and the array it feeds, every cell end held at the
* 1.0 V common mode as in the filter at rest

vsup vdd 0 dc {vdd}
iiref vdd iref 10u
vcm cm 0 1.0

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

xbias vdd 0 iref cm ib1 ib2 iu iped bias
xdac vdd 0 iu iped d0 d1 d2 d3 d4 d5 m0 m1 m2 m3 cm cm cm cm tune_dac
xcells cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm m0 m1 m2 m3 0 rarray
* the OTAs' bias diodes
xmb1 ib1 ib1 vdd vdd sg13_hv_pmos w=8u l=2u ng=1
xmb2 ib2 ib2 vdd vdd sg13_hv_pmos w=8u l=2u ng=1
.nodeset v(m0)=2.2 v(m1)=2.2 v(m2)=2.2 v(m3)=2.2
