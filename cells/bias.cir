.subckt bias vdd vss iref vcm ib1 ib2 iu iped

* reference diode, moderate inversion at 10 ua
XMref iref iref ref_s vss sg13_hv_nmos w=10u l=4u ng=1
* r_p upper half, 20 kohm rppd segment
XRp1 ref_s ref_m vss rppd w=1u l=78.2u b=0
* r_p lower half, 10 ua x r_p sets the step voltage
XRp2 ref_m vss vss rppd w=1u l=78.2u b=0

* ota bias 1, copy of the reference diode
XMib1 ib1 iref ib1_s vss sg13_hv_nmos w=10u l=4u ng=1
* ota bias 1 degeneration, matches r_p
XRib1a ib1_s ib1_m vss rppd w=1u l=78.2u b=0
* ota bias 1 degeneration, matches r_p
XRib1b ib1_m vss vss rppd w=1u l=78.2u b=0

* ota bias 2, copy of the reference diode
XMib2 ib2 iref ib2_s vss sg13_hv_nmos w=10u l=4u ng=1
* ota bias 2 degeneration, matches r_p
XRib2a ib2_s ib2_m vss rppd w=1u l=78.2u b=0
* ota bias 2 degeneration, matches r_p
XRib2b ib2_m vss vss rppd w=1u l=78.2u b=0

* pmos bias feed, about 0.8 ua
XMbn pb iref bn_s vss sg13_hv_nmos w=1u l=4u ng=1
* feed degeneration, 250 kohm rhigh segment
XRbn1 bn_s bn_m vss rhigh w=1u l=169u b=0
* feed degeneration, 250 kohm rhigh segment
XRbn2 bn_m vss vss rhigh w=1u l=169u b=0
* pmos bias diode
XMpb pb pb vdd vdd sg13_hv_pmos w=4u l=4u ng=1

* unit converter amplifier tail, 0.4 ua
XMut u_tail pb vdd vdd sg13_hv_pmos w=2u l=4u ng=1
* pmos pair, body at vdd lifts its sources above the 1.0 v output
XMua1 u_d1 ref_s u_tail vdd sg13_hv_pmos w=4u l=2u ng=1
* pmos pair, feedback input
XMua2 u_gate u_fb u_tail vdd sg13_hv_pmos w=4u l=2u ng=1
* mirror load, long for low offset
XMun1 u_d1 u_d1 vss vss sg13_hv_nmos w=2u l=4u ng=1
* mirror load, long for low offset
XMun2 u_gate u_d1 vss vss sg13_hv_nmos w=2u l=4u ng=1
* dominant pole, 1 pf
XCu u_gate vss cap_cmim w=26u l=26u

* unit converter output, weak inversion keeps its gate low
XMu iu u_gate u_fb vss sg13_hv_nmos w=10u l=2u ng=1
* r_u for 32 units, first of three segments matched to r_h
XRu1 u_fb u_m1 vss rhigh w=1u l=169u b=0
* r_u, second segment
XRu2 u_m1 u_m2 vss rhigh w=1u l=169u b=0
* r_u, third segment
XRu3 u_m2 vss vss rhigh w=1u l=169u b=0

* vcm copy amplifier tail, 0.4 ua
XMst s_tail pb vdd vdd sg13_hv_pmos w=2u l=4u ng=1
* pmos pair at the 1.0 v input level
XMsa1 s_d1 vcm s_tail s_tail sg13_hv_pmos w=4u l=2u ng=1
* pmos pair, feedback input
XMsa2 s_gate cm s_tail s_tail sg13_hv_pmos w=4u l=2u ng=1
* mirror load, long for low offset
XMsn1 s_d1 s_d1 vss vss sg13_hv_nmos w=2u l=4u ng=1
* mirror load, long for low offset
XMsn2 s_gate s_d1 vss vss sg13_hv_nmos w=2u l=4u ng=1
* dominant pole, 1 pf
XCs s_gate vss cap_cmim w=26u l=26u
* keeps the vcm copy up when the pedestal is off, so that the replica cannot sit reversed
XMcp cm pb vdd vdd sg13_hv_pmos w=1u l=4u ng=1
* source follower sinks the pedestal current, wide to keep its gate above 0.2 v
XMf vss s_gate cm cm sg13_hv_pmos w=20u l=1u ng=2

* replica current, 16 na from a long pmos pair
XMir1 rep_i pb vdd vdd sg13_hv_pmos w=0.4u l=10u ng=1
* replica current, second half of the 20 um channel
XMir2 rep_g pb rep_i vdd sg13_hv_pmos w=0.4u l=10u ng=1
* replica upper device, four cell widths at 4 na each keep it near threshold
XMr1 rep_g rep_g rep_m vss sg13_hv_nmos w=28.8u l=7.2u ng=4
* replica lower device, source on the vcm copy
XMr2 rep_m rep_g cm vss sg13_hv_nmos w=28.8u l=7.2u ng=4

* pedestal amplifier tail, about 0.4 ua
XMpt p_tail iref pt_s vss sg13_hv_nmos w=1u l=4u ng=1
* tail degeneration, first segment
XRpt1 pt_s pt_m1 vss rhigh w=1u l=169u b=0
* tail degeneration, second segment
XRpt2 pt_m1 pt_m2 vss rhigh w=1u l=169u b=0
* tail degeneration, third segment
XRpt3 pt_m2 pt_m3 vss rhigh w=1u l=169u b=0
* tail degeneration, fourth segment
XRpt4 pt_m3 vss vss rhigh w=1u l=169u b=0
* nmos pair for the 1.6 to 1.9 v input level
XMpa1 p_d1 p_top p_tail vss sg13_hv_nmos w=4u l=2u ng=1
* nmos pair, replica input
XMpa2 p_gate rep_g p_tail vss sg13_hv_nmos w=4u l=2u ng=1
* mirror load, long for low offset
XMpl1 p_d1 p_d1 vdd vdd sg13_hv_pmos w=2u l=4u ng=1
* mirror load, long for low offset
XMpl2 p_gate p_d1 vdd vdd sg13_hv_pmos w=2u l=4u ng=1
* dominant pole, 2 pf to the supply the gate moves with
XCp vdd p_gate cap_cmim w=36.5u l=36.5u

* pedestal converter output
XMp p_top p_gate p_s vdd sg13_hv_pmos w=4u l=4u ng=1
* output degeneration, one segment
XRps vdd p_s vss rhigh w=1u l=169u b=0
* r_u' first segment, two segments give r_h / 2
XRq1 p_top p_q vss rhigh w=1u l=169u b=0
* r_u' second segment
XRq2 p_q cm vss rhigh w=1u l=169u b=0

* pedestal copy, matches the converter output
XMp2 p_copy p_gate p2_s vdd sg13_hv_pmos w=4u l=4u ng=1
* copy degeneration, one segment
XRp2s vdd p2_s vss rhigh w=1u l=169u b=0
* pedestal turn-around diode
XMn1 p_copy p_copy n1_s vss sg13_hv_nmos w=4u l=4u ng=1
* diode degeneration, one segment
XRn1 n1_s vss vss rhigh w=1u l=169u b=0
* pedestal output into tune_dac
XMn2 iped p_copy n2_s vss sg13_hv_nmos w=4u l=4u ng=1
* output degeneration, one segment
XRn2 n2_s vss vss rhigh w=1u l=169u b=0

.ends bias
