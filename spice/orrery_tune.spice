* orrery-tune filter top

* Wire loads: each net that joins two blocks carries 20 fF to vss, about 100 um of
* Metal2 at 0.2 fF/um, until the layout replaces the estimate. The wiring inside the
* drawn array comes from its extraction.
* Each 2.5 pF cap_cmim unit has its top plate on the summing node and adds 30 fF
* of bottom plate to the OTA output it faces.

.include integrators.spice
.include cm_sense.spice

.subckt orrery_tune vdd vss inp inn outp outn iref d0 d1 d2 d3 d4 d5

* The OTAs and the replica take their common-mode reference from the input, so
* every cell's ends share one common mode and the DC gain holds when the driver's
* common mode moves.
xsense inp inn vci vss cm_sense

xbias vdd vss iref vci ib1 ib2 iu iped bias
xdac vdd vss iu iped d0 d1 d2 d3 d4 d5 m0 m1 m2 m3 x1p x1n x2p x2n tune_dac
xcore vdd vss x1p x1n y1p y1n x2p x2n outp outn vci ib1 ib2 integrators

* cells: input and crossed feedback on m0 and m1, damping and second input on m2 and m3
xcells inp outp inn outn y1p y1p y1n y1n
+ x1n x1p x1p x1n x1n x2n x1p x2p
+ m0 m1 m2 m3 vss rarray

* wire loads
cwm0 m0 vss 20f
cwm1 m1 vss 20f
cwm2 m2 vss 20f
cwm3 m3 vss 20f
cwiu iu vss 20f
cwiped iped vss 20f
cwvci vci vss 20f

.ends
