.subckt bias vdd vss iref vcm ib1 ib2 iu iped

* reference diode, moderate inversion at 10 ua
XMref iref iref ref_s vss sg13_hv_nmos w=10u l=4u ng=1
* r_p upper half, 20 kohm rppd segment
XRp1 ref_s ref_m vss rppd w=1u l=78.2u b=0
* r_p lower half, 10 ua x r_p sets the step voltage
XRp2 ref_m vss vss rppd w=1u l=78.2u b=0

* ota bias 1, copy of the reference diode
XMib1 ib1 iref ib1_s vss sg13_hv_nmos w=10u l=4u ng=1
* degeneration matches r_p
XRib1a ib1_s ib1_m vss rppd w=1u l=78.2u b=0
* degeneration matches r_p
XRib1b ib1_m vss vss rppd w=1u l=78.2u b=0

* ota bias 2, copy of the reference diode
XMib2 ib2 iref ib2_s vss sg13_hv_nmos w=10u l=4u ng=1
* degeneration matches r_p
XRib2a ib2_s ib2_m vss rppd w=1u l=78.2u b=0
* degeneration matches r_p
XRib2b ib2_m vss vss rppd w=1u l=78.2u b=0

* pmos bias feed, about 0.8 ua
XMbn pb iref bn_s vss sg13_hv_nmos w=1u l=4u ng=1
* feed degeneration, four segments
XRbn1 bn_s bn1 vss rhigh w=1u l=84.45u b=0
* next segment
XRbn2 bn1 bn2 vss rhigh w=1u l=84.45u b=0
* next segment
XRbn3 bn2 bn3 vss rhigh w=1u l=84.45u b=0
* next segment
XRbn4 bn3 vss vss rhigh w=1u l=84.45u b=0
* pmos bias diode
XMpb pb pb vdd vdd sg13_hv_pmos w=4u l=4u ng=1

* unit converter tail, 0.4 ua
XMut u_tail pb vdd vdd sg13_hv_pmos w=2u l=4u ng=1
* pmos pair, body at vdd lifts its sources above the 1.0 v output
XMua1 u_d1 ref_s u_tail vdd sg13_hv_pmos w=4u l=2u ng=1
* pmos pair, feedback input
XMua2 u_gate u_fb u_tail vdd sg13_hv_pmos w=4u l=2u ng=1
* mirror load, long for low offset
XMun1 u_d1 u_d1 vss vss sg13_hv_nmos w=2u l=4u ng=1
* mirror load
XMun2 u_gate u_d1 vss vss sg13_hv_nmos w=2u l=4u ng=1
* dominant pole, 1 pf
XCu u_gate vss cap_cmim w=26u l=26u

* unit converter output, weak inversion keeps its gate low
XMu iu u_gate u_fb vss sg13_hv_nmos w=10u l=2u ng=1
* r_u, six array segments for 32 units
XRru1 u_fb ru1 vss rhigh w=1u l=84.45u b=0
* r_u
XRru2 ru1 ru2 vss rhigh w=1u l=84.45u b=0
* r_u
XRru3 ru2 ru3 vss rhigh w=1u l=84.45u b=0
* r_u
XRru4 ru3 ru4 vss rhigh w=1u l=84.45u b=0
* r_u
XRru5 ru4 ru5 vss rhigh w=1u l=84.45u b=0
* r_u
XRru6 ru5 vss vss rhigh w=1u l=84.45u b=0

* vcm copy tail, 0.4 ua
XMst s_tail pb vdd vdd sg13_hv_pmos w=2u l=4u ng=1
* pmos pair at the 1.0 v input level
XMsa1 s_d1 vcm s_tail s_tail sg13_hv_pmos w=4u l=2u ng=1
* pmos pair, feedback input
XMsa2 s_gate cm s_tail s_tail sg13_hv_pmos w=4u l=2u ng=1
* mirror load, long for low offset
XMsn1 s_d1 s_d1 vss vss sg13_hv_nmos w=2u l=4u ng=1
* mirror load
XMsn2 s_gate s_d1 vss vss sg13_hv_nmos w=2u l=4u ng=1
* dominant pole, 1 pf
XCs s_gate vss cap_cmim w=26u l=26u
* follower sinks the replica and pedestal currents, wide to keep its gate above 0.2 v
XMf vss s_gate cm cm sg13_hv_pmos w=40u l=1u ng=4
* pull-up that holds the vcm copy alive before the replica conducts
XMcp cm pb vdd vdd sg13_hv_pmos w=1u l=4u ng=1

