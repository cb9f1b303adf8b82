.subckt tune_dac vdd vss iu iped d0 d1 d2 d3 d4 d5 m0 m1 m2 m3 s1p s1n s2p s2n

* unit diode, 16 units take the 32 i_u reference
XMud0 iu iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit diode
XMud1 iu iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit diode
XMud2 iu iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit diode
XMud3 iu iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit diode
XMud4 iu iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit diode
XMud5 iu iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit diode
XMud6 iu iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit diode
XMud7 iu iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit diode
XMud8 iu iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit diode
XMud9 iu iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit diode
XMud10 iu iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit diode
XMud11 iu iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit diode
XMud12 iu iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit diode
XMud13 iu iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit diode
XMud14 iu iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit diode
XMud15 iu iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1

* offset unit, always on, 22 steps of pedestal
XMo0 sum iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* offset unit
XMo1 sum iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* offset unit
XMo2 sum iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* offset unit
XMo3 sum iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* offset unit
XMo4 sum iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* offset unit
XMo5 sum iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* offset unit
XMo6 sum iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* offset unit
XMo7 sum iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* offset unit
XMo8 sum iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* offset unit
XMo9 sum iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* offset unit
XMo10 sum iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* offset unit
XMo11 sum iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* offset unit
XMo12 sum iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* offset unit
XMo13 sum iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* offset unit
XMo14 sum iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* offset unit
XMo15 sum iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* offset unit
XMo16 sum iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* offset unit
XMo17 sum iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* offset unit
XMo18 sum iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* offset unit
XMo19 sum iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* offset unit
XMo20 sum iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* offset unit
XMo21 sum iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1

* unit source, bit 0
XMb0u0 b0 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* switch to the sum, on at d = 1
XMs0 sum dn0 b0 vdd sg13_hv_pmos w=1u l=0.5u ng=1
* dump switch, on at d = 0
XMx0 vss d0 b0 vdd sg13_hv_pmos w=1u l=0.5u ng=1
* inverter pull-up
XMip0 dn0 d0 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
* inverter pull-down
XMin0 dn0 d0 vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* unit source, bit 1
XMb1u0 b1 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 1
XMb1u1 b1 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* switch to the sum, on at d = 1
XMs1 sum dn1 b1 vdd sg13_hv_pmos w=1u l=0.5u ng=1
* dump switch, on at d = 0
XMx1 vss d1 b1 vdd sg13_hv_pmos w=1u l=0.5u ng=1
* inverter pull-up
XMip1 dn1 d1 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
* inverter pull-down
XMin1 dn1 d1 vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* unit source, bit 2
XMb2u0 b2 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 2
XMb2u1 b2 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 2
XMb2u2 b2 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 2
XMb2u3 b2 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* switch to the sum, on at d = 1
XMs2 sum dn2 b2 vdd sg13_hv_pmos w=1u l=0.5u ng=1
* dump switch, on at d = 0
XMx2 vss d2 b2 vdd sg13_hv_pmos w=1u l=0.5u ng=1
* inverter pull-up
XMip2 dn2 d2 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
* inverter pull-down
XMin2 dn2 d2 vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* unit source, bit 3
XMb3u0 b3 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 3
XMb3u1 b3 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 3
XMb3u2 b3 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 3
XMb3u3 b3 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 3
XMb3u4 b3 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 3
XMb3u5 b3 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 3
XMb3u6 b3 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 3
XMb3u7 b3 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* switch to the sum, on at d = 1
XMs3 sum dn3 b3 vdd sg13_hv_pmos w=1u l=0.5u ng=1
* dump switch, on at d = 0
XMx3 vss d3 b3 vdd sg13_hv_pmos w=1u l=0.5u ng=1
* inverter pull-up
XMip3 dn3 d3 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
* inverter pull-down
XMin3 dn3 d3 vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* unit source, bit 4
XMb4u0 b4 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 4
XMb4u1 b4 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 4
XMb4u2 b4 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 4
XMb4u3 b4 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 4
XMb4u4 b4 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 4
XMb4u5 b4 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 4
XMb4u6 b4 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 4
XMb4u7 b4 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 4
XMb4u8 b4 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 4
XMb4u9 b4 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 4
XMb4u10 b4 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 4
XMb4u11 b4 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 4
XMb4u12 b4 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 4
XMb4u13 b4 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 4
XMb4u14 b4 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 4
XMb4u15 b4 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* switch to the sum, on at d = 1
XMs4 sum dn4 b4 vdd sg13_hv_pmos w=1u l=0.5u ng=1
* dump switch, on at d = 0
XMx4 vss d4 b4 vdd sg13_hv_pmos w=1u l=0.5u ng=1
* inverter pull-up
XMip4 dn4 d4 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
* inverter pull-down
XMin4 dn4 d4 vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* unit source, bit 5
XMb5u0 b5 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 5
XMb5u1 b5 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 5
XMb5u2 b5 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 5
XMb5u3 b5 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 5
XMb5u4 b5 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 5
XMb5u5 b5 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 5
XMb5u6 b5 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 5
XMb5u7 b5 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 5
XMb5u8 b5 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 5
XMb5u9 b5 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 5
XMb5u10 b5 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 5
XMb5u11 b5 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 5
XMb5u12 b5 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 5
XMb5u13 b5 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 5
XMb5u14 b5 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 5
XMb5u15 b5 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 5
XMb5u16 b5 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 5
XMb5u17 b5 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 5
XMb5u18 b5 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 5
XMb5u19 b5 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 5
XMb5u20 b5 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 5
XMb5u21 b5 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 5
XMb5u22 b5 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 5
XMb5u23 b5 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 5
XMb5u24 b5 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 5
XMb5u25 b5 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 5
XMb5u26 b5 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 5
XMb5u27 b5 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 5
XMb5u28 b5 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 5
XMb5u29 b5 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 5
XMb5u30 b5 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* unit source, bit 5
XMb5u31 b5 iu vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* switch to the sum, on at d = 1
XMs5 sum dn5 b5 vdd sg13_hv_pmos w=1u l=0.5u ng=1
* dump switch, on at d = 0
XMx5 vss d5 b5 vdd sg13_hv_pmos w=1u l=0.5u ng=1
* inverter pull-up
XMip5 dn5 d5 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
* inverter pull-down
XMin5 dn5 d5 vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* pedestal diode, three units
XMqd0 iped iped vdd vdd sg13_hv_pmos w=2u l=10u ng=1
* pedestal diode
XMqd1 iped iped vdd vdd sg13_hv_pmos w=2u l=10u ng=1
* pedestal diode
XMqd2 iped iped vdd vdd sg13_hv_pmos w=2u l=10u ng=1
* pedestal source, 7 of 3 gives 2 x 7/6
XMqs0 sum iped vdd vdd sg13_hv_pmos w=2u l=10u ng=1
* pedestal source
XMqs1 sum iped vdd vdd sg13_hv_pmos w=2u l=10u ng=1
* pedestal source
XMqs2 sum iped vdd vdd sg13_hv_pmos w=2u l=10u ng=1
* pedestal source
XMqs3 sum iped vdd vdd sg13_hv_pmos w=2u l=10u ng=1
* pedestal source
XMqs4 sum iped vdd vdd sg13_hv_pmos w=2u l=10u ng=1
* pedestal source
XMqs5 sum iped vdd vdd sg13_hv_pmos w=2u l=10u ng=1
* pedestal source
XMqs6 sum iped vdd vdd sg13_hv_pmos w=2u l=10u ng=1

