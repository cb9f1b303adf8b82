* orrery-tune integrators

.subckt integrators vdd vss x1p x1n y1p y1n x2p x2n outp outn vcm ib1 ib2

* integrator 1, C1 = 10 pF per side
xota1 vdd vss x1p x1n y1p y1n vcm ib1 ota
xc1p1 x1n y1p cap_cmim w=40.82u l=40.82u
xc1p2 x1n y1p cap_cmim w=40.82u l=40.82u
xc1p3 x1n y1p cap_cmim w=40.82u l=40.82u
xc1p4 x1n y1p cap_cmim w=40.82u l=40.82u
xc1n1 x1p y1n cap_cmim w=40.82u l=40.82u
xc1n2 x1p y1n cap_cmim w=40.82u l=40.82u
xc1n3 x1p y1n cap_cmim w=40.82u l=40.82u
xc1n4 x1p y1n cap_cmim w=40.82u l=40.82u

* integrator 2, C2 = 20 pF per side
xota2 vdd vss x2p x2n outp outn vcm ib2 ota
xc2p1 x2n outp cap_cmim w=40.82u l=40.82u
xc2p2 x2n outp cap_cmim w=40.82u l=40.82u
xc2p3 x2n outp cap_cmim w=40.82u l=40.82u
xc2p4 x2n outp cap_cmim w=40.82u l=40.82u
xc2p5 x2n outp cap_cmim w=40.82u l=40.82u
xc2p6 x2n outp cap_cmim w=40.82u l=40.82u
xc2p7 x2n outp cap_cmim w=40.82u l=40.82u
xc2p8 x2n outp cap_cmim w=40.82u l=40.82u
xc2n1 x2p outn cap_cmim w=40.82u l=40.82u
xc2n2 x2p outn cap_cmim w=40.82u l=40.82u
xc2n3 x2p outn cap_cmim w=40.82u l=40.82u
xc2n4 x2p outn cap_cmim w=40.82u l=40.82u
xc2n5 x2p outn cap_cmim w=40.82u l=40.82u
xc2n6 x2p outn cap_cmim w=40.82u l=40.82u
xc2n7 x2p outn cap_cmim w=40.82u l=40.82u
xc2n8 x2p outn cap_cmim w=40.82u l=40.82u

* wire loads
cwx1p x1p vss 20f
cwx1n x1n vss 20f
cwx2p x2p vss 20f
cwx2n x2n vss 20f
cwy1p y1p vss 140f
cwy1n y1n vss 140f
cwoutp outp vss 260f
cwoutn outn vss 260f
cwib1 ib1 vss 20f
cwib2 ib2 vss 20f

.ends
