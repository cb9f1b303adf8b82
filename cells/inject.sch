v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 1 {name=p0 lab=vdd}
C {iopin.sym} -400 1400 0 1 {name=p1 lab=vss}
C {iopin.sym} -100 520 0 1 {name=p2 lab=ib}
C {iopin.sym} 3500 550 0 0 {name=p3 lab=x1p}
C {iopin.sym} 3760 550 0 0 {name=p4 lab=x1n}
C {iopin.sym} -400 300 0 1 {name=p5 lab=en}
C {iopin.sym} -400 380 0 1 {name=p6 lab=en_b}
C {iopin.sym} -400 460 0 1 {name=p7 lab=hp}
C {iopin.sym} -400 540 0 1 {name=p8 lab=hp_b}
C {iopin.sym} -400 620 0 1 {name=p9 lab=hn}
C {iopin.sym} -400 700 0 1 {name=p10 lab=hn_b}
C {iopin.sym} -400 780 0 1 {name=p11 lab=l}
C {iopin.sym} -400 860 0 1 {name=p12 lab=l_b}
N -400 300 -340 300 {}
C {lab_pin.sym} -340 300 0 1 {name=l1 lab=en}
N -400 380 -340 380 {}
C {lab_pin.sym} -340 380 0 1 {name=l2 lab=en_b}
N -400 460 -340 460 {}
C {lab_pin.sym} -340 460 0 1 {name=l3 lab=hp}
N -400 540 -340 540 {}
C {lab_pin.sym} -340 540 0 1 {name=l4 lab=hp_b}
N -400 620 -340 620 {}
C {lab_pin.sym} -340 620 0 1 {name=l5 lab=hn}
N -400 700 -340 700 {}
C {lab_pin.sym} -340 700 0 1 {name=l6 lab=hn_b}
N -400 780 -340 780 {}
C {lab_pin.sym} -340 780 0 1 {name=l7 lab=l}
N -400 860 -340 860 {}
C {lab_pin.sym} -340 860 0 1 {name=l8 lab=l_b}
N -400 0 3760 0 {}
N -400 1400 3760 1400 {}
T {bias and gate hold} 0 -250 0 0 0.5 0.5 {}
T {dump hold} 900 -250 0 0 0.5 0.5 {}
T {low tone} 1440 -250 0 0 0.5 0.5 {}
T {high tone} 2240 -250 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MPDa[12:0] w=1.6u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 100 160 100 {}
C {lab_pin.sym} 160 100 0 1 {name=l9 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 250 0 0 {name=MPDb[12:0] w=1.6u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 250 160 250 {}
C {lab_pin.sym} 160 250 0 1 {name=l10 lab=vdd}
N 120 70 120 0 {}
N 120 130 120 160 {}
C {lab_pin.sym} 120 160 0 1 {name=l11 lab=pd[12:0]}
N 120 220 120 190 {}
C {lab_pin.sym} 120 190 0 1 {name=l12 lab=pd[12:0]}
N 80 100 40 100 {}
C {lab_pin.sym} 40 100 0 0 {name=l13 lab=pg}
T {13 units share the 10 uA
of ib, about 0.77 uA each;
two 1.6u/10u in series,
32 um2 for 0.25% sigma} 40 60 0 1 0.22 0.22 {}
N 80 100 80 250 {}
N 80 250 80 330 {}
N 80 330 120 330 {}
N 120 280 120 330 {}
N 120 330 120 400 {}
C {lab_wire.sym} 120 360 0 0 {name=l14 lab=pg}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 430 0 0 {name=MNE w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 430 160 430 {}
C {lab_pin.sym} 160 430 0 1 {name=l15 lab=vss}
N 80 430 40 430 {}
C {lab_pin.sym} 40 430 0 0 {name=l16 lab=en}
N 120 460 120 520 {}
N 120 520 -100 520 {}
T {opens the ib path while en is low;
nmos, since a pmos with its gate at
0 V passes no 10 uA from pg near 1.6 V} 160 470 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 100 0 0 {name=MPU w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 340 100 380 100 {}
C {lab_pin.sym} 380 100 0 1 {name=l17 lab=vdd}
N 340 70 340 0 {}
N 300 100 260 100 {}
C {lab_pin.sym} 260 100 0 0 {name=l18 lab=en}
N 340 130 340 180 {}
C {lab_pin.sym} 340 180 0 1 {name=l19 lab=pg}
T {holds pg at vdd
while en is low} 380 140 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 0 {name=MPTa[7:0] w=1.6u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 100 660 100 {}
C {lab_pin.sym} 660 100 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 250 0 0 {name=MPTb[7:0] w=1.6u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 250 660 250 {}
C {lab_pin.sym} 660 250 0 1 {name=l21 lab=vdd}
N 620 70 620 0 {}
N 620 130 620 160 {}
C {lab_pin.sym} 620 160 0 1 {name=l22 lab=pt[7:0]}
N 620 220 620 190 {}
C {lab_pin.sym} 620 190 0 1 {name=l23 lab=pt[7:0]}
N 580 100 540 100 {}
C {lab_pin.sym} 540 100 0 0 {name=l24 lab=pg}
N 580 250 540 250 {}
C {lab_pin.sym} 540 250 0 0 {name=l25 lab=pg}
T {eight units
feed the
sink diode} 540 60 0 1 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 900 0 0 {name=MNBa[7:0] w=2u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 900 660 900 {}
C {lab_pin.sym} 660 900 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1050 0 0 {name=MNBb[7:0] w=2u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 1050 660 1050 {}
C {lab_pin.sym} 660 1050 0 1 {name=l27 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=MNBc[7:0] w=2u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 1200 660 1200 {}
C {lab_pin.sym} 660 1200 0 1 {name=l28 lab=vss}
N 620 930 620 960 {}
C {lab_pin.sym} 620 960 0 1 {name=l29 lab=nb1[7:0]}
N 620 1020 620 990 {}
C {lab_pin.sym} 620 990 0 1 {name=l30 lab=nb1[7:0]}
N 620 1080 620 1110 {}
C {lab_pin.sym} 620 1110 0 1 {name=l31 lab=nb2[7:0]}
N 620 1170 620 1140 {}
C {lab_pin.sym} 620 1140 0 1 {name=l32 lab=nb2[7:0]}
N 620 1230 620 1400 {}
T {eight units set the sinks'
gate and bring it up
within about 2 us of en; three 2u/10u in series,
60 um2 for 0.4% sigma, vov
near 0.45 V below the 1.0 V
summing nodes} 540 1260 0 1 0.22 0.22 {}
N 620 280 620 520 {}
N 620 520 620 870 {}
C {lab_wire.sym} 620 400 0 0 {name=l33 lab=ng}
N 580 900 580 1200 {}
N 580 900 580 520 {}
N 580 520 620 520 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 700 0 0 {name=MND w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 700 860 700 {}
C {lab_pin.sym} 860 700 0 1 {name=l34 lab=vss}
N 820 670 820 620 {}
C {lab_pin.sym} 820 620 0 1 {name=l35 lab=ng}
N 820 730 820 780 {}
C {lab_pin.sym} 820 780 0 1 {name=l36 lab=vss}
N 780 700 740 700 {}
C {lab_pin.sym} 740 700 0 0 {name=l37 lab=en_b}
T {holds ng low
while en is low} 860 740 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 100 0 0 {name=MPKa[1:0] w=1.6u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1120 100 1160 100 {}
C {lab_pin.sym} 1160 100 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 250 0 0 {name=MPKb[1:0] w=1.6u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1120 250 1160 250 {}
C {lab_pin.sym} 1160 250 0 1 {name=l39 lab=vdd}
N 1120 70 1120 0 {}
N 1120 130 1120 160 {}
C {lab_pin.sym} 1120 160 0 1 {name=l40 lab=pk[1:0]}
N 1120 220 1120 190 {}
C {lab_pin.sym} 1120 190 0 1 {name=l41 lab=pk[1:0]}
N 1080 100 1040 100 {}
C {lab_pin.sym} 1040 100 0 0 {name=l42 lab=pg}
N 1080 250 1040 250 {}
C {lab_pin.sym} 1040 250 0 0 {name=l43 lab=pg}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 900 0 0 {name=MNKa[1:0] w=2u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1120 900 1160 900 {}
C {lab_pin.sym} 1160 900 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1050 0 0 {name=MNKb[1:0] w=2u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1120 1050 1160 1050 {}
C {lab_pin.sym} 1160 1050 0 1 {name=l45 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1200 0 0 {name=MNKc[1:0] w=2u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1120 1200 1160 1200 {}
C {lab_pin.sym} 1160 1200 0 1 {name=l46 lab=vss}
N 1120 930 1120 960 {}
C {lab_pin.sym} 1120 960 0 1 {name=l47 lab=nk1[1:0]}
N 1120 1020 1120 990 {}
C {lab_pin.sym} 1120 990 0 1 {name=l48 lab=nk1[1:0]}
N 1120 1080 1120 1110 {}
C {lab_pin.sym} 1120 1110 0 1 {name=l49 lab=nk2[1:0]}
N 1120 1170 1120 1140 {}
C {lab_pin.sym} 1120 1140 0 1 {name=l50 lab=nk2[1:0]}
N 1120 1230 1120 1400 {}
N 1120 280 1120 520 {}
N 1120 520 1120 870 {}
C {lab_wire.sym} 1120 400 0 0 {name=l51 lab=dump}
N 1080 900 1080 1200 {}
N 1080 900 1080 520 {}
N 1080 520 1120 520 {}
T {two units as a diode hold
the dump near the 1.0 V
summing nodes, so the high
tone's source and sink stay
saturated at its zero} 1160 640 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 100 0 0 {name=MPLa[6:0] w=1.6u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1520 100 1560 100 {}
C {lab_pin.sym} 1560 100 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 250 0 0 {name=MPLb[6:0] w=1.6u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1520 250 1560 250 {}
C {lab_pin.sym} 1560 250 0 1 {name=l53 lab=vdd}
N 1520 70 1520 0 {}
N 1520 130 1520 160 {}
C {lab_pin.sym} 1520 160 0 1 {name=l54 lab=pl[6:0]}
N 1520 220 1520 190 {}
C {lab_pin.sym} 1520 190 0 1 {name=l55 lab=pl[6:0]}
N 1480 100 1440 100 {}
C {lab_pin.sym} 1440 100 0 0 {name=l56 lab=pg}
N 1480 250 1440 250 {}
C {lab_pin.sym} 1440 250 0 0 {name=l57 lab=pg}
T {seven units} 1440 60 0 1 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 900 0 0 {name=MNLa[6:0] w=2u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1520 900 1560 900 {}
C {lab_pin.sym} 1560 900 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1050 0 0 {name=MNLb[6:0] w=2u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1520 1050 1560 1050 {}
C {lab_pin.sym} 1560 1050 0 1 {name=l59 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1200 0 0 {name=MNLc[6:0] w=2u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1520 1200 1560 1200 {}
C {lab_pin.sym} 1560 1200 0 1 {name=l60 lab=vss}
N 1520 930 1520 960 {}
C {lab_pin.sym} 1520 960 0 1 {name=l61 lab=nl1[6:0]}
N 1520 1020 1520 990 {}
C {lab_pin.sym} 1520 990 0 1 {name=l62 lab=nl1[6:0]}
N 1520 1080 1520 1110 {}
C {lab_pin.sym} 1520 1110 0 1 {name=l63 lab=nl2[6:0]}
N 1520 1170 1520 1140 {}
C {lab_pin.sym} 1520 1140 0 1 {name=l64 lab=nl2[6:0]}
N 1520 1230 1520 1400 {}
N 1480 900 1440 900 {}
C {lab_pin.sym} 1440 900 0 0 {name=l65 lab=ng}
N 1480 1050 1440 1050 {}
C {lab_pin.sym} 1440 1050 0 0 {name=l66 lab=ng}
N 1480 1200 1440 1200 {}
C {lab_pin.sym} 1440 1200 0 0 {name=l67 lab=ng}
T {seven units} 1440 1260 0 1 0.22 0.22 {}
N 1520 280 1520 320 {}
N 1520 320 1720 320 {}
N 1720 320 1720 370 {}
N 1520 320 1520 370 {}
C {lab_wire.sym} 1620 320 0 0 {name=l68 lab=psl}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 400 0 0 {name=MSLP w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1520 400 1560 400 {}
C {lab_pin.sym} 1560 400 0 1 {name=l69 lab=vdd}
N 1480 400 1440 400 {}
C {lab_pin.sym} 1440 400 0 0 {name=l70 lab=l_b}
N 1520 430 1520 470 {}
C {lab_pin.sym} 1520 470 0 1 {name=l71 lab=x1n}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 400 0 0 {name=MSLM w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1720 400 1760 400 {}
C {lab_pin.sym} 1760 400 0 1 {name=l72 lab=vdd}
N 1680 400 1640 400 {}
C {lab_pin.sym} 1640 400 0 0 {name=l73 lab=l}
N 1720 430 1720 470 {}
C {lab_pin.sym} 1720 470 0 1 {name=l74 lab=x1p}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 700 0 0 {name=MSLN w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1520 700 1560 700 {}
C {lab_pin.sym} 1560 700 0 1 {name=l75 lab=vss}
N 1480 700 1440 700 {}
C {lab_pin.sym} 1440 700 0 0 {name=l76 lab=l}
N 1520 670 1520 630 {}
C {lab_pin.sym} 1520 630 0 1 {name=l77 lab=x1p}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 700 0 0 {name=MSLR w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1720 700 1760 700 {}
C {lab_pin.sym} 1760 700 0 1 {name=l78 lab=vss}
N 1680 700 1640 700 {}
C {lab_pin.sym} 1640 700 0 0 {name=l79 lab=l_b}
N 1720 670 1720 630 {}
C {lab_pin.sym} 1720 630 0 1 {name=l80 lab=x1n}
N 1520 730 1520 780 {}
N 1520 780 1720 780 {}
N 1720 780 1720 730 {}
N 1520 780 1520 870 {}
C {lab_wire.sym} 1620 780 0 0 {name=l81 lab=nsl}
T {l high: source to
x1n, sink from x1p} 1760 560 0 0 0.22 0.22 {}
T {1u/0.5u switches straight
to x1, so no node floats
while en is low; with gates
at 0 V the pmos ones run
as cascodes} 1440 560 0 1 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 100 0 0 {name=MPHa[8:0] w=1.6u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2320 100 2360 100 {}
C {lab_pin.sym} 2360 100 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 250 0 0 {name=MPHb[8:0] w=1.6u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2320 250 2360 250 {}
C {lab_pin.sym} 2360 250 0 1 {name=l83 lab=vdd}
N 2320 70 2320 0 {}
N 2320 130 2320 160 {}
C {lab_pin.sym} 2320 160 0 1 {name=l84 lab=ph[8:0]}
N 2320 220 2320 190 {}
C {lab_pin.sym} 2320 190 0 1 {name=l85 lab=ph[8:0]}
N 2280 100 2240 100 {}
C {lab_pin.sym} 2240 100 0 0 {name=l86 lab=pg}
N 2280 250 2240 250 {}
C {lab_pin.sym} 2240 250 0 0 {name=l87 lab=pg}
T {nine units} 2240 60 0 1 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 900 0 0 {name=MNHa[8:0] w=2u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2320 900 2360 900 {}
C {lab_pin.sym} 2360 900 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1050 0 0 {name=MNHb[8:0] w=2u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2320 1050 2360 1050 {}
C {lab_pin.sym} 2360 1050 0 1 {name=l89 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1200 0 0 {name=MNHc[8:0] w=2u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2320 1200 2360 1200 {}
C {lab_pin.sym} 2360 1200 0 1 {name=l90 lab=vss}
N 2320 930 2320 960 {}
C {lab_pin.sym} 2320 960 0 1 {name=l91 lab=nh1[8:0]}
N 2320 1020 2320 990 {}
C {lab_pin.sym} 2320 990 0 1 {name=l92 lab=nh1[8:0]}
N 2320 1080 2320 1110 {}
C {lab_pin.sym} 2320 1110 0 1 {name=l93 lab=nh2[8:0]}
N 2320 1170 2320 1140 {}
C {lab_pin.sym} 2320 1140 0 1 {name=l94 lab=nh2[8:0]}
N 2320 1230 2320 1400 {}
N 2280 900 2240 900 {}
C {lab_pin.sym} 2240 900 0 0 {name=l95 lab=ng}
N 2280 1050 2240 1050 {}
C {lab_pin.sym} 2240 1050 0 0 {name=l96 lab=ng}
N 2280 1200 2240 1200 {}
C {lab_pin.sym} 2240 1200 0 0 {name=l97 lab=ng}
T {nine units} 2240 1260 0 1 0.22 0.22 {}
N 2320 280 2320 320 {}
N 2320 320 2720 320 {}
N 2720 320 2720 370 {}
N 2320 320 2320 370 {}
N 2520 320 2520 370 {}
C {lab_wire.sym} 2420 320 0 0 {name=l98 lab=psh}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 400 0 0 {name=MSHP w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2320 400 2360 400 {}
C {lab_pin.sym} 2360 400 0 1 {name=l99 lab=vdd}
N 2280 400 2240 400 {}
C {lab_pin.sym} 2240 400 0 0 {name=l100 lab=hp_b}
N 2320 430 2320 470 {}
C {lab_pin.sym} 2320 470 0 1 {name=l101 lab=x1n}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 400 0 0 {name=MSHM w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2520 400 2560 400 {}
C {lab_pin.sym} 2560 400 0 1 {name=l102 lab=vdd}
N 2480 400 2440 400 {}
C {lab_pin.sym} 2440 400 0 0 {name=l103 lab=hn_b}
N 2520 430 2520 470 {}
C {lab_pin.sym} 2520 470 0 1 {name=l104 lab=x1p}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 400 0 0 {name=MSHZ1 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2720 400 2760 400 {}
C {lab_pin.sym} 2760 400 0 1 {name=l105 lab=vdd}
N 2680 400 2640 400 {}
C {lab_pin.sym} 2640 400 0 0 {name=l106 lab=hp}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 520 0 0 {name=MSHZ2 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2720 520 2760 520 {}
C {lab_pin.sym} 2760 520 0 1 {name=l107 lab=vdd}
N 2680 520 2640 520 {}
C {lab_pin.sym} 2640 520 0 0 {name=l108 lab=hn}
N 2720 430 2720 490 {}
C {lab_wire.sym} 2720 440 0 0 {name=l109 lab=pz}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 760 0 0 {name=MSHN w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2320 760 2360 760 {}
C {lab_pin.sym} 2360 760 0 1 {name=l110 lab=vss}
N 2280 760 2240 760 {}
C {lab_pin.sym} 2240 760 0 0 {name=l111 lab=hp}
N 2320 730 2320 690 {}
C {lab_pin.sym} 2320 690 0 1 {name=l112 lab=x1p}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 760 0 0 {name=MSHR w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2520 760 2560 760 {}
C {lab_pin.sym} 2560 760 0 1 {name=l113 lab=vss}
N 2480 760 2440 760 {}
C {lab_pin.sym} 2440 760 0 0 {name=l114 lab=hn}
N 2520 730 2520 690 {}
C {lab_pin.sym} 2520 690 0 1 {name=l115 lab=x1n}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 640 0 0 {name=MSHZ3 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2720 640 2760 640 {}
C {lab_pin.sym} 2760 640 0 1 {name=l116 lab=vss}
N 2680 640 2640 640 {}
C {lab_pin.sym} 2640 640 0 0 {name=l117 lab=hn_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 760 0 0 {name=MSHZ4 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2720 760 2760 760 {}
C {lab_pin.sym} 2760 760 0 1 {name=l118 lab=vss}
N 2680 760 2640 760 {}
C {lab_pin.sym} 2640 760 0 0 {name=l119 lab=hp_b}
N 2720 670 2720 730 {}
C {lab_wire.sym} 2720 700 0 0 {name=l120 lab=nz}
N 2720 550 2720 580 {}
N 2720 580 2720 610 {}
N 2720 580 2840 580 {}
C {lab_pin.sym} 2840 580 0 1 {name=l121 lab=dump}
N 2320 790 2320 840 {}
N 2320 840 2720 840 {}
N 2720 840 2720 790 {}
N 2520 790 2520 840 {}
N 2320 840 2320 870 {}
C {lab_wire.sym} 2420 840 0 0 {name=l122 lab=nsh}
T {hp high: source to
x1n, sink from x1p;
hn high: reversed} 2880 380 0 0 0.22 0.22 {}
T {both low: source
feeds sink through
the dump} 2880 640 0 0 0.22 0.22 {}