* sum diode, 0.5 i_cell unit
XMnd0 sum sum nd0s vss sg13_hv_nmos w=8u l=10u ng=1
* degeneration, one r_h segment
XRnd0 nd0s vss vss rhigh w=1u l=169u b=0
* sum diode, 0.5 i_cell unit
XMnd1 sum sum nd1s vss sg13_hv_nmos w=8u l=10u ng=1
* degeneration, one r_h segment
XRnd1 nd1s vss vss rhigh w=1u l=169u b=0
* sum diode, 0.5 i_cell unit
XMnd2 sum sum nd2s vss sg13_hv_nmos w=8u l=10u ng=1
* degeneration, one r_h segment
XRnd2 nd2s vss vss rhigh w=1u l=169u b=0
* sum diode, 0.5 i_cell unit
XMnd3 sum sum nd3s vss sg13_hv_nmos w=8u l=10u ng=1
* degeneration, one r_h segment
XRnd3 nd3s vss vss rhigh w=1u l=169u b=0

* sink unit, 1.5 i_cell at s1p
XMns1p0 s1p sum ns1p0s vss sg13_hv_nmos w=8u l=10u ng=1
* degeneration, one r_h segment
XRns1p0 ns1p0s vss vss rhigh w=1u l=169u b=0
* sink unit, 1.5 i_cell at s1p
XMns1p1 s1p sum ns1p1s vss sg13_hv_nmos w=8u l=10u ng=1
* degeneration, one r_h segment
XRns1p1 ns1p1s vss vss rhigh w=1u l=169u b=0
* sink unit, 1.5 i_cell at s1p
XMns1p2 s1p sum ns1p2s vss sg13_hv_nmos w=8u l=10u ng=1
* degeneration, one r_h segment
XRns1p2 ns1p2s vss vss rhigh w=1u l=169u b=0
* sink unit, 1.5 i_cell at s1n
XMns1n0 s1n sum ns1n0s vss sg13_hv_nmos w=8u l=10u ng=1
* degeneration, one r_h segment
XRns1n0 ns1n0s vss vss rhigh w=1u l=169u b=0
* sink unit, 1.5 i_cell at s1n
XMns1n1 s1n sum ns1n1s vss sg13_hv_nmos w=8u l=10u ng=1
* degeneration, one r_h segment
XRns1n1 ns1n1s vss vss rhigh w=1u l=169u b=0
* sink unit, 1.5 i_cell at s1n
XMns1n2 s1n sum ns1n2s vss sg13_hv_nmos w=8u l=10u ng=1
* degeneration, one r_h segment
XRns1n2 ns1n2s vss vss rhigh w=1u l=169u b=0
* sink unit, 0.5 i_cell at s2p
XMns2p0 s2p sum ns2p0s vss sg13_hv_nmos w=8u l=10u ng=1
* degeneration, one r_h segment
XRns2p0 ns2p0s vss vss rhigh w=1u l=169u b=0
* sink unit, 0.5 i_cell at s2n
XMns2n0 s2n sum ns2n0s vss sg13_hv_nmos w=8u l=10u ng=1
* degeneration, one r_h segment
XRns2n0 ns2n0s vss vss rhigh w=1u l=169u b=0

