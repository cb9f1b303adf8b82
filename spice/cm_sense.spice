* orrery-tune input common-mode sense

.subckt cm_sense inp inn vci vdd vss

* 16 segments of 2 um by 85 um per side, 0.93 Mohm from each input to vci.
* Their mismatch turns the differential input into a common-mode tone of
* 0.125 V times the side-to-side error, which the OTAs pass to their outputs,
* so the segments are as wide and as many as the output sense strings.
xrp1 inp sp1 vss rhigh w=2u l=85u b=0
xrp2 sp1 sp2 vss rhigh w=2u l=85u b=0
xrp3 sp2 sp3 vss rhigh w=2u l=85u b=0
xrp4 sp3 sp4 vss rhigh w=2u l=85u b=0
xrp5 sp4 sp5 vss rhigh w=2u l=85u b=0
xrp6 sp5 sp6 vss rhigh w=2u l=85u b=0
xrp7 sp6 sp7 vss rhigh w=2u l=85u b=0
xrp8 sp7 sp8 vss rhigh w=2u l=85u b=0
xrp9 sp8 sp9 vss rhigh w=2u l=85u b=0
xrp10 sp9 sp10 vss rhigh w=2u l=85u b=0
xrp11 sp10 sp11 vss rhigh w=2u l=85u b=0
xrp12 sp11 sp12 vss rhigh w=2u l=85u b=0
xrp13 sp12 sp13 vss rhigh w=2u l=85u b=0
xrp14 sp13 sp14 vss rhigh w=2u l=85u b=0
xrp15 sp14 sp15 vss rhigh w=2u l=85u b=0
xrp16 sp15 vci vss rhigh w=2u l=85u b=0
xrn1 inn sn1 vss rhigh w=2u l=85u b=0
xrn2 sn1 sn2 vss rhigh w=2u l=85u b=0
xrn3 sn2 sn3 vss rhigh w=2u l=85u b=0
xrn4 sn3 sn4 vss rhigh w=2u l=85u b=0
xrn5 sn4 sn5 vss rhigh w=2u l=85u b=0
xrn6 sn5 sn6 vss rhigh w=2u l=85u b=0
xrn7 sn6 sn7 vss rhigh w=2u l=85u b=0
xrn8 sn7 sn8 vss rhigh w=2u l=85u b=0
xrn9 sn8 sn9 vss rhigh w=2u l=85u b=0
xrn10 sn9 sn10 vss rhigh w=2u l=85u b=0
xrn11 sn10 sn11 vss rhigh w=2u l=85u b=0
xrn12 sn11 sn12 vss rhigh w=2u l=85u b=0
xrn13 sn12 sn13 vss rhigh w=2u l=85u b=0
xrn14 sn13 sn14 vss rhigh w=2u l=85u b=0
xrn15 sn14 sn15 vss rhigh w=2u l=85u b=0
xrn16 sn15 vci vss rhigh w=2u l=85u b=0


* Undriven inputs: each input is held near 0.3 vdd by seven 1 um by 35 um
* segments to vdd and three to vss, about 100 kohm Thevenin. The injected
* tuning current leaves the input cells towards the pins, and with no driver
* nothing else sets the loop's common mode, which then runs to the supply.
xrup1 vdd up1 vss rhigh w=1u l=35u b=0
xrup2 up1 up2 vss rhigh w=1u l=35u b=0
xrup3 up2 up3 vss rhigh w=1u l=35u b=0
xrup4 up3 up4 vss rhigh w=1u l=35u b=0
xrup5 up4 up5 vss rhigh w=1u l=35u b=0
xrup6 up5 up6 vss rhigh w=1u l=35u b=0
xrup7 up6 inp vss rhigh w=1u l=35u b=0
xrdp1 inp dp1 vss rhigh w=1u l=35u b=0
xrdp2 dp1 dp2 vss rhigh w=1u l=35u b=0
xrdp3 dp2 vss vss rhigh w=1u l=35u b=0
xrun1 vdd un1 vss rhigh w=1u l=35u b=0
xrun2 un1 un2 vss rhigh w=1u l=35u b=0
xrun3 un2 un3 vss rhigh w=1u l=35u b=0
xrun4 un3 un4 vss rhigh w=1u l=35u b=0
xrun5 un4 un5 vss rhigh w=1u l=35u b=0
xrun6 un5 un6 vss rhigh w=1u l=35u b=0
xrun7 un6 inn vss rhigh w=1u l=35u b=0
xrdn1 inn dn1 vss rhigh w=1u l=35u b=0
xrdn2 dn1 dn2 vss rhigh w=1u l=35u b=0
xrdn3 dn2 vss vss rhigh w=1u l=35u b=0

.ends
