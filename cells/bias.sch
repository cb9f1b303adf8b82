v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 1 {name=p0 lab=vdd}
C {iopin.sym} -200 1500 0 1 {name=p1 lab=vss}
C {iopin.sym} -200 200 0 1 {name=p2 lab=iref}
C {iopin.sym} 3320 360 0 1 {name=p3 lab=vcm}
C {iopin.sym} 840 160 0 0 {name=p4 lab=ib1}
C {iopin.sym} 1240 240 0 0 {name=p5 lab=ib2}
C {iopin.sym} 3280 200 0 0 {name=p6 lab=iu}
C {iopin.sym} 7280 480 0 0 {name=p7 lab=iped}
C {iopin.sym} 1720 780 0 0 {name=p8 lab=itone}
C {iopin.sym} 1960 780 0 0 {name=p9 lab=icmp}
N -200 0 1420 0 {}
N 1420 0 2320 0 {}
N 2320 0 3720 0 {}
N 3720 0 4220 0 {}
N 4220 0 5020 0 {}
N 5020 0 5500 0 {}
N 5500 0 5620 0 {}
N 5620 0 5900 0 {}
N 5900 0 6320 0 {}
N 6320 0 6820 0 {}
N 6820 0 7600 0 {}
N -200 1500 220 1500 {}
N 220 1500 620 1500 {}
N 620 1500 1020 1500 {}
N 1020 1500 1420 1500 {}
N 1420 1500 2220 1500 {}
N 2220 1500 2500 1500 {}
N 2500 1500 2640 1500 {}
N 2640 1500 2820 1500 {}
N 2820 1500 3620 1500 {}
N 3620 1500 3900 1500 {}
N 3900 1500 4040 1500 {}
N 4040 1500 4220 1500 {}
N 4220 1500 5720 1500 {}
N 5720 1500 6820 1500 {}
N 6820 1500 7120 1500 {}
N 7120 1500 7600 1500 {}
N 180 600 180 540 {}
N 180 540 220 540 {}
N 220 540 580 540 {}
N 580 540 980 540 {}
N 980 540 1380 540 {}
N 580 600 580 540 {}
N 980 600 980 540 {}
N 1380 600 1380 540 {}
N 220 570 220 540 {}
N 220 540 220 200 {}
N 220 200 -200 200 {}
N 620 570 620 160 {}
N 620 160 840 160 {}
N 1020 570 1020 240 {}
N 1020 240 1240 240 {}
N 220 600 280 600 {}
N 620 600 680 600 {}
N 1020 600 1080 600 {}
N 1420 600 1480 600 {}
N 220 630 220 640 {}
N 220 640 220 670 {}
N 220 730 220 740 {}
N 220 740 220 770 {}
N 220 830 220 1500 {}
N 220 640 320 640 {}
N 620 630 620 640 {}
N 620 640 620 670 {}
N 620 730 620 740 {}
N 620 740 620 770 {}
N 620 830 620 1500 {}
N 1020 630 1020 640 {}
N 1020 640 1020 670 {}
N 1020 730 1020 740 {}
N 1020 740 1020 770 {}
N 1020 830 1020 1500 {}
N 1420 630 1420 640 {}
N 1420 640 1420 670 {}
N 1420 730 1420 740 {}
N 1420 740 1420 770 {}
N 1420 830 1420 840 {}
N 1420 840 1420 870 {}
N 1420 930 1420 940 {}
N 1420 940 1420 970 {}
N 1420 1030 1420 1500 {}
N 1420 70 1420 0 {}
N 1420 130 1420 160 {}
N 1420 160 1420 300 {}
N 1420 300 1420 570 {}
N 1380 100 1380 160 {}
N 1380 160 1420 160 {}
N 1420 100 1480 100 {}
N 1420 300 1540 300 {}
N 2280 100 2240 100 {}
N 2320 70 2320 0 {}
N 2320 100 2380 100 {}
N 2320 130 2320 170 {}
N 2320 170 2320 220 {}
N 2220 220 2320 220 {}
N 2320 220 2500 220 {}
N 2220 270 2220 220 {}
N 2500 270 2500 220 {}
N 2220 300 2280 300 {}
N 2500 300 2440 300 {}
N 2180 300 2120 300 {}
N 2220 330 2220 400 {}
N 2220 400 2220 480 {}
N 2220 480 2220 530 {}
N 2500 330 2500 440 {}
N 2500 440 2500 530 {}
N 2260 560 2460 560 {}
N 2260 560 2260 480 {}
N 2260 480 2220 480 {}
N 2220 560 2160 560 {}
N 2500 560 2560 560 {}
N 2220 590 2220 1500 {}
N 2500 590 2500 1500 {}
N 2500 440 2560 440 {}
N 2560 440 2640 440 {}
N 2640 440 2640 650 {}
N 2640 440 2780 440 {}
N 2640 710 2640 1500 {}
N 2820 410 2820 200 {}
N 2820 200 3280 200 {}
N 2820 440 2880 440 {}
N 2820 470 2820 480 {}
N 2820 480 2820 490 {}
N 2820 490 2820 510 {}
N 2820 570 2820 580 {}
N 2820 580 2820 610 {}
N 2820 670 2820 680 {}
N 2820 680 2820 710 {}
N 2820 770 2820 780 {}
N 2820 780 2820 810 {}
N 2820 870 2820 880 {}
N 2820 880 2820 910 {}
N 2820 970 2820 980 {}
N 2820 980 2820 1010 {}
N 2820 1070 2820 1500 {}
N 2540 300 2680 300 {}
N 2680 300 2680 490 {}
N 2680 490 2820 490 {}
N 3680 100 3640 100 {}
N 3720 70 3720 0 {}
N 3720 100 3780 100 {}
N 3720 130 3720 160 {}
N 3720 160 3720 200 {}
N 3620 200 3720 200 {}
N 3720 200 3900 200 {}
N 3620 270 3620 260 {}
N 3620 260 3620 200 {}
N 3900 270 3900 260 {}
N 3900 260 3900 200 {}
N 3620 300 3650 300 {}
N 3650 300 3650 260 {}
N 3650 260 3620 260 {}
N 3900 300 3870 300 {}
N 3870 300 3870 260 {}
N 3870 260 3900 260 {}
N 3580 300 3520 300 {}
N 3520 300 3520 360 {}
N 3520 360 3320 360 {}
N 3620 330 3620 400 {}
N 3620 400 3620 480 {}
N 3620 480 3620 530 {}
N 3900 330 3900 440 {}
N 3900 440 3900 530 {}
N 3660 560 3860 560 {}
N 3660 560 3660 480 {}
N 3660 480 3620 480 {}
N 3620 560 3560 560 {}
N 3900 560 3960 560 {}
N 3620 590 3620 1500 {}
N 3900 590 3900 1500 {}
N 3900 440 3960 440 {}
N 3960 440 4040 440 {}
N 4040 440 4040 650 {}
N 4040 440 4180 440 {}
N 4040 710 4040 1500 {}
N 4220 470 4220 1500 {}
N 4220 440 4250 440 {}
N 4250 440 4250 400 {}
N 4250 400 4220 400 {}
N 4220 70 4220 0 {}
N 4220 100 4280 100 {}
N 4180 100 4140 100 {}
N 4220 130 4220 180 {}
N 4220 180 4220 260 {}
N 4220 260 4220 400 {}
N 4220 400 4220 410 {}
N 3940 300 3980 300 {}
N 3980 300 3980 260 {}
N 3980 260 4220 260 {}
N 5020 70 5020 0 {}
N 5020 100 5080 100 {}
N 4980 100 4940 100 {}
N 5020 130 5020 180 {}
N 5020 180 5020 240 {}
N 5020 240 5020 250 {}
N 5020 250 5020 290 {}
N 4980 320 4980 240 {}
N 4980 240 5020 240 {}
N 4980 320 4980 460 {}
N 5020 350 5020 390 {}
N 5020 390 5020 430 {}
N 5020 320 5080 320 {}
N 5020 460 5080 460 {}
N 5020 490 5020 620 {}
N 5020 620 4720 620 {}
N 4720 620 4720 260 {}
N 4720 260 4220 260 {}
N 5620 70 5620 0 {}
N 5900 70 5900 0 {}
N 5500 90 5500 0 {}
N 5620 100 5560 100 {}
N 5900 100 5960 100 {}
N 5660 100 5860 100 {}
N 5860 100 5860 180 {}
N 5860 180 5900 180 {}
N 5620 130 5620 200 {}
N 5620 200 5620 290 {}
N 5900 130 5900 180 {}
N 5900 180 5900 240 {}
N 5900 240 5900 290 {}
N 5500 150 5500 200 {}
N 5620 200 5500 200 {}
N 5500 200 5440 200 {}
N 5620 350 5620 420 {}
N 5620 420 5720 420 {}
N 5720 420 5900 420 {}
N 5900 420 5900 350 {}
N 5720 490 5720 460 {}
N 5720 460 5720 420 {}
N 5620 320 5680 320 {}
N 5900 320 5840 320 {}
N 5720 520 5780 520 {}
N 5680 520 5600 520 {}
N 5720 550 5720 560 {}
N 5720 560 5720 590 {}
N 5720 650 5720 660 {}
N 5720 660 5720 690 {}
N 5720 750 5720 760 {}
N 5720 760 5720 790 {}
N 5720 850 5720 860 {}
N 5720 860 5720 890 {}
N 5720 950 5720 960 {}
N 5720 960 5720 990 {}
N 5720 1050 5720 1060 {}
N 5720 1060 5720 1090 {}
N 5720 1150 5720 1160 {}
N 5720 1160 5720 1190 {}
N 5720 1250 5720 1260 {}
N 5720 1260 5720 1290 {}
N 5720 1350 5720 1500 {}
N 5020 250 5540 250 {}
N 5540 250 5540 320 {}
N 5540 320 5580 320 {}
N 6320 0 6320 40 {}
N 6320 100 6320 110 {}
N 6320 110 6320 140 {}
N 6320 200 6320 260 {}
N 6320 260 6320 270 {}
N 6280 300 6260 300 {}
N 6320 330 6320 340 {}
N 6320 340 6320 370 {}
N 6320 430 6320 440 {}
N 6320 440 6320 470 {}
N 6320 530 6320 540 {}
N 6320 540 6320 570 {}
N 6320 630 6320 640 {}
N 6320 640 6320 670 {}
N 6320 730 6320 770 {}
N 6320 340 6180 340 {}
N 6180 340 6180 320 {}
N 6180 320 5940 320 {}
N 6320 300 6350 300 {}
N 6350 300 6350 260 {}
N 6350 260 6320 260 {}
N 6820 0 6820 40 {}
N 6820 100 6820 110 {}
N 6820 110 6820 140 {}
N 6820 200 6820 260 {}
N 6820 260 6820 270 {}
N 6780 300 6760 300 {}
N 6820 300 6850 300 {}
N 6850 300 6850 260 {}
N 6850 260 6820 260 {}
N 6820 330 6820 450 {}
N 6820 450 6820 540 {}
N 6820 540 6820 590 {}
N 6780 620 6780 540 {}
N 6780 540 6820 540 {}
N 6820 540 7000 540 {}
N 7000 540 7000 620 {}
N 7000 620 7080 620 {}
N 6820 620 6880 620 {}
N 7120 590 7120 480 {}
N 7120 480 7280 480 {}
N 7120 620 7180 620 {}
N 6820 650 6820 660 {}
N 6820 660 6820 690 {}
N 6820 750 6820 760 {}
N 6820 760 6820 790 {}
N 6820 850 6820 1500 {}
N 7120 650 7120 660 {}
N 7120 660 7120 690 {}
N 7120 750 7120 760 {}
N 7120 760 7120 790 {}
N 7120 850 7120 1500 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=Mref l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=Mib1 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=Mib2 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=Mbn l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 100 0 0 {name=Mpb l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 600 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 600 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 600 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 600 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 220 700 0 0 {name=Rp1 w=1u l=78.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 220 800 0 0 {name=Rp2 w=1u l=78.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 220 740 0 0 {name=l11 sig_type=std_logic lab=ref_m}
C {lab_pin.sym} 320 640 0 1 {name=l12 sig_type=std_logic lab=ref_s}
C {lab_wire.sym} 620 640 0 0 {name=l13 sig_type=std_logic lab=ib1_s}
C {sg13g2_pr/rppd.sym} 620 700 0 0 {name=Rib1a w=1u l=78.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 620 800 0 0 {name=Rib1b w=1u l=78.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 620 740 0 0 {name=l16 sig_type=std_logic lab=ib1_m}
C {lab_wire.sym} 1020 640 0 0 {name=l17 sig_type=std_logic lab=ib2_s}
C {sg13g2_pr/rppd.sym} 1020 700 0 0 {name=Rib2a w=1u l=78.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1020 800 0 0 {name=Rib2b w=1u l=78.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1020 740 0 0 {name=l20 sig_type=std_logic lab=ib2_m}
C {lab_wire.sym} 1420 640 0 0 {name=l21 sig_type=std_logic lab=bn_s}
C {sg13g2_pr/rhigh.sym} 1420 700 0 0 {name=Rbn1 w=1u l=84.45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1420 800 0 0 {name=Rbn2 w=1u l=84.45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1420 740 0 0 {name=l24 sig_type=std_logic lab=bn1}
C {sg13g2_pr/rhigh.sym} 1420 900 0 0 {name=Rbn3 w=1u l=84.45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1420 840 0 0 {name=l26 sig_type=std_logic lab=bn2}
C {sg13g2_pr/rhigh.sym} 1420 1000 0 0 {name=Rbn4 w=1u l=84.45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1420 940 0 0 {name=l28 sig_type=std_logic lab=bn3}
C {lab_pin.sym} 1480 100 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 300 0 1 {name=l30 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 100 0 0 {name=Mut l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 300 0 0 {name=Mua1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 300 0 1 {name=Mua2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 560 0 1 {name=Mun1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 560 0 0 {name=Mun2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2640 680 0 0 {name=Cu model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 440 0 0 {name=Mu l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 100 0 0 {name=l38 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2380 100 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 300 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2440 300 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 300 0 0 {name=l42 sig_type=std_logic lab=ref_s}
C {lab_pin.sym} 2160 560 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2560 560 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 440 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2820 480 0 0 {name=l46 sig_type=std_logic lab=u_fb}
C {sg13g2_pr/rhigh.sym} 2820 540 0 0 {name=Rru1 w=1u l=84.45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2820 640 0 0 {name=Rru2 w=1u l=84.45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 2820 580 0 0 {name=l49 sig_type=std_logic lab=ru1}
C {sg13g2_pr/rhigh.sym} 2820 740 0 0 {name=Rru3 w=1u l=84.45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 2820 680 0 0 {name=l51 sig_type=std_logic lab=ru2}
C {sg13g2_pr/rhigh.sym} 2820 840 0 0 {name=Rru4 w=1u l=84.45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 2820 780 0 0 {name=l53 sig_type=std_logic lab=ru3}
C {sg13g2_pr/rhigh.sym} 2820 940 0 0 {name=Rru5 w=1u l=84.45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 2820 880 0 0 {name=l55 sig_type=std_logic lab=ru4}
C {sg13g2_pr/rhigh.sym} 2820 1040 0 0 {name=Rru6 w=1u l=84.45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 2820 980 0 0 {name=l57 sig_type=std_logic lab=ru5}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 100 0 0 {name=Mst l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 300 0 0 {name=Msa1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3920 300 0 1 {name=Msa2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 560 0 1 {name=Msn1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3880 560 0 0 {name=Msn2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4040 680 0 0 {name=Cs model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 440 0 0 {name=Mf l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 100 0 0 {name=Mcp l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 100 0 0 {name=l66 sig_type=std_logic lab=pb}
C {lab_pin.sym} 3780 100 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3560 560 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3960 560 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4280 100 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4140 100 0 0 {name=l71 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 100 0 0 {name=Mir l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 320 0 0 {name=Mr1 l=7.5u w=9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 460 0 0 {name=Mr2 l=7.5u w=9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5080 100 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4940 100 0 0 {name=l76 sig_type=std_logic lab=pb}
C {lab_pin.sym} 5080 320 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5080 460 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5640 100 0 1 {name=Mpl2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5880 100 0 0 {name=Mpl1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 320 0 0 {name=Mpa2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5920 320 0 1 {name=Mpa1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5700 520 0 0 {name=Mpt l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5500 120 0 0 {name=Cp model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 5560 100 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5960 100 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5440 200 0 0 {name=l87 sig_type=std_logic lab=p_gate}
C {lab_pin.sym} 5680 320 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5840 320 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5780 520 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5600 520 0 0 {name=l91 sig_type=std_logic lab=iref}
C {lab_wire.sym} 5720 560 0 0 {name=l92 sig_type=std_logic lab=pt_s}
C {sg13g2_pr/rhigh.sym} 5720 620 0 0 {name=Rpt1 w=1u l=84.45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 5720 720 0 0 {name=Rpt2 w=1u l=84.45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 5720 660 0 0 {name=l95 sig_type=std_logic lab=pt1}
C {sg13g2_pr/rhigh.sym} 5720 820 0 0 {name=Rpt3 w=1u l=84.45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 5720 760 0 0 {name=l97 sig_type=std_logic lab=pt2}
C {sg13g2_pr/rhigh.sym} 5720 920 0 0 {name=Rpt4 w=1u l=84.45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 5720 860 0 0 {name=l99 sig_type=std_logic lab=pt3}
C {sg13g2_pr/rhigh.sym} 5720 1020 0 0 {name=Rpt5 w=1u l=84.45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 5720 960 0 0 {name=l101 sig_type=std_logic lab=pt4}
C {sg13g2_pr/rhigh.sym} 5720 1120 0 0 {name=Rpt6 w=1u l=84.45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 5720 1060 0 0 {name=l103 sig_type=std_logic lab=pt5}
C {sg13g2_pr/rhigh.sym} 5720 1220 0 0 {name=Rpt7 w=1u l=84.45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 5720 1160 0 0 {name=l105 sig_type=std_logic lab=pt6}
C {sg13g2_pr/rhigh.sym} 5720 1320 0 0 {name=Rpt8 w=1u l=84.45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 5720 1260 0 0 {name=l107 sig_type=std_logic lab=pt7}
C {sg13g2_pr/rhigh.sym} 6320 70 0 0 {name=Rps1 w=1u l=84.45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 6320 170 0 0 {name=Rps2 w=1u l=84.45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 6320 110 0 0 {name=l110 sig_type=std_logic lab=ps1}
C {sg13g2_pr/sg13_hv_pmos.sym} 6300 300 0 0 {name=Mp l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6260 300 0 0 {name=l112 sig_type=std_logic lab=p_gate}
C {lab_wire.sym} 6320 340 0 0 {name=l113 sig_type=std_logic lab=p_top}
C {sg13g2_pr/rhigh.sym} 6320 400 0 0 {name=Rrq1 w=1u l=84.45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 6320 500 0 0 {name=Rrq2 w=1u l=84.45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 6320 440 0 0 {name=l116 sig_type=std_logic lab=rq1}
C {sg13g2_pr/rhigh.sym} 6320 600 0 0 {name=Rrq3 w=1u l=84.45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 6320 540 0 0 {name=l118 sig_type=std_logic lab=rq2}
C {sg13g2_pr/rhigh.sym} 6320 700 0 0 {name=Rrq4 w=1u l=84.45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 6320 640 0 0 {name=l120 sig_type=std_logic lab=rq3}
C {lab_pin.sym} 6320 770 0 1 {name=l121 sig_type=std_logic lab=cm}
C {sg13g2_pr/rhigh.sym} 6820 70 0 0 {name=Rp2s1 w=1u l=84.45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 6820 170 0 0 {name=Rp2s2 w=1u l=84.45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 6820 110 0 0 {name=l124 sig_type=std_logic lab=p2s1}
C {sg13g2_pr/sg13_hv_pmos.sym} 6800 300 0 0 {name=Mp2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6760 300 0 0 {name=l126 sig_type=std_logic lab=p_gate}
C {sg13g2_pr/sg13_hv_nmos.sym} 6800 620 0 0 {name=Mn1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 7100 620 0 0 {name=Mn2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6880 620 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7180 620 0 1 {name=l130 sig_type=std_logic lab=vss}
C {lab_wire.sym} 6820 660 0 0 {name=l131 sig_type=std_logic lab=n1_s}
C {sg13g2_pr/rhigh.sym} 6820 720 0 0 {name=Rn1s1 w=1u l=84.45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 6820 820 0 0 {name=Rn1s2 w=1u l=84.45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 6820 760 0 0 {name=l134 sig_type=std_logic lab=n1s1}
C {lab_wire.sym} 7120 660 0 0 {name=l135 sig_type=std_logic lab=n2_s}
C {sg13g2_pr/rhigh.sym} 7120 720 0 0 {name=Rn2s1 w=1u l=84.45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 7120 820 0 0 {name=Rn2s2 w=1u l=84.45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 7120 760 0 0 {name=l138 sig_type=std_logic lab=n2s1}
C {lab_wire.sym} 2320 170 0 0 {name=l139 sig_type=std_logic lab=u_tail}
C {lab_wire.sym} 2220 400 0 0 {name=l140 sig_type=std_logic lab=u_d1}
C {lab_wire.sym} 2560 440 0 0 {name=l141 sig_type=std_logic lab=u_gate}
C {lab_wire.sym} 3720 160 0 0 {name=l142 sig_type=std_logic lab=s_tail}
C {lab_wire.sym} 3620 400 0 0 {name=l143 sig_type=std_logic lab=s_d1}
C {lab_wire.sym} 3960 440 0 0 {name=l144 sig_type=std_logic lab=s_gate}
C {lab_wire.sym} 4220 180 0 0 {name=l145 sig_type=std_logic lab=cm}
C {lab_wire.sym} 5020 180 0 0 {name=l146 sig_type=std_logic lab=rep_g}
C {lab_wire.sym} 5020 390 0 0 {name=l147 sig_type=std_logic lab=rep_m}
C {lab_wire.sym} 5900 240 0 0 {name=l148 sig_type=std_logic lab=p_d1}
C {lab_wire.sym} 5720 460 0 0 {name=l149 sig_type=std_logic lab=p_tail}
C {lab_wire.sym} 6320 200 0 0 {name=l150 sig_type=std_logic lab=p_s}
C {lab_wire.sym} 6820 200 0 0 {name=l151 sig_type=std_logic lab=p2_s}
C {lab_wire.sym} 6820 450 0 0 {name=l152 sig_type=std_logic lab=p_copy}
T {reference and OTA bias copies} -100 -200 0 0 0.5 0.5 {}
T {unit converter} 1940 -200 0 0 0.5 0.5 {}
T {vcm copy} 3650 -200 0 0 0.5 0.5 {}
T {replica} 4950 -200 0 0 0.5 0.5 {}
T {pedestal amplifier and converter} 5500 -200 0 0 0.5 0.5 {}
T {pedestal copy and output} 6800 -200 0 0 0.5 0.5 {}
T {moderate inversion
at 10 uA} -120 560 0 0 0.22 0.22 {}
T {OTA bias 1,
copy of Mref} 740 570 0 0 0.22 0.22 {}
T {OTA bias 2,
copy of Mref} 1140 570 0 0 0.22 0.22 {}
T {PMOS bias feed,
about 0.8 uA} 1540 570 0 0 0.22 0.22 {}
T {PMOS bias diode} 1540 70 0 0 0.22 0.22 {}
T {r_p, 20 kohm
per segment;
10 uA x r_p sets
the step voltage} 170 700 0 1 0.22 0.22 {}
T {matches r_p} 570 680 0 1 0.22 0.22 {}
T {matches r_p} 970 680 0 1 0.22 0.22 {}
T {feed degeneration,
four segments} 1370 680 0 1 0.22 0.22 {}
T {tail, 0.4 uA} 2440 70 0 0 0.22 0.22 {}
T {body at vdd lifts its
sources above the
1.0 V output} 1920 230 0 0 0.22 0.22 {}
T {feedback input} 2570 240 0 0 0.22 0.22 {}
T {mirror load,
long for low offset} 1900 590 0 0 0.22 0.22 {}
T {mirror load} 2530 600 0 0 0.22 0.22 {}
T {dominant pole,
1 pF} 2700 660 0 0 0.22 0.22 {}
T {weak inversion
keeps its gate low} 2940 410 0 0 0.22 0.22 {}
T {r_u, six array
segments for
32 units} 2770 520 0 1 0.22 0.22 {}
T {tail, 0.4 uA} 3840 70 0 0 0.22 0.22 {}
T {at the 1.0 V
input level} 3380 230 0 0 0.22 0.22 {}
T {feedback input} 3850 400 0 0 0.22 0.22 {}
T {mirror load,
long for low offset} 3320 590 0 0 0.22 0.22 {}
T {mirror load} 3930 600 0 0 0.22 0.22 {}
T {dominant pole,
1 pF} 4100 660 0 0 0.22 0.22 {}
T {sinks the replica and
pedestal currents, wide
to keep its gate above 0.2 V} 4260 500 0 0 0.22 0.22 {}
T {holds the vcm copy
alive before the
replica conducts} 4340 70 0 0 0.22 0.22 {}
T {replica feed,
0.4 uA} 5140 70 0 0 0.22 0.22 {}
T {cell geometry,
upper half} 5140 290 0 0 0.22 0.22 {}
T {lower half, source
on the vcm copy} 5140 430 0 0 0.22 0.22 {}
T {mirror load} 5550 170 0 0 0.22 0.22 {}
T {mirror load,
long for low offset} 5980 20 0 0 0.22 0.22 {}
T {replica input} 5440 390 0 0 0.22 0.22 {}
T {NMOS pair for the
1.6 to 2.1 V input level} 5960 380 0 0 0.22 0.22 {}
T {tail, about 0.4 uA} 5840 490 0 0 0.22 0.22 {}
T {dominant pole, 2 pF
to the supply the
gate moves with} 5260 40 0 0 0.22 0.22 {}
T {tail degeneration,
eight segments} 5670 600 0 1 0.22 0.22 {}
T {output degeneration,
two segments} 6270 50 0 1 0.22 0.22 {}
T {pedestal converter output,
body on its source lifts
p_gate, so Mpa2 stays
saturated} 6470 210 0 0 0.22 0.22 {}
T {r_u', four
segments give
r_h / 2} 6270 380 0 1 0.22 0.22 {}
T {copy degeneration,
two segments} 6770 50 0 1 0.22 0.22 {}
T {matches Mp,
body on its source too} 6970 240 0 0 0.22 0.22 {}
T {turn-around diode} 6520 600 0 0 0.22 0.22 {}
T {pedestal output
into tune_dac} 7240 590 0 0 0.22 0.22 {}
T {diode degeneration,
two segments} 6770 740 0 1 0.22 0.22 {}
T {output degeneration,
two segments} 7070 700 0 1 0.22 0.22 {}
N 1580 870 1580 780 {}
N 1580 780 1720 780 {}
N 1540 900 1500 900 {}
N 1580 900 1640 900 {}
N 1580 930 1580 940 {}
N 1580 940 1580 970 {}
N 1580 1030 1580 1040 {}
N 1580 1040 1580 1070 {}
N 1580 1130 1580 1160 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 900 0 0 {name=Mitone l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 900 0 0 {name=l153 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1640 900 0 1 {name=l154 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1580 940 0 0 {name=l155 sig_type=std_logic lab=itone_s}
C {sg13g2_pr/rppd.sym} 1580 1000 0 0 {name=Ritonea w=1u l=78.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1580 1100 0 0 {name=Ritoneb w=1u l=78.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1580 1040 0 0 {name=l156 sig_type=std_logic lab=itone_m}
C {lab_pin.sym} 1580 1160 0 1 {name=l157 sig_type=std_logic lab=vss}
T {tone bias,
copy of Mref} 1680 840 0 0 0.22 0.22 {}
T {matches r_p} 1530 980 0 1 0.22 0.22 {}
N 1820 870 1820 780 {}
N 1820 780 1960 780 {}
N 1780 900 1740 900 {}
N 1820 900 1880 900 {}
N 1820 930 1820 940 {}
N 1820 940 1820 970 {}
N 1820 1030 1820 1040 {}
N 1820 1040 1820 1070 {}
N 1820 1130 1820 1160 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 900 0 0 {name=Micmp l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 900 0 0 {name=l158 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1880 900 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1820 940 0 0 {name=l160 sig_type=std_logic lab=icmp_s}
C {sg13g2_pr/rppd.sym} 1820 1000 0 0 {name=Ricmpa w=1u l=78.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1820 1100 0 0 {name=Ricmpb w=1u l=78.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1820 1040 0 0 {name=l161 sig_type=std_logic lab=icmp_m}
C {lab_pin.sym} 1820 1160 0 1 {name=l162 sig_type=std_logic lab=vss}
T {comparator
bias, copy
of Mref} 1920 840 0 0 0.22 0.22 {}
T {matches r_p} 1770 980 0 1 0.22 0.22 {}