* feed to the output mirror, 2 i_cell
XMnf0 pg sum nf0s vss sg13_hv_nmos w=8u l=10u ng=1
* degeneration, one r_h segment
XRnf0 nf0s vss vss rhigh w=1u l=169u b=0
* feed to the output mirror, 2 i_cell
XMnf1 pg sum nf1s vss sg13_hv_nmos w=8u l=10u ng=1
* degeneration, one r_h segment
XRnf1 nf1s vss vss rhigh w=1u l=169u b=0
* feed to the output mirror, 2 i_cell
XMnf2 pg sum nf2s vss sg13_hv_nmos w=8u l=10u ng=1
* degeneration, one r_h segment
XRnf2 nf2s vss vss rhigh w=1u l=169u b=0
* feed to the output mirror, 2 i_cell
XMnf3 pg sum nf3s vss sg13_hv_nmos w=8u l=10u ng=1
* degeneration, one r_h segment
XRnf3 nf3s vss vss rhigh w=1u l=169u b=0

* output mirror diode, i_cell unit sized for 0.15 v vdsat
XMpd0 pg pg pd0s vdd sg13_hv_pmos w=60u l=2u ng=6
* degeneration, 50 kohm keeps the drop near 0.15 v
XRpd0 vdd pd0s vss rhigh w=2u l=72u b=0
* output mirror diode, i_cell unit sized for 0.15 v vdsat
XMpd1 pg pg pd1s vdd sg13_hv_pmos w=60u l=2u ng=6
* degeneration, 50 kohm keeps the drop near 0.15 v
XRpd1 vdd pd1s vss rhigh w=2u l=72u b=0

* output unit, 2 i_cell into m0
XMpm00 m0 pg pm00s vdd sg13_hv_pmos w=60u l=2u ng=6
* degeneration, 50 kohm keeps the drop near 0.15 v
XRpm00 vdd pm00s vss rhigh w=2u l=72u b=0
* output unit, 2 i_cell into m0
XMpm01 m0 pg pm01s vdd sg13_hv_pmos w=60u l=2u ng=6
* degeneration, 50 kohm keeps the drop near 0.15 v
XRpm01 vdd pm01s vss rhigh w=2u l=72u b=0

* output unit, 2 i_cell into m1
XMpm10 m1 pg pm10s vdd sg13_hv_pmos w=60u l=2u ng=6
* degeneration, 50 kohm keeps the drop near 0.15 v
XRpm10 vdd pm10s vss rhigh w=2u l=72u b=0
* output unit, 2 i_cell into m1
XMpm11 m1 pg pm11s vdd sg13_hv_pmos w=60u l=2u ng=6
* degeneration, 50 kohm keeps the drop near 0.15 v
XRpm11 vdd pm11s vss rhigh w=2u l=72u b=0

* output unit, 2 i_cell into m2
XMpm20 m2 pg pm20s vdd sg13_hv_pmos w=60u l=2u ng=6
* degeneration, 50 kohm keeps the drop near 0.15 v
XRpm20 vdd pm20s vss rhigh w=2u l=72u b=0
* output unit, 2 i_cell into m2
XMpm21 m2 pg pm21s vdd sg13_hv_pmos w=60u l=2u ng=6
* degeneration, 50 kohm keeps the drop near 0.15 v
XRpm21 vdd pm21s vss rhigh w=2u l=72u b=0

* output unit, 2 i_cell into m3
XMpm30 m3 pg pm30s vdd sg13_hv_pmos w=60u l=2u ng=6
* degeneration, 50 kohm keeps the drop near 0.15 v
XRpm30 vdd pm30s vss rhigh w=2u l=72u b=0
* output unit, 2 i_cell into m3
XMpm31 m3 pg pm31s vdd sg13_hv_pmos w=60u l=2u ng=6
* degeneration, 50 kohm keeps the drop near 0.15 v
XRpm31 vdd pm31s vss rhigh w=2u l=72u b=0

.ends tune_dac