* replica feed, 0.4 ua from the bias diode
XMir rep_g pb vdd vdd sg13_hv_pmos w=2u l=4u ng=1
* replica upper half, cell geometry
XMr1 rep_g rep_g rep_m vss sg13_hv_nmos w=6.8u l=7.5u ng=1
* replica lower half, source on the vcm copy
XMr2 rep_m rep_g cm vss sg13_hv_nmos w=6.8u l=7.5u ng=1

* pedestal amplifier tail, about 0.4 ua
XMpt p_tail iref pt_s vss sg13_hv_nmos w=1u l=4u ng=1
* tail degeneration, eight segments
XRpt1 pt_s pt1 vss rhigh w=1u l=84.45u b=0
* next segment
XRpt2 pt1 pt2 vss rhigh w=1u l=84.45u b=0
* next segment
XRpt3 pt2 pt3 vss rhigh w=1u l=84.45u b=0
* next segment
XRpt4 pt3 pt4 vss rhigh w=1u l=84.45u b=0
* next segment
XRpt5 pt4 pt5 vss rhigh w=1u l=84.45u b=0
* next segment
XRpt6 pt5 pt6 vss rhigh w=1u l=84.45u b=0
* next segment
XRpt7 pt6 pt7 vss rhigh w=1u l=84.45u b=0
* next segment
XRpt8 pt7 vss vss rhigh w=1u l=84.45u b=0
* nmos pair for the 1.6 to 2.1 v input level
XMpa1 p_d1 p_top p_tail vss sg13_hv_nmos w=4u l=2u ng=1
* nmos pair, replica input
XMpa2 p_gate rep_g p_tail vss sg13_hv_nmos w=4u l=2u ng=1
* mirror load, long for low offset
XMpl1 p_d1 p_d1 vdd vdd sg13_hv_pmos w=2u l=4u ng=1
* mirror load
XMpl2 p_gate p_d1 vdd vdd sg13_hv_pmos w=2u l=4u ng=1
* dominant pole, 2 pf to the supply the gate moves with
XCp vdd p_gate cap_cmim w=36.5u l=36.5u

* pedestal converter output
XMp p_top p_gate p_s vdd sg13_hv_pmos w=8u l=4u ng=1
* output degeneration, two segments
XRps1 vdd ps1 vss rhigh w=1u l=84.45u b=0
* next segment
XRps2 ps1 p_s vss rhigh w=1u l=84.45u b=0
* r_u', four segments give r_h / 2
XRrq1 p_top rq1 vss rhigh w=1u l=84.45u b=0
* r_u'
XRrq2 rq1 rq2 vss rhigh w=1u l=84.45u b=0
* r_u'
XRrq3 rq2 rq3 vss rhigh w=1u l=84.45u b=0
* r_u'
XRrq4 rq3 cm vss rhigh w=1u l=84.45u b=0

* pedestal copy, matches the converter output
XMp2 p_copy p_gate p2_s vdd sg13_hv_pmos w=8u l=4u ng=1
* copy degeneration, two segments
XRp2s1 vdd p2s1 vss rhigh w=1u l=84.45u b=0
* next segment
XRp2s2 p2s1 p2_s vss rhigh w=1u l=84.45u b=0
* pedestal turn-around diode
XMn1 p_copy p_copy n1_s vss sg13_hv_nmos w=4u l=4u ng=1
* diode degeneration, two segments
XRn1s1 n1_s n1s1 vss rhigh w=1u l=84.45u b=0
* next segment
XRn1s2 n1s1 vss vss rhigh w=1u l=84.45u b=0
* pedestal output into tune_dac
XMn2 iped p_copy n2_s vss sg13_hv_nmos w=4u l=4u ng=1
* output degeneration, two segments
XRn2s1 n2_s n2s1 vss rhigh w=1u l=84.45u b=0
* next segment
XRn2s2 n2s1 vss vss rhigh w=1u l=84.45u b=0

.ends bias
