v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1520 0 0 1 {name=p0 lab=vdd}
C {iopin.sym} -1520 1100 0 1 {name=p1 lab=vss}
C {iopin.sym} -320 300 0 1 {name=p2 lab=inp}
C {iopin.sym} 320 300 0 0 {name=p3 lab=inn}
C {iopin.sym} -1520 400 0 1 {name=p4 lab=outp}
C {iopin.sym} 1520 400 0 0 {name=p5 lab=outn}
C {iopin.sym} 2340 300 0 0 {name=p6 lab=vcm}
C {iopin.sym} -1520 250 0 1 {name=p7 lab=ib}
N -1520 0 -980 0 {}
N -980 0 -540 0 {}
N -540 0 0 0 {}
N 0 0 540 0 {}
N 540 0 2120 0 {}
N 2120 0 2400 0 {}
N -1520 1100 -540 1100 {}
N -540 1100 -200 1100 {}
N -200 1100 200 1100 {}
N 200 1100 540 1100 {}
N 540 1100 2020 1100 {}
N 2020 1100 2220 1100 {}
N 2220 1100 2400 1100 {}
N -980 70 -980 60 {}
N -980 60 -980 0 {}
N -980 100 -950 100 {}
N -950 100 -950 60 {}
N -950 60 -980 60 {}
N -1020 100 -1020 160 {}
N -1020 160 -980 160 {}
N -980 130 -980 160 {}
N -980 160 -980 250 {}
N -980 250 -1520 250 {}
N -540 70 -540 60 {}
N -540 60 -540 0 {}
N -540 100 -570 100 {}
N -570 100 -570 60 {}
N -570 60 -540 60 {}
N -500 100 -460 100 {}
N -540 130 -540 400 {}
N -540 400 -540 640 {}
N -540 640 -540 670 {}
N -540 730 -540 740 {}
N -540 740 -540 1100 {}
N -540 700 -570 700 {}
N -570 700 -570 740 {}
N -570 740 -540 740 {}
N -200 270 -200 260 {}
N -200 260 -200 200 {}
N -200 300 -170 300 {}
N -170 300 -170 260 {}
N -170 260 -200 260 {}
N -240 300 -320 300 {}
N -200 330 -200 450 {}
N -200 450 -200 500 {}
N -200 500 -200 660 {}
N -200 660 -200 670 {}
N -200 730 -200 740 {}
N -200 740 -200 1100 {}
N -200 700 -230 700 {}
N -230 700 -230 740 {}
N -230 740 -200 740 {}
N -200 660 -460 660 {}
N -460 660 -460 700 {}
N -460 700 -500 700 {}
N -200 450 -370 450 {}
N -370 450 -370 460 {}
N -370 520 -370 530 {}
N -370 530 -370 550 {}
N -370 610 -370 640 {}
N -370 640 -540 640 {}
N -540 400 -700 400 {}
N -700 400 -1380 400 {}
N -1380 400 -1520 400 {}
N -700 400 -700 480 {}
N -700 540 -700 560 {}
N -700 560 -700 580 {}
N -700 640 -700 660 {}
N -700 660 -700 680 {}
N -700 740 -700 760 {}
N -700 760 -700 780 {}
N -700 840 -700 810 {}
N -700 810 -790 810 {}
N -790 810 -880 810 {}
N -880 810 -880 840 {}
N -880 780 -880 760 {}
N -880 760 -880 740 {}
N -880 680 -880 660 {}
N -880 660 -880 640 {}
N -880 580 -880 560 {}
N -880 560 -880 540 {}
N -880 480 -880 520 {}
N -880 520 -970 520 {}
N -970 520 -1060 520 {}
N -1060 520 -1060 480 {}
N -1060 540 -1060 560 {}
N -1060 560 -1060 580 {}
N -1060 640 -1060 660 {}
N -1060 660 -1060 680 {}
N -1060 740 -1060 760 {}
N -1060 760 -1060 780 {}
N -1060 840 -1060 810 {}
N -1060 810 -1150 810 {}
N -1150 810 -1240 810 {}
N -1240 810 -1240 840 {}
N -1240 780 -1240 760 {}
N -1240 760 -1240 740 {}
N -1240 680 -1240 660 {}
N -1240 660 -1240 640 {}
N -1240 580 -1240 560 {}
N -1240 560 -1240 540 {}
N -1240 480 -1240 450 {}
N -1240 450 -1300 450 {}
N -1380 570 -1380 400 {}
N -1380 630 -1380 680 {}
N -1380 680 -1300 680 {}
N -1300 680 -1300 450 {}
N 540 70 540 60 {}
N 540 60 540 0 {}
N 540 100 570 100 {}
N 570 100 570 60 {}
N 570 60 540 60 {}
N 500 100 460 100 {}
N 540 130 540 400 {}
N 540 400 540 640 {}
N 540 640 540 670 {}
N 540 730 540 740 {}
N 540 740 540 1100 {}
N 540 700 570 700 {}
N 570 700 570 740 {}
N 570 740 540 740 {}
N 200 270 200 260 {}
N 200 260 200 200 {}
N 200 300 170 300 {}
N 170 300 170 260 {}
N 170 260 200 260 {}
N 240 300 320 300 {}
N 200 330 200 450 {}
N 200 450 200 500 {}
N 200 500 200 660 {}
N 200 660 200 670 {}
N 200 730 200 740 {}
N 200 740 200 1100 {}
N 200 700 230 700 {}
N 230 700 230 740 {}
N 230 740 200 740 {}
N 200 660 460 660 {}
N 460 660 460 700 {}
N 460 700 500 700 {}
N 200 450 370 450 {}
N 370 450 370 460 {}
N 370 520 370 530 {}
N 370 530 370 550 {}
N 370 610 370 640 {}
N 370 640 540 640 {}
N 540 400 700 400 {}
N 700 400 1380 400 {}
N 1380 400 1520 400 {}
N 700 400 700 480 {}
N 700 540 700 560 {}
N 700 560 700 580 {}
N 700 640 700 660 {}
N 700 660 700 680 {}
N 700 740 700 760 {}
N 700 760 700 780 {}
N 700 840 700 810 {}
N 700 810 790 810 {}
N 790 810 880 810 {}
N 880 810 880 840 {}
N 880 780 880 760 {}
N 880 760 880 740 {}
N 880 680 880 660 {}
N 880 660 880 640 {}
N 880 580 880 560 {}
N 880 560 880 540 {}
N 880 480 880 520 {}
N 880 520 970 520 {}
N 970 520 1060 520 {}
N 1060 520 1060 480 {}
N 1060 540 1060 560 {}
N 1060 560 1060 580 {}
N 1060 640 1060 660 {}
N 1060 660 1060 680 {}
N 1060 740 1060 760 {}
N 1060 760 1060 780 {}
N 1060 840 1060 810 {}
N 1060 810 1150 810 {}
N 1150 810 1240 810 {}
N 1240 810 1240 840 {}
N 1240 780 1240 760 {}
N 1240 760 1240 740 {}
N 1240 680 1240 660 {}
N 1240 660 1240 640 {}
N 1240 580 1240 560 {}
N 1240 560 1240 540 {}
N 1240 480 1240 450 {}
N 1240 450 1300 450 {}
N 1380 570 1380 400 {}
N 1380 630 1380 680 {}
N 1380 680 1300 680 {}
N 1300 680 1300 450 {}
N 0 70 0 60 {}
N 0 60 0 0 {}
N 0 100 30 100 {}
N 30 100 30 60 {}
N 30 60 0 60 {}
N -40 100 -80 100 {}
N 0 130 0 170 {}
N 0 170 0 200 {}
N -200 200 0 200 {}
N 0 200 200 200 {}
N -160 700 0 700 {}
N 0 700 160 700 {}
N 0 700 0 780 {}
N 2120 70 2120 60 {}
N 2120 60 2120 0 {}
N 2120 100 2150 100 {}
N 2150 100 2150 60 {}
N 2150 60 2120 60 {}
N 2080 100 2060 100 {}
N 2120 130 2120 170 {}
N 2120 170 2120 200 {}
N 2020 200 2120 200 {}
N 2120 200 2220 200 {}
N 2020 270 2020 260 {}
N 2020 260 2020 200 {}
N 2220 270 2220 260 {}
N 2220 260 2220 200 {}
N 2020 300 2050 300 {}
N 2050 300 2050 260 {}
N 2050 260 2020 260 {}
N 2220 300 2190 300 {}
N 2190 300 2190 260 {}
N 2190 260 2220 260 {}
N 1980 300 1940 300 {}
N 2260 300 2340 300 {}
N 2020 330 2020 460 {}
N 2020 460 2020 540 {}
N 2020 540 2020 590 {}
N 2220 330 2220 420 {}
N 2220 420 2220 540 {}
N 2220 540 2220 590 {}
N 2060 620 2060 540 {}
N 2060 540 2020 540 {}
N 2180 620 2180 540 {}
N 2180 540 2220 540 {}
N 2020 650 2020 660 {}
N 2020 660 2020 1100 {}
N 2220 650 2220 660 {}
N 2220 660 2220 1100 {}
N 2020 620 1990 620 {}
N 1990 620 1990 660 {}
N 1990 660 2020 660 {}
N 2220 620 2250 620 {}
N 2250 620 2250 660 {}
N 2250 660 2220 660 {}
N 2020 460 1900 460 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 100 0 0 {name=MB l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -520 100 0 1 {name=M3P l=2u w=80u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -520 700 0 1 {name=M2P l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -220 300 0 0 {name=M1P l=1.6u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -180 700 0 1 {name=ML1 l=8u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -460 100 0 1 {name=l5 sig_type=std_logic lab=ib}
C {sg13g2_pr/rppd.sym} -370 490 0 0 {name=RZP w=1u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -370 580 0 0 {name=CCP model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_wire.sym} -370 530 0 0 {name=l8 sig_type=std_logic lab=zp}
C {sg13g2_pr/rhigh.sym} -700 510 0 0 {name=RS1P w=2u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -700 610 0 0 {name=RS2P w=2u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} -700 560 0 0 {name=l11 sig_type=std_logic lab=sp1}
C {sg13g2_pr/rhigh.sym} -700 710 0 0 {name=RS3P w=2u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} -700 660 0 0 {name=l13 sig_type=std_logic lab=sp2}
C {sg13g2_pr/rhigh.sym} -700 810 0 0 {name=RS4P w=2u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} -700 760 0 0 {name=l15 sig_type=std_logic lab=sp3}
C {sg13g2_pr/rhigh.sym} -880 810 2 0 {name=RS5P w=2u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} -790 810 0 0 {name=l17 sig_type=std_logic lab=sp4}
C {sg13g2_pr/rhigh.sym} -880 710 2 0 {name=RS6P w=2u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} -880 760 0 0 {name=l19 sig_type=std_logic lab=sp5}
C {sg13g2_pr/rhigh.sym} -880 610 2 0 {name=RS7P w=2u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} -880 660 0 0 {name=l21 sig_type=std_logic lab=sp6}
C {sg13g2_pr/rhigh.sym} -880 510 2 0 {name=RS8P w=2u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} -880 560 0 0 {name=l23 sig_type=std_logic lab=sp7}
C {sg13g2_pr/rhigh.sym} -1060 510 0 0 {name=RS9P w=2u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} -970 520 0 0 {name=l25 sig_type=std_logic lab=sp8}
C {sg13g2_pr/rhigh.sym} -1060 610 0 0 {name=RS10P w=2u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} -1060 560 0 0 {name=l27 sig_type=std_logic lab=sp9}
C {sg13g2_pr/rhigh.sym} -1060 710 0 0 {name=RS11P w=2u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} -1060 660 0 0 {name=l29 sig_type=std_logic lab=sp10}
C {sg13g2_pr/rhigh.sym} -1060 810 0 0 {name=RS12P w=2u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} -1060 760 0 0 {name=l31 sig_type=std_logic lab=sp11}
C {sg13g2_pr/rhigh.sym} -1240 810 2 0 {name=RS13P w=2u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} -1150 810 0 0 {name=l33 sig_type=std_logic lab=sp12}
C {sg13g2_pr/rhigh.sym} -1240 710 2 0 {name=RS14P w=2u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} -1240 760 0 0 {name=l35 sig_type=std_logic lab=sp13}
C {sg13g2_pr/rhigh.sym} -1240 610 2 0 {name=RS15P w=2u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} -1240 660 0 0 {name=l37 sig_type=std_logic lab=sp14}
C {sg13g2_pr/rhigh.sym} -1240 510 2 0 {name=RS16P w=2u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} -1240 560 0 0 {name=l39 sig_type=std_logic lab=sp15}
C {lab_pin.sym} -1300 450 0 0 {name=l40 sig_type=std_logic lab=cm}
C {sg13g2_pr/cap_cmim.sym} -1380 600 0 0 {name=CSP model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 100 0 0 {name=M3N l=2u w=80u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 700 0 0 {name=M2N l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 300 0 1 {name=M1N l=1.6u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 700 0 0 {name=ML2 l=8u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 100 0 0 {name=l46 sig_type=std_logic lab=ib}
C {sg13g2_pr/rppd.sym} 370 490 0 0 {name=RZN w=1u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 370 580 0 0 {name=CCN model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_wire.sym} 370 530 0 0 {name=l49 sig_type=std_logic lab=zn}
C {sg13g2_pr/rhigh.sym} 700 510 0 0 {name=RS1N w=2u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 700 610 0 0 {name=RS2N w=2u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 700 560 0 0 {name=l52 sig_type=std_logic lab=sn1}
C {sg13g2_pr/rhigh.sym} 700 710 0 0 {name=RS3N w=2u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 700 660 0 0 {name=l54 sig_type=std_logic lab=sn2}
C {sg13g2_pr/rhigh.sym} 700 810 0 0 {name=RS4N w=2u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 700 760 0 0 {name=l56 sig_type=std_logic lab=sn3}
C {sg13g2_pr/rhigh.sym} 880 810 2 0 {name=RS5N w=2u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 790 810 0 0 {name=l58 sig_type=std_logic lab=sn4}
C {sg13g2_pr/rhigh.sym} 880 710 2 0 {name=RS6N w=2u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 880 760 0 0 {name=l60 sig_type=std_logic lab=sn5}
C {sg13g2_pr/rhigh.sym} 880 610 2 0 {name=RS7N w=2u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 880 660 0 0 {name=l62 sig_type=std_logic lab=sn6}
C {sg13g2_pr/rhigh.sym} 880 510 2 0 {name=RS8N w=2u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 880 560 0 0 {name=l64 sig_type=std_logic lab=sn7}
C {sg13g2_pr/rhigh.sym} 1060 510 0 0 {name=RS9N w=2u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 970 520 0 0 {name=l66 sig_type=std_logic lab=sn8}
C {sg13g2_pr/rhigh.sym} 1060 610 0 0 {name=RS10N w=2u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1060 560 0 0 {name=l68 sig_type=std_logic lab=sn9}
C {sg13g2_pr/rhigh.sym} 1060 710 0 0 {name=RS11N w=2u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1060 660 0 0 {name=l70 sig_type=std_logic lab=sn10}
C {sg13g2_pr/rhigh.sym} 1060 810 0 0 {name=RS12N w=2u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1060 760 0 0 {name=l72 sig_type=std_logic lab=sn11}
C {sg13g2_pr/rhigh.sym} 1240 810 2 0 {name=RS13N w=2u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1150 810 0 0 {name=l74 sig_type=std_logic lab=sn12}
C {sg13g2_pr/rhigh.sym} 1240 710 2 0 {name=RS14N w=2u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1240 760 0 0 {name=l76 sig_type=std_logic lab=sn13}
C {sg13g2_pr/rhigh.sym} 1240 610 2 0 {name=RS15N w=2u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1240 660 0 0 {name=l78 sig_type=std_logic lab=sn14}
C {sg13g2_pr/rhigh.sym} 1240 510 2 0 {name=RS16N w=2u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1240 560 0 0 {name=l80 sig_type=std_logic lab=sn15}
C {lab_pin.sym} 1300 450 0 1 {name=l81 sig_type=std_logic lab=cm}
C {sg13g2_pr/cap_cmim.sym} 1380 600 0 0 {name=CSN model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 100 0 0 {name=MT l=2u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 100 0 0 {name=l84 sig_type=std_logic lab=ib}
C {lab_pin.sym} 0 780 0 1 {name=l85 sig_type=std_logic lab=cmfb}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 100 0 0 {name=MCT l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=MC1 l=2u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 300 0 1 {name=MC2 l=2u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 620 0 1 {name=MD1 l=8u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 620 0 0 {name=MD2 l=8u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 100 0 0 {name=l91 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1940 300 0 0 {name=l92 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1900 460 0 0 {name=l93 sig_type=std_logic lab=cmfb}
C {lab_wire.sym} 0 170 0 0 {name=l94 sig_type=std_logic lab=tail}
C {lab_wire.sym} -200 500 0 0 {name=l95 sig_type=std_logic lab=d1n}
C {lab_wire.sym} 200 500 0 0 {name=l96 sig_type=std_logic lab=d1p}
C {lab_wire.sym} 2120 170 0 0 {name=l97 sig_type=std_logic lab=ctail}
C {lab_wire.sym} 2220 420 0 0 {name=l98 sig_type=std_logic lab=cref}
T {bias} -1300 -200 0 0 0.5 0.5 {}
T {input pair, loads and second stage} -560 -200 0 0 0.5 0.5 {}
T {common-mode feedback} 1850 -200 0 0 0.5 0.5 {}
T {10 uA reference diode,
l=2u keeps 0.29 V of
vdsat for mirror accuracy} -1500 300 0 0 0.22 0.22 {}
T {ten reference units for
100 uA, enough to source
30 uA into 16.7 kohm} -660 70 0 1 0.22 0.22 {}
T {100 uA, gm near 1.1 mS sets
the second pole above twice
the unity-gain frequency} -720 880 0 0 0.22 0.22 {}
T {256 um2 for 0.55 mV offset sigma,
w/l=100 for gm/id near 12, body on
the tail lowers vt, so the tail stays
saturated at 3.0 V and 1.2 V input} -470 160 0 0 0.22 0.22 {}
T {25 uA, l=8u for first-stage gain,
w/l=1.25 keeps its offset share
under the pair's} -420 880 0 0 0.22 0.22 {}
T {2.1 kohm, twice
1/gm of M2P, keeps
the miller zero in
the left half plane} -390 460 0 1 0.22 0.22 {}
T {1.9 pF with the
input pair sets about
20 MHz unity-gain
frequency} -390 560 0 0 0.22 0.22 {}
T {one of sixteen 2 um wide segments,
0.93 Mohm from outp to cm, wide
and many, so their mismatch leaves
under 0.2% of the output swing
on the common mode} -1500 940 0 0 0.22 0.22 {}
T {0.2 pF bypass puts
the sense zero on
the pole of the rhigh
and the cmfb gate} -1510 720 0 0 0.22 0.22 {}
T {matched to M3P} 660 70 0 0 0.22 0.22 {}
T {matched to M2P} 660 670 0 0 0.22 0.22 {}
T {matched to M1P} 250 330 0 0 0.22 0.22 {}
T {matched to ML1} 60 780 0 0 0.22 0.22 {}
T {matched to RZP} 330 480 0 1 0.22 0.22 {}
T {matched to CCP} 330 600 0 0 0.22 0.22 {}
T {matched to the outp string} 700 940 0 0 0.22 0.22 {}
T {matched to CSP} 1400 720 0 0 0.22 0.22 {}
T {tail, five reference
units for 50 uA} 60 60 0 0 0.22 0.22 {}
T {four reference units,
40 uA for the cmfb pair} 2240 70 0 0 0.22 0.22 {}
T {gm near 0.3 mS, so a 1% error in
the load currents moves the output
common mode by under 2 mV} 1640 230 0 0 0.22 0.22 {}
T {matched to MC1,
vcm on its gate only} 2300 360 0 0 0.22 0.22 {}
T {20 uA diode, four of the
five load fingers, so the
loads carry 25 uA} 1680 700 0 0 0.22 0.22 {}
T {matched to MD1, balances
the cmfb pair's drains} 2280 700 0 0 0.22 0.22 {}
