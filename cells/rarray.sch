v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 240 -920 0 1 {name=p0 lab=a0}
C {iopin.sym} 400 -920 0 0 {name=p1 lab=a1}
C {iopin.sym} 1040 -920 0 1 {name=p2 lab=a2}
C {iopin.sym} 1200 -920 0 0 {name=p3 lab=a3}
C {iopin.sym} 1840 -920 0 1 {name=p4 lab=a4}
C {iopin.sym} 2000 -920 0 0 {name=p5 lab=a5}
C {iopin.sym} 2640 -920 0 1 {name=p6 lab=a6}
C {iopin.sym} 2800 -920 0 0 {name=p7 lab=a7}
C {iopin.sym} 240 920 0 1 {name=p8 lab=b0}
C {iopin.sym} 400 920 0 0 {name=p9 lab=b1}
C {iopin.sym} 1040 920 0 1 {name=p10 lab=b2}
C {iopin.sym} 1200 920 0 0 {name=p11 lab=b3}
C {iopin.sym} 1840 920 0 1 {name=p12 lab=b4}
C {iopin.sym} 2000 920 0 0 {name=p13 lab=b5}
C {iopin.sym} 2640 920 0 1 {name=p14 lab=b6}
C {iopin.sym} 2800 920 0 0 {name=p15 lab=b7}
C {iopin.sym} 320 40 0 0 {name=p16 lab=m0}
C {iopin.sym} 1120 40 0 0 {name=p17 lab=m1}
C {iopin.sym} 1920 40 0 0 {name=p18 lab=m2}
C {iopin.sym} 2720 40 0 0 {name=p19 lab=m3}
C {iopin.sym} -60 0 0 1 {name=p20 lab=vss}
T {rarray: eight linearized resistor cells, whose gate nodes m0 to m3 are shared by pairs. Typed out by cells/rarray.py. Edit the script rather than this file.} -400 -1100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -100 0 1 {name=M0a w=9u l=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 1 {name=M0b w=9u l=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 80 -70 80 70 {}
C {lab_wire.sym} 80 0 0 0 {name=l1 lab=mid0}
N 120 -100 120 100 {}
N 80 -100 0 -100 {}
N 0 -100 0 100 {}
N 0 100 80 100 {}
C {sg13g2_pr/rhigh.sym} 240 -800 0 0 {name=Ra0_1 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
C {sg13g2_pr/rhigh.sym} 240 -700 0 0 {name=Ra0_2 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 240 -730 240 -770 {}
C {lab_wire.sym} 240 -750 0 0 {name=l2 lab=ra0_1}
C {sg13g2_pr/rhigh.sym} 240 -600 0 0 {name=Ra0_3 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 240 -630 240 -670 {}
C {lab_wire.sym} 240 -650 0 0 {name=l3 lab=ra0_2}
C {sg13g2_pr/rhigh.sym} 240 -500 0 0 {name=Ra0_4 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 240 -530 240 -570 {}
C {lab_wire.sym} 240 -550 0 0 {name=l4 lab=ra0_3}
C {sg13g2_pr/rhigh.sym} 240 -400 0 0 {name=Ra0_5 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 240 -430 240 -470 {}
C {lab_wire.sym} 240 -450 0 0 {name=l5 lab=ra0_4}
C {sg13g2_pr/rhigh.sym} 240 -300 0 0 {name=Ra0_6 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 240 -330 240 -370 {}
C {lab_wire.sym} 240 -350 0 0 {name=l6 lab=ra0_5}
C {sg13g2_pr/rhigh.sym} 240 -200 0 0 {name=Ra0_7 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 240 -230 240 -270 {}
C {lab_wire.sym} 240 -250 0 0 {name=l7 lab=ra0_6}
C {sg13g2_pr/rhigh.sym} 240 -100 0 0 {name=Ra0_8 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 240 -130 240 -170 {}
C {lab_wire.sym} 240 -150 0 0 {name=l8 lab=ra0_7}
N 240 -70 240 0 {}
C {sg13g2_pr/rhigh.sym} 240 800 2 0 {name=Rb0_1 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
C {sg13g2_pr/rhigh.sym} 240 700 2 0 {name=Rb0_2 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 240 730 240 770 {}
C {lab_wire.sym} 240 750 0 0 {name=l9 lab=rb0_1}
C {sg13g2_pr/rhigh.sym} 240 600 2 0 {name=Rb0_3 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 240 630 240 670 {}
C {lab_wire.sym} 240 650 0 0 {name=l10 lab=rb0_2}
C {sg13g2_pr/rhigh.sym} 240 500 2 0 {name=Rb0_4 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 240 530 240 570 {}
C {lab_wire.sym} 240 550 0 0 {name=l11 lab=rb0_3}
C {sg13g2_pr/rhigh.sym} 240 400 2 0 {name=Rb0_5 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 240 430 240 470 {}
C {lab_wire.sym} 240 450 0 0 {name=l12 lab=rb0_4}
C {sg13g2_pr/rhigh.sym} 240 300 2 0 {name=Rb0_6 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 240 330 240 370 {}
C {lab_wire.sym} 240 350 0 0 {name=l13 lab=rb0_5}
C {sg13g2_pr/rhigh.sym} 240 200 2 0 {name=Rb0_7 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 240 230 240 270 {}
C {lab_wire.sym} 240 250 0 0 {name=l14 lab=rb0_6}
C {sg13g2_pr/rhigh.sym} 240 100 2 0 {name=Rb0_8 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 240 130 240 170 {}
C {lab_wire.sym} 240 150 0 0 {name=l15 lab=rb0_7}
N 240 70 240 0 {}
N 240 -830 240 -920 {}
N 240 -920 80 -920 {}
N 80 -920 80 -130 {}
N 240 830 240 920 {}
N 240 920 80 920 {}
N 80 920 80 130 {}
N 120 0 240 0 {}
T {cell 0} 120 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -100 0 0 {name=M1a w=9u l=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 100 0 0 {name=M1b w=9u l=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 560 -70 560 70 {}
C {lab_wire.sym} 560 0 0 0 {name=l16 lab=mid1}
N 520 -100 520 100 {}
N 560 -100 640 -100 {}
N 640 -100 640 100 {}
N 640 100 560 100 {}
C {sg13g2_pr/rhigh.sym} 400 -800 0 0 {name=Ra1_1 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
C {sg13g2_pr/rhigh.sym} 400 -700 0 0 {name=Ra1_2 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 400 -730 400 -770 {}
C {lab_wire.sym} 400 -750 0 0 {name=l17 lab=ra1_1}
C {sg13g2_pr/rhigh.sym} 400 -600 0 0 {name=Ra1_3 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 400 -630 400 -670 {}
C {lab_wire.sym} 400 -650 0 0 {name=l18 lab=ra1_2}
C {sg13g2_pr/rhigh.sym} 400 -500 0 0 {name=Ra1_4 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 400 -530 400 -570 {}
C {lab_wire.sym} 400 -550 0 0 {name=l19 lab=ra1_3}
C {sg13g2_pr/rhigh.sym} 400 -400 0 0 {name=Ra1_5 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 400 -430 400 -470 {}
C {lab_wire.sym} 400 -450 0 0 {name=l20 lab=ra1_4}
C {sg13g2_pr/rhigh.sym} 400 -300 0 0 {name=Ra1_6 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 400 -330 400 -370 {}
C {lab_wire.sym} 400 -350 0 0 {name=l21 lab=ra1_5}
C {sg13g2_pr/rhigh.sym} 400 -200 0 0 {name=Ra1_7 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 400 -230 400 -270 {}
C {lab_wire.sym} 400 -250 0 0 {name=l22 lab=ra1_6}
C {sg13g2_pr/rhigh.sym} 400 -100 0 0 {name=Ra1_8 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 400 -130 400 -170 {}
C {lab_wire.sym} 400 -150 0 0 {name=l23 lab=ra1_7}
N 400 -70 400 0 {}
C {sg13g2_pr/rhigh.sym} 400 800 2 0 {name=Rb1_1 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
C {sg13g2_pr/rhigh.sym} 400 700 2 0 {name=Rb1_2 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 400 730 400 770 {}
C {lab_wire.sym} 400 750 0 0 {name=l24 lab=rb1_1}
C {sg13g2_pr/rhigh.sym} 400 600 2 0 {name=Rb1_3 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 400 630 400 670 {}
C {lab_wire.sym} 400 650 0 0 {name=l25 lab=rb1_2}
C {sg13g2_pr/rhigh.sym} 400 500 2 0 {name=Rb1_4 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 400 530 400 570 {}
C {lab_wire.sym} 400 550 0 0 {name=l26 lab=rb1_3}
C {sg13g2_pr/rhigh.sym} 400 400 2 0 {name=Rb1_5 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 400 430 400 470 {}
C {lab_wire.sym} 400 450 0 0 {name=l27 lab=rb1_4}
C {sg13g2_pr/rhigh.sym} 400 300 2 0 {name=Rb1_6 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 400 330 400 370 {}
C {lab_wire.sym} 400 350 0 0 {name=l28 lab=rb1_5}
C {sg13g2_pr/rhigh.sym} 400 200 2 0 {name=Rb1_7 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 400 230 400 270 {}
C {lab_wire.sym} 400 250 0 0 {name=l29 lab=rb1_6}
C {sg13g2_pr/rhigh.sym} 400 100 2 0 {name=Rb1_8 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 400 130 400 170 {}
C {lab_wire.sym} 400 150 0 0 {name=l30 lab=rb1_7}
N 400 70 400 0 {}
N 400 -830 400 -920 {}
N 400 -920 560 -920 {}
N 560 -920 560 -130 {}
N 400 830 400 920 {}
N 400 920 560 920 {}
N 560 920 560 130 {}
N 520 0 400 0 {}
T {cell 1} 440 -1000 0 0 0.3 0.3 {}
N 240 0 320 0 {}
N 320 0 400 0 {}
N 320 0 320 40 {}
C {lab_pin.sym} 640 0 0 1 {name=l31 lab=vss}
N 0 0 -60 0 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -100 0 1 {name=M2a w=9u l=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 1 {name=M2b w=9u l=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 880 -70 880 70 {}
C {lab_wire.sym} 880 0 0 0 {name=l32 lab=mid2}
N 920 -100 920 100 {}
N 880 -100 800 -100 {}
N 800 -100 800 100 {}
N 800 100 880 100 {}
C {sg13g2_pr/rhigh.sym} 1040 -800 0 0 {name=Ra2_1 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
C {sg13g2_pr/rhigh.sym} 1040 -700 0 0 {name=Ra2_2 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1040 -730 1040 -770 {}
C {lab_wire.sym} 1040 -750 0 0 {name=l33 lab=ra2_1}
C {sg13g2_pr/rhigh.sym} 1040 -600 0 0 {name=Ra2_3 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1040 -630 1040 -670 {}
C {lab_wire.sym} 1040 -650 0 0 {name=l34 lab=ra2_2}
C {sg13g2_pr/rhigh.sym} 1040 -500 0 0 {name=Ra2_4 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1040 -530 1040 -570 {}
C {lab_wire.sym} 1040 -550 0 0 {name=l35 lab=ra2_3}
C {sg13g2_pr/rhigh.sym} 1040 -400 0 0 {name=Ra2_5 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1040 -430 1040 -470 {}
C {lab_wire.sym} 1040 -450 0 0 {name=l36 lab=ra2_4}
C {sg13g2_pr/rhigh.sym} 1040 -300 0 0 {name=Ra2_6 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1040 -330 1040 -370 {}
C {lab_wire.sym} 1040 -350 0 0 {name=l37 lab=ra2_5}
C {sg13g2_pr/rhigh.sym} 1040 -200 0 0 {name=Ra2_7 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1040 -230 1040 -270 {}
C {lab_wire.sym} 1040 -250 0 0 {name=l38 lab=ra2_6}
C {sg13g2_pr/rhigh.sym} 1040 -100 0 0 {name=Ra2_8 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1040 -130 1040 -170 {}
C {lab_wire.sym} 1040 -150 0 0 {name=l39 lab=ra2_7}
N 1040 -70 1040 0 {}
C {sg13g2_pr/rhigh.sym} 1040 800 2 0 {name=Rb2_1 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
C {sg13g2_pr/rhigh.sym} 1040 700 2 0 {name=Rb2_2 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1040 730 1040 770 {}
C {lab_wire.sym} 1040 750 0 0 {name=l40 lab=rb2_1}
C {sg13g2_pr/rhigh.sym} 1040 600 2 0 {name=Rb2_3 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1040 630 1040 670 {}
C {lab_wire.sym} 1040 650 0 0 {name=l41 lab=rb2_2}
C {sg13g2_pr/rhigh.sym} 1040 500 2 0 {name=Rb2_4 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1040 530 1040 570 {}
C {lab_wire.sym} 1040 550 0 0 {name=l42 lab=rb2_3}
C {sg13g2_pr/rhigh.sym} 1040 400 2 0 {name=Rb2_5 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1040 430 1040 470 {}
C {lab_wire.sym} 1040 450 0 0 {name=l43 lab=rb2_4}
C {sg13g2_pr/rhigh.sym} 1040 300 2 0 {name=Rb2_6 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1040 330 1040 370 {}
C {lab_wire.sym} 1040 350 0 0 {name=l44 lab=rb2_5}
C {sg13g2_pr/rhigh.sym} 1040 200 2 0 {name=Rb2_7 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1040 230 1040 270 {}
C {lab_wire.sym} 1040 250 0 0 {name=l45 lab=rb2_6}
C {sg13g2_pr/rhigh.sym} 1040 100 2 0 {name=Rb2_8 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1040 130 1040 170 {}
C {lab_wire.sym} 1040 150 0 0 {name=l46 lab=rb2_7}
N 1040 70 1040 0 {}
N 1040 -830 1040 -920 {}
N 1040 -920 880 -920 {}
N 880 -920 880 -130 {}
N 1040 830 1040 920 {}
N 1040 920 880 920 {}
N 880 920 880 130 {}
N 920 0 1040 0 {}
T {cell 2} 920 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 -100 0 0 {name=M3a w=9u l=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 100 0 0 {name=M3b w=9u l=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1360 -70 1360 70 {}
C {lab_wire.sym} 1360 0 0 0 {name=l47 lab=mid3}
N 1320 -100 1320 100 {}
N 1360 -100 1440 -100 {}
N 1440 -100 1440 100 {}
N 1440 100 1360 100 {}
C {sg13g2_pr/rhigh.sym} 1200 -800 0 0 {name=Ra3_1 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
C {sg13g2_pr/rhigh.sym} 1200 -700 0 0 {name=Ra3_2 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1200 -730 1200 -770 {}
C {lab_wire.sym} 1200 -750 0 0 {name=l48 lab=ra3_1}
C {sg13g2_pr/rhigh.sym} 1200 -600 0 0 {name=Ra3_3 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1200 -630 1200 -670 {}
C {lab_wire.sym} 1200 -650 0 0 {name=l49 lab=ra3_2}
C {sg13g2_pr/rhigh.sym} 1200 -500 0 0 {name=Ra3_4 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1200 -530 1200 -570 {}
C {lab_wire.sym} 1200 -550 0 0 {name=l50 lab=ra3_3}
C {sg13g2_pr/rhigh.sym} 1200 -400 0 0 {name=Ra3_5 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1200 -430 1200 -470 {}
C {lab_wire.sym} 1200 -450 0 0 {name=l51 lab=ra3_4}
C {sg13g2_pr/rhigh.sym} 1200 -300 0 0 {name=Ra3_6 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1200 -330 1200 -370 {}
C {lab_wire.sym} 1200 -350 0 0 {name=l52 lab=ra3_5}
C {sg13g2_pr/rhigh.sym} 1200 -200 0 0 {name=Ra3_7 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1200 -230 1200 -270 {}
C {lab_wire.sym} 1200 -250 0 0 {name=l53 lab=ra3_6}
C {sg13g2_pr/rhigh.sym} 1200 -100 0 0 {name=Ra3_8 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1200 -130 1200 -170 {}
C {lab_wire.sym} 1200 -150 0 0 {name=l54 lab=ra3_7}
N 1200 -70 1200 0 {}
C {sg13g2_pr/rhigh.sym} 1200 800 2 0 {name=Rb3_1 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
C {sg13g2_pr/rhigh.sym} 1200 700 2 0 {name=Rb3_2 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1200 730 1200 770 {}
C {lab_wire.sym} 1200 750 0 0 {name=l55 lab=rb3_1}
C {sg13g2_pr/rhigh.sym} 1200 600 2 0 {name=Rb3_3 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1200 630 1200 670 {}
C {lab_wire.sym} 1200 650 0 0 {name=l56 lab=rb3_2}
C {sg13g2_pr/rhigh.sym} 1200 500 2 0 {name=Rb3_4 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1200 530 1200 570 {}
C {lab_wire.sym} 1200 550 0 0 {name=l57 lab=rb3_3}
C {sg13g2_pr/rhigh.sym} 1200 400 2 0 {name=Rb3_5 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1200 430 1200 470 {}
C {lab_wire.sym} 1200 450 0 0 {name=l58 lab=rb3_4}
C {sg13g2_pr/rhigh.sym} 1200 300 2 0 {name=Rb3_6 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1200 330 1200 370 {}
C {lab_wire.sym} 1200 350 0 0 {name=l59 lab=rb3_5}
C {sg13g2_pr/rhigh.sym} 1200 200 2 0 {name=Rb3_7 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1200 230 1200 270 {}
C {lab_wire.sym} 1200 250 0 0 {name=l60 lab=rb3_6}
C {sg13g2_pr/rhigh.sym} 1200 100 2 0 {name=Rb3_8 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1200 130 1200 170 {}
C {lab_wire.sym} 1200 150 0 0 {name=l61 lab=rb3_7}
N 1200 70 1200 0 {}
N 1200 -830 1200 -920 {}
N 1200 -920 1360 -920 {}
N 1360 -920 1360 -130 {}
N 1200 830 1200 920 {}
N 1200 920 1360 920 {}
N 1360 920 1360 130 {}
N 1320 0 1200 0 {}
T {cell 3} 1240 -1000 0 0 0.3 0.3 {}
N 1040 0 1120 0 {}
N 1120 0 1200 0 {}
N 1120 0 1120 40 {}
C {lab_pin.sym} 1440 0 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l63 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -100 0 1 {name=M4a w=9u l=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 100 0 1 {name=M4b w=9u l=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1680 -70 1680 70 {}
C {lab_wire.sym} 1680 0 0 0 {name=l64 lab=mid4}
N 1720 -100 1720 100 {}
N 1680 -100 1600 -100 {}
N 1600 -100 1600 100 {}
N 1600 100 1680 100 {}
C {sg13g2_pr/rhigh.sym} 1840 -800 0 0 {name=Ra4_1 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
C {sg13g2_pr/rhigh.sym} 1840 -700 0 0 {name=Ra4_2 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1840 -730 1840 -770 {}
C {lab_wire.sym} 1840 -750 0 0 {name=l65 lab=ra4_1}
C {sg13g2_pr/rhigh.sym} 1840 -600 0 0 {name=Ra4_3 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1840 -630 1840 -670 {}
C {lab_wire.sym} 1840 -650 0 0 {name=l66 lab=ra4_2}
C {sg13g2_pr/rhigh.sym} 1840 -500 0 0 {name=Ra4_4 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1840 -530 1840 -570 {}
C {lab_wire.sym} 1840 -550 0 0 {name=l67 lab=ra4_3}
C {sg13g2_pr/rhigh.sym} 1840 -400 0 0 {name=Ra4_5 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1840 -430 1840 -470 {}
C {lab_wire.sym} 1840 -450 0 0 {name=l68 lab=ra4_4}
C {sg13g2_pr/rhigh.sym} 1840 -300 0 0 {name=Ra4_6 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1840 -330 1840 -370 {}
C {lab_wire.sym} 1840 -350 0 0 {name=l69 lab=ra4_5}
C {sg13g2_pr/rhigh.sym} 1840 -200 0 0 {name=Ra4_7 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1840 -230 1840 -270 {}
C {lab_wire.sym} 1840 -250 0 0 {name=l70 lab=ra4_6}
C {sg13g2_pr/rhigh.sym} 1840 -100 0 0 {name=Ra4_8 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1840 -130 1840 -170 {}
C {lab_wire.sym} 1840 -150 0 0 {name=l71 lab=ra4_7}
N 1840 -70 1840 0 {}
C {sg13g2_pr/rhigh.sym} 1840 800 2 0 {name=Rb4_1 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
C {sg13g2_pr/rhigh.sym} 1840 700 2 0 {name=Rb4_2 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1840 730 1840 770 {}
C {lab_wire.sym} 1840 750 0 0 {name=l72 lab=rb4_1}
C {sg13g2_pr/rhigh.sym} 1840 600 2 0 {name=Rb4_3 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1840 630 1840 670 {}
C {lab_wire.sym} 1840 650 0 0 {name=l73 lab=rb4_2}
C {sg13g2_pr/rhigh.sym} 1840 500 2 0 {name=Rb4_4 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1840 530 1840 570 {}
C {lab_wire.sym} 1840 550 0 0 {name=l74 lab=rb4_3}
C {sg13g2_pr/rhigh.sym} 1840 400 2 0 {name=Rb4_5 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1840 430 1840 470 {}
C {lab_wire.sym} 1840 450 0 0 {name=l75 lab=rb4_4}
C {sg13g2_pr/rhigh.sym} 1840 300 2 0 {name=Rb4_6 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1840 330 1840 370 {}
C {lab_wire.sym} 1840 350 0 0 {name=l76 lab=rb4_5}
C {sg13g2_pr/rhigh.sym} 1840 200 2 0 {name=Rb4_7 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1840 230 1840 270 {}
C {lab_wire.sym} 1840 250 0 0 {name=l77 lab=rb4_6}
C {sg13g2_pr/rhigh.sym} 1840 100 2 0 {name=Rb4_8 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 1840 130 1840 170 {}
C {lab_wire.sym} 1840 150 0 0 {name=l78 lab=rb4_7}
N 1840 70 1840 0 {}
N 1840 -830 1840 -920 {}
N 1840 -920 1680 -920 {}
N 1680 -920 1680 -130 {}
N 1840 830 1840 920 {}
N 1840 920 1680 920 {}
N 1680 920 1680 130 {}
N 1720 0 1840 0 {}
T {cell 4} 1720 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 -100 0 0 {name=M5a w=9u l=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 100 0 0 {name=M5b w=9u l=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2160 -70 2160 70 {}
C {lab_wire.sym} 2160 0 0 0 {name=l79 lab=mid5}
N 2120 -100 2120 100 {}
N 2160 -100 2240 -100 {}
N 2240 -100 2240 100 {}
N 2240 100 2160 100 {}
C {sg13g2_pr/rhigh.sym} 2000 -800 0 0 {name=Ra5_1 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
C {sg13g2_pr/rhigh.sym} 2000 -700 0 0 {name=Ra5_2 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2000 -730 2000 -770 {}
C {lab_wire.sym} 2000 -750 0 0 {name=l80 lab=ra5_1}
C {sg13g2_pr/rhigh.sym} 2000 -600 0 0 {name=Ra5_3 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2000 -630 2000 -670 {}
C {lab_wire.sym} 2000 -650 0 0 {name=l81 lab=ra5_2}
C {sg13g2_pr/rhigh.sym} 2000 -500 0 0 {name=Ra5_4 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2000 -530 2000 -570 {}
C {lab_wire.sym} 2000 -550 0 0 {name=l82 lab=ra5_3}
C {sg13g2_pr/rhigh.sym} 2000 -400 0 0 {name=Ra5_5 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2000 -430 2000 -470 {}
C {lab_wire.sym} 2000 -450 0 0 {name=l83 lab=ra5_4}
C {sg13g2_pr/rhigh.sym} 2000 -300 0 0 {name=Ra5_6 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2000 -330 2000 -370 {}
C {lab_wire.sym} 2000 -350 0 0 {name=l84 lab=ra5_5}
C {sg13g2_pr/rhigh.sym} 2000 -200 0 0 {name=Ra5_7 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2000 -230 2000 -270 {}
C {lab_wire.sym} 2000 -250 0 0 {name=l85 lab=ra5_6}
C {sg13g2_pr/rhigh.sym} 2000 -100 0 0 {name=Ra5_8 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2000 -130 2000 -170 {}
C {lab_wire.sym} 2000 -150 0 0 {name=l86 lab=ra5_7}
N 2000 -70 2000 0 {}
C {sg13g2_pr/rhigh.sym} 2000 800 2 0 {name=Rb5_1 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
C {sg13g2_pr/rhigh.sym} 2000 700 2 0 {name=Rb5_2 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2000 730 2000 770 {}
C {lab_wire.sym} 2000 750 0 0 {name=l87 lab=rb5_1}
C {sg13g2_pr/rhigh.sym} 2000 600 2 0 {name=Rb5_3 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2000 630 2000 670 {}
C {lab_wire.sym} 2000 650 0 0 {name=l88 lab=rb5_2}
C {sg13g2_pr/rhigh.sym} 2000 500 2 0 {name=Rb5_4 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2000 530 2000 570 {}
C {lab_wire.sym} 2000 550 0 0 {name=l89 lab=rb5_3}
C {sg13g2_pr/rhigh.sym} 2000 400 2 0 {name=Rb5_5 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2000 430 2000 470 {}
C {lab_wire.sym} 2000 450 0 0 {name=l90 lab=rb5_4}
C {sg13g2_pr/rhigh.sym} 2000 300 2 0 {name=Rb5_6 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2000 330 2000 370 {}
C {lab_wire.sym} 2000 350 0 0 {name=l91 lab=rb5_5}
C {sg13g2_pr/rhigh.sym} 2000 200 2 0 {name=Rb5_7 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2000 230 2000 270 {}
C {lab_wire.sym} 2000 250 0 0 {name=l92 lab=rb5_6}
C {sg13g2_pr/rhigh.sym} 2000 100 2 0 {name=Rb5_8 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2000 130 2000 170 {}
C {lab_wire.sym} 2000 150 0 0 {name=l93 lab=rb5_7}
N 2000 70 2000 0 {}
N 2000 -830 2000 -920 {}
N 2000 -920 2160 -920 {}
N 2160 -920 2160 -130 {}
N 2000 830 2000 920 {}
N 2000 920 2160 920 {}
N 2160 920 2160 130 {}
N 2120 0 2000 0 {}
T {cell 5} 2040 -1000 0 0 0.3 0.3 {}
N 1840 0 1920 0 {}
N 1920 0 2000 0 {}
N 1920 0 1920 40 {}
C {lab_pin.sym} 2240 0 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1600 0 0 0 {name=l95 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -100 0 1 {name=M6a w=9u l=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 100 0 1 {name=M6b w=9u l=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2480 -70 2480 70 {}
C {lab_wire.sym} 2480 0 0 0 {name=l96 lab=mid6}
N 2520 -100 2520 100 {}
N 2480 -100 2400 -100 {}
N 2400 -100 2400 100 {}
N 2400 100 2480 100 {}
C {sg13g2_pr/rhigh.sym} 2640 -800 0 0 {name=Ra6_1 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
C {sg13g2_pr/rhigh.sym} 2640 -700 0 0 {name=Ra6_2 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2640 -730 2640 -770 {}
C {lab_wire.sym} 2640 -750 0 0 {name=l97 lab=ra6_1}
C {sg13g2_pr/rhigh.sym} 2640 -600 0 0 {name=Ra6_3 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2640 -630 2640 -670 {}
C {lab_wire.sym} 2640 -650 0 0 {name=l98 lab=ra6_2}
C {sg13g2_pr/rhigh.sym} 2640 -500 0 0 {name=Ra6_4 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2640 -530 2640 -570 {}
C {lab_wire.sym} 2640 -550 0 0 {name=l99 lab=ra6_3}
C {sg13g2_pr/rhigh.sym} 2640 -400 0 0 {name=Ra6_5 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2640 -430 2640 -470 {}
C {lab_wire.sym} 2640 -450 0 0 {name=l100 lab=ra6_4}
C {sg13g2_pr/rhigh.sym} 2640 -300 0 0 {name=Ra6_6 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2640 -330 2640 -370 {}
C {lab_wire.sym} 2640 -350 0 0 {name=l101 lab=ra6_5}
C {sg13g2_pr/rhigh.sym} 2640 -200 0 0 {name=Ra6_7 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2640 -230 2640 -270 {}
C {lab_wire.sym} 2640 -250 0 0 {name=l102 lab=ra6_6}
C {sg13g2_pr/rhigh.sym} 2640 -100 0 0 {name=Ra6_8 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2640 -130 2640 -170 {}
C {lab_wire.sym} 2640 -150 0 0 {name=l103 lab=ra6_7}
N 2640 -70 2640 0 {}
C {sg13g2_pr/rhigh.sym} 2640 800 2 0 {name=Rb6_1 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
C {sg13g2_pr/rhigh.sym} 2640 700 2 0 {name=Rb6_2 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2640 730 2640 770 {}
C {lab_wire.sym} 2640 750 0 0 {name=l104 lab=rb6_1}
C {sg13g2_pr/rhigh.sym} 2640 600 2 0 {name=Rb6_3 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2640 630 2640 670 {}
C {lab_wire.sym} 2640 650 0 0 {name=l105 lab=rb6_2}
C {sg13g2_pr/rhigh.sym} 2640 500 2 0 {name=Rb6_4 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2640 530 2640 570 {}
C {lab_wire.sym} 2640 550 0 0 {name=l106 lab=rb6_3}
C {sg13g2_pr/rhigh.sym} 2640 400 2 0 {name=Rb6_5 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2640 430 2640 470 {}
C {lab_wire.sym} 2640 450 0 0 {name=l107 lab=rb6_4}
C {sg13g2_pr/rhigh.sym} 2640 300 2 0 {name=Rb6_6 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2640 330 2640 370 {}
C {lab_wire.sym} 2640 350 0 0 {name=l108 lab=rb6_5}
C {sg13g2_pr/rhigh.sym} 2640 200 2 0 {name=Rb6_7 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2640 230 2640 270 {}
C {lab_wire.sym} 2640 250 0 0 {name=l109 lab=rb6_6}
C {sg13g2_pr/rhigh.sym} 2640 100 2 0 {name=Rb6_8 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2640 130 2640 170 {}
C {lab_wire.sym} 2640 150 0 0 {name=l110 lab=rb6_7}
N 2640 70 2640 0 {}
N 2640 -830 2640 -920 {}
N 2640 -920 2480 -920 {}
N 2480 -920 2480 -130 {}
N 2640 830 2640 920 {}
N 2640 920 2480 920 {}
N 2480 920 2480 130 {}
N 2520 0 2640 0 {}
T {cell 6} 2520 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 -100 0 0 {name=M7a w=9u l=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 100 0 0 {name=M7b w=9u l=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2960 -70 2960 70 {}
C {lab_wire.sym} 2960 0 0 0 {name=l111 lab=mid7}
N 2920 -100 2920 100 {}
N 2960 -100 3040 -100 {}
N 3040 -100 3040 100 {}
N 3040 100 2960 100 {}
C {sg13g2_pr/rhigh.sym} 2800 -800 0 0 {name=Ra7_1 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
C {sg13g2_pr/rhigh.sym} 2800 -700 0 0 {name=Ra7_2 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2800 -730 2800 -770 {}
C {lab_wire.sym} 2800 -750 0 0 {name=l112 lab=ra7_1}
C {sg13g2_pr/rhigh.sym} 2800 -600 0 0 {name=Ra7_3 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2800 -630 2800 -670 {}
C {lab_wire.sym} 2800 -650 0 0 {name=l113 lab=ra7_2}
C {sg13g2_pr/rhigh.sym} 2800 -500 0 0 {name=Ra7_4 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2800 -530 2800 -570 {}
C {lab_wire.sym} 2800 -550 0 0 {name=l114 lab=ra7_3}
C {sg13g2_pr/rhigh.sym} 2800 -400 0 0 {name=Ra7_5 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2800 -430 2800 -470 {}
C {lab_wire.sym} 2800 -450 0 0 {name=l115 lab=ra7_4}
C {sg13g2_pr/rhigh.sym} 2800 -300 0 0 {name=Ra7_6 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2800 -330 2800 -370 {}
C {lab_wire.sym} 2800 -350 0 0 {name=l116 lab=ra7_5}
C {sg13g2_pr/rhigh.sym} 2800 -200 0 0 {name=Ra7_7 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2800 -230 2800 -270 {}
C {lab_wire.sym} 2800 -250 0 0 {name=l117 lab=ra7_6}
C {sg13g2_pr/rhigh.sym} 2800 -100 0 0 {name=Ra7_8 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2800 -130 2800 -170 {}
C {lab_wire.sym} 2800 -150 0 0 {name=l118 lab=ra7_7}
N 2800 -70 2800 0 {}
C {sg13g2_pr/rhigh.sym} 2800 800 2 0 {name=Rb7_1 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
C {sg13g2_pr/rhigh.sym} 2800 700 2 0 {name=Rb7_2 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2800 730 2800 770 {}
C {lab_wire.sym} 2800 750 0 0 {name=l119 lab=rb7_1}
C {sg13g2_pr/rhigh.sym} 2800 600 2 0 {name=Rb7_3 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2800 630 2800 670 {}
C {lab_wire.sym} 2800 650 0 0 {name=l120 lab=rb7_2}
C {sg13g2_pr/rhigh.sym} 2800 500 2 0 {name=Rb7_4 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2800 530 2800 570 {}
C {lab_wire.sym} 2800 550 0 0 {name=l121 lab=rb7_3}
C {sg13g2_pr/rhigh.sym} 2800 400 2 0 {name=Rb7_5 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2800 430 2800 470 {}
C {lab_wire.sym} 2800 450 0 0 {name=l122 lab=rb7_4}
C {sg13g2_pr/rhigh.sym} 2800 300 2 0 {name=Rb7_6 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2800 330 2800 370 {}
C {lab_wire.sym} 2800 350 0 0 {name=l123 lab=rb7_5}
C {sg13g2_pr/rhigh.sym} 2800 200 2 0 {name=Rb7_7 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2800 230 2800 270 {}
C {lab_wire.sym} 2800 250 0 0 {name=l124 lab=rb7_6}
C {sg13g2_pr/rhigh.sym} 2800 100 2 0 {name=Rb7_8 w=1u l=84.45u b=0 m=1 model=rhigh spiceprefix=X body=vss}
N 2800 130 2800 170 {}
C {lab_wire.sym} 2800 150 0 0 {name=l125 lab=rb7_7}
N 2800 70 2800 0 {}
N 2800 -830 2800 -920 {}
N 2800 -920 2960 -920 {}
N 2960 -920 2960 -130 {}
N 2800 830 2800 920 {}
N 2800 920 2960 920 {}
N 2960 920 2960 130 {}
N 2920 0 2800 0 {}
T {cell 7} 2840 -1000 0 0 0.3 0.3 {}
N 2640 0 2720 0 {}
N 2720 0 2800 0 {}
N 2720 0 2720 40 {}
C {lab_pin.sym} 3040 0 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 2400 0 0 0 {name=l127 lab=vss}
T {Two series halves of a 15 um
channel, 9 um wide so the
conductance suits 10 pF and
20 pF at 300 kHz; 135 um^2
in all for vt matching.} -400 -240 0 0 0.2 0.2 {}
T {Eighth of a 1 Mohm leg,
straight and 1 um wide for
matching.} 95 -880 0 0 0.2 0.2 {}
