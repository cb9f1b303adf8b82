* orrery-tune filter top

* Wire loads: each net that joins two blocks carries 20 fF to vss, about 100 um of
* Metal2 at 0.2 fF/um, until the layout replaces the estimate. The wiring inside the
* drawn array comes from its extraction.
* Each 2.5 pF cap_cmim unit has its top plate on the summing node and adds 30 fF
* of bottom plate to the OTA output it faces.

.include integrators.spice
.include cm_sense.spice

.subckt orrery_tune vdd dvdd vss inp inn outp outn iref c0 c1 c2 c3 c4 c5
+ tone_en tone_hp tone_hn tone_l cmp_en cmp_s cmp_d cmp_out

* The OTAs and the replica take their common-mode reference from the input, so
* every cell's ends share one common mode and the DC gain holds when the driver's
* common mode moves.
xsense inp inn vci vdd vss cm_sense

xbias vdd vss iref vci ib1 ib2 iu iped itone icmp bias
xdac vdd vss iu iped d0 d1 d2 d3 d4 d5 m0 m1 m2 m3 x1p x1n x2p x2n tune_dac
xcore vdd vss x1p x1n y1p y1n x2p x2n outp outn vci ib1 ib2 integrators

* cells: input and crossed feedback on m0 and m1, damping and second input on m2 and m3
xcells inp outp inn outn y1p y1p y1n y1n
+ x1n x1p x1p x1n x1n x2n x1p x2p
+ m0 m1 m2 m3 vss rarray

* code and search controls from the logic's supply
xshift0 vdd vss c0 d0 shift_code
xshift1 vdd vss c1 d1 shift_code
xshift2 vdd vss c2 d2 shift_code
xshift3 vdd vss c3 d3 shift_code
xshift4 vdd vss c4 d4 shift_code
xshift5 vdd vss c5 d5 shift_code
xshiften vdd dvdd vss tone_en ten ten_b shift
xshifthp vdd dvdd vss tone_hp thp thp_b shift
xshifthn vdd dvdd vss tone_hn thn thn_b shift
xshiftl vdd dvdd vss tone_l tl tl_b shift
xshiftce vdd dvdd vss cmp_en cen cen_b shift
xshiftcs vdd dvdd vss cmp_s cs cs_b shift
xshiftcd vdd dvdd vss cmp_d cd cd_b shift

* start-up search: tones into the first summing nodes, comparator on the outputs
xinject vdd vss itone x1p x1n ten ten_b thp thp_b thn thn_b tl tl_b inject
xcompar vdd vss icmp outp outn cen cen_b cs cs_b cd cd_b cmp cmp_b compar
xshiftout vdd dvdd vss cmp cmp_out shift_down

* wire loads
cwm0 m0 vss 20f
cwm1 m1 vss 20f
cwm2 m2 vss 20f
cwm3 m3 vss 20f
cwiu iu vss 20f
cwiped iped vss 20f
cwvci vci vss 20f
cwitone itone vss 20f
cwicmp icmp vss 20f
cwd0 d0 vss 20f
cwd1 d1 vss 20f
cwd2 d2 vss 20f
cwd3 d3 vss 20f
cwd4 d4 vss 20f
cwd5 d5 vss 20f
cwten ten vss 20f
cwtenb ten_b vss 20f
cwthp thp vss 20f
cwthpb thp_b vss 20f
cwthn thn vss 20f
cwthnb thn_b vss 20f
cwtl tl vss 20f
cwtlb tl_b vss 20f
cwcen cen vss 20f
cwcenb cen_b vss 20f
cwcs cs vss 20f
cwcsb cs_b vss 20f
cwcd cd vss 20f
cwcdb cd_b vss 20f
cwcmp cmp vss 20f

.ends
