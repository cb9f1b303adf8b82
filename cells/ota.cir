.subckt ota vdd vss inp inn outp outn vcm ib

* 10 uA reference diode, l=2u keeps 0.29 V of vdsat for mirror accuracy
XMB ib ib vdd vdd sg13_hv_pmos w=8u l=2u ng=1

* tail, five reference units for 50 uA
XMT tail ib vdd vdd sg13_hv_pmos w=40u l=2u ng=5

* 256 um2 for 0.55 mV offset sigma, w/l=100 for gm/id near 12
* the body sits on the tail to lower vt, so the tail stays saturated at 3.0 V and 1.2 V input
XM1P d1n inp tail tail sg13_hv_pmos w=160u l=1.6u ng=16
* matched to xm1p
XM1N d1p inn tail tail sg13_hv_pmos w=160u l=1.6u ng=16

* 25 uA, l=8u for first-stage gain, w/l=1.25 keeps gm low so its offset share stays under the pair's
XML1 d1n cmfb vss vss sg13_hv_nmos w=10u l=8u ng=5
* matched to xml1
XML2 d1p cmfb vss vss sg13_hv_nmos w=10u l=8u ng=5

* 100 uA, gm near 1.1 mS sets the second pole above twice the unity-gain frequency
XM2P outp d1n vss vss sg13_hv_nmos w=80u l=1u ng=8
* matched to xm2p
XM2N outn d1p vss vss sg13_hv_nmos w=80u l=1u ng=8
* ten reference units for 100 uA, enough to source 30 uA into 16.7 kohm
XM3P outp ib vdd vdd sg13_hv_pmos w=80u l=2u ng=10
* matched to xm3p
XM3N outn ib vdd vdd sg13_hv_pmos w=80u l=2u ng=10

* 2.1 kohm, twice 1/gm of xm2p, keeps the miller zero in the left half plane
XRZP d1n zp vss rppd w=1u l=8u b=0
* 1.9 pF with the input pair sets about 20 MHz unity-gain frequency
XCCP zp outp cap_cmim w=36u l=36u
* matched to xrzp
XRZN d1p zn vss rppd w=1u l=8u b=0
* matched to xccp
XCCN zn outn cap_cmim w=36u l=36u

* one of sixteen 2 um wide segments, 0.93 Mohm from outp to cm; wide and many,
* so their mismatch leaves under 0.2% of the output swing on the common mode
XRS1P outp sp1 vss rhigh w=2u l=85u b=0
* next segment
XRS2P sp1 sp2 vss rhigh w=2u l=85u b=0
* next segment
XRS3P sp2 sp3 vss rhigh w=2u l=85u b=0
* next segment
XRS4P sp3 sp4 vss rhigh w=2u l=85u b=0
* next segment
XRS5P sp4 sp5 vss rhigh w=2u l=85u b=0
* next segment
XRS6P sp5 sp6 vss rhigh w=2u l=85u b=0
* next segment
XRS7P sp6 sp7 vss rhigh w=2u l=85u b=0
* next segment
XRS8P sp7 sp8 vss rhigh w=2u l=85u b=0
* next segment
XRS9P sp8 sp9 vss rhigh w=2u l=85u b=0
* next segment
XRS10P sp9 sp10 vss rhigh w=2u l=85u b=0
* next segment
XRS11P sp10 sp11 vss rhigh w=2u l=85u b=0
* next segment
XRS12P sp11 sp12 vss rhigh w=2u l=85u b=0
* next segment
XRS13P sp12 sp13 vss rhigh w=2u l=85u b=0
* next segment
XRS14P sp13 sp14 vss rhigh w=2u l=85u b=0
* next segment
XRS15P sp14 sp15 vss rhigh w=2u l=85u b=0
* next segment
XRS16P sp15 cm vss rhigh w=2u l=85u b=0
* one of sixteen 2 um wide segments, 0.93 Mohm from outn to cm; wide and many,
* so their mismatch leaves under 0.2% of the output swing on the common mode
XRS1N outn sn1 vss rhigh w=2u l=85u b=0
* next segment
XRS2N sn1 sn2 vss rhigh w=2u l=85u b=0
* next segment
XRS3N sn2 sn3 vss rhigh w=2u l=85u b=0
* next segment
XRS4N sn3 sn4 vss rhigh w=2u l=85u b=0
* next segment
XRS5N sn4 sn5 vss rhigh w=2u l=85u b=0
* next segment
XRS6N sn5 sn6 vss rhigh w=2u l=85u b=0
* next segment
XRS7N sn6 sn7 vss rhigh w=2u l=85u b=0
* next segment
XRS8N sn7 sn8 vss rhigh w=2u l=85u b=0
* next segment
XRS9N sn8 sn9 vss rhigh w=2u l=85u b=0
* next segment
XRS10N sn9 sn10 vss rhigh w=2u l=85u b=0
* next segment
XRS11N sn10 sn11 vss rhigh w=2u l=85u b=0
* next segment
XRS12N sn11 sn12 vss rhigh w=2u l=85u b=0
* next segment
XRS13N sn12 sn13 vss rhigh w=2u l=85u b=0
* next segment
XRS14N sn13 sn14 vss rhigh w=2u l=85u b=0
* next segment
XRS15N sn14 sn15 vss rhigh w=2u l=85u b=0
* next segment
XRS16N sn15 cm vss rhigh w=2u l=85u b=0
* 0.2 pF bypass puts the sense zero on the pole of the rhigh and the cmfb gate
XCSP outp cm cap_cmim w=12u l=12u
* matched to xcsp
XCSN outn cm cap_cmim w=12u l=12u

* four reference units, 40 uA for the cmfb pair
XMCT ctail ib vdd vdd sg13_hv_pmos w=32u l=2u ng=4
* gm near 0.3 mS, so a 1% error in the load currents moves the output common mode by
* under 2 mV; the cells' conductance moves 0.46%/mV with the output common mode
XMC1 cmfb cm ctail ctail sg13_hv_pmos w=48u l=2u ng=4
* matched to xmc1, takes vcm on its gate only
XMC2 cref vcm ctail ctail sg13_hv_pmos w=48u l=2u ng=4
* 20 uA diode, four of the five load fingers so the loads carry 25 uA
XMD1 cmfb cmfb vss vss sg13_hv_nmos w=8u l=8u ng=4
* matched to xmd1, balances the drain voltages of the cmfb pair
XMD2 cref cref vss vss sg13_hv_nmos w=8u l=8u ng=4

.ends ota
