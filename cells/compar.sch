v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 1 {name=p0 lab=vdd}
C {iopin.sym} -400 -140 0 1 {name=p1 lab=vss}
C {iopin.sym} 20 300 0 1 {name=p2 lab=ib}
C {iopin.sym} 1000 80 0 1 {name=p3 lab=inp}
C {iopin.sym} 1000 580 0 1 {name=p4 lab=inn}
C {iopin.sym} -300 1520 0 1 {name=p5 lab=en}
C {iopin.sym} -200 200 0 1 {name=p6 lab=en_b}
C {iopin.sym} -300 1460 0 1 {name=p7 lab=s}
C {iopin.sym} -300 1400 0 1 {name=p8 lab=s_b}
C {iopin.sym} -300 1800 0 1 {name=p9 lab=d}
C {iopin.sym} -300 1860 0 1 {name=p10 lab=d_b}
C {iopin.sym} 7280 60 0 0 {name=p11 lab=out}
C {iopin.sym} 7280 360 0 0 {name=p12 lab=out_b}
N -400 -200 -300 -200 {}
C {lab_pin.sym} -300 -200 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -400 -140 -300 -140 {}
C {lab_pin.sym} -300 -140 0 1 {name=l2 sig_type=std_logic lab=vss}
T {bias} 0 -400 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=Mon l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 200 50 200 {}
C {lab_pin.sym} 50 200 0 1 {name=l3 sig_type=std_logic lab=vdd}
N -200 200 -20 200 {}
N 20 230 20 300 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mdiode l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -30 20 -60 {}
C {lab_pin.sym} 20 -60 0 0 {name=l4 sig_type=std_logic lab=vdd}
N 20 0 50 0 {}
C {lab_pin.sym} 50 0 0 1 {name=l5 sig_type=std_logic lab=vdd}
N 20 30 20 80 {}
N 20 80 20 170 {}
N -20 0 -40 0 {}
N -40 0 -40 80 {}
N -40 80 20 80 {}
C {lab_wire.sym} 20 80 0 0 {name=l6 sig_type=std_logic lab=bias}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 1 {name=Mpull l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 180 -30 180 -60 {}
C {lab_pin.sym} 180 -60 0 0 {name=l7 sig_type=std_logic lab=vdd}
N 180 0 150 0 {}
C {lab_pin.sym} 150 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
N 180 30 180 80 {}
N 180 80 20 80 {}
N 220 0 260 0 {}
C {lab_pin.sym} 260 0 0 1 {name=l9 sig_type=std_logic lab=en}
T {10 uA diode, unit
of every copy} -240 -80 0 0 0.22 0.22 {}
T {holds bias at
vdd when off} 250 -80 0 0 0.22 0.22 {}
T {opens the diode
path when off,
wide for a few mV} 50 200 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=Mfeed l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 520 -30 520 -60 {}
C {lab_pin.sym} 520 -60 0 0 {name=l10 sig_type=std_logic lab=vdd}
N 520 0 550 0 {}
C {lab_pin.sym} 550 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 480 0 440 0 {}
C {lab_pin.sym} 440 0 0 0 {name=l12 sig_type=std_logic lab=bias}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=Mref l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 520 30 520 120 {}
N 520 120 520 170 {}
N 480 200 460 200 {}
N 460 200 460 120 {}
N 460 120 520 120 {}
N 520 230 520 260 {}
C {lab_pin.sym} 520 260 0 0 {name=l13 sig_type=std_logic lab=vss}
N 520 200 550 200 {}
C {lab_pin.sym} 550 200 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 200 0 0 {name=Cref model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
N 520 120 700 120 {}
N 700 120 700 170 {}
N 700 230 700 260 {}
C {lab_pin.sym} 700 260 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_wire.sym} 700 120 0 0 {name=l16 sig_type=std_logic lab=vref}
T {one unit} 550 -80 0 0 0.22 0.22 {}
T {0.9 V at 10 uA,
level of every
reset node and
gate of the sinks} 300 280 0 0 0.22 0.22 {}
T {0.5 pF holds vref
while switches open} 740 180 0 0 0.22 0.22 {}
T {input sampling} 1100 -400 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=Mtpn l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 160 0 1 {name=Mtpp l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1000 80 1100 80 {}
N 1100 80 1100 -50 {}
N 1100 -50 1220 -50 {}
N 1220 -50 1220 -30 {}
N 1100 80 1100 210 {}
N 1100 210 1180 210 {}
N 1180 210 1180 190 {}
N 1220 30 1220 80 {}
N 1180 130 1180 80 {}
N 1180 80 1220 80 {}
N 1220 80 1340 80 {}
N 1340 80 1400 80 {}
N 1180 0 1140 0 {}
C {lab_pin.sym} 1140 0 0 0 {name=l17 sig_type=std_logic lab=en}
N 1220 160 1260 160 {}
C {lab_pin.sym} 1260 160 0 1 {name=l18 sig_type=std_logic lab=en_b}
N 1220 0 1250 0 {}
C {lab_pin.sym} 1250 0 0 1 {name=l19 sig_type=std_logic lab=vss}
N 1180 160 1150 160 {}
C {lab_pin.sym} 1150 160 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1340 80 0 0 {name=l21 sig_type=std_logic lab=trackp}
C {sg13g2_pr/cap_cmim.sym} 1430 80 1 0 {name=Csp model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
N 1460 80 1560 80 {}
N 1560 80 1600 80 {}
C {lab_pin.sym} 1600 80 0 1 {name=l22 sig_type=std_logic lab=g1p}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 200 0 0 {name=Mcp l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1560 170 1560 80 {}
N 1560 230 1560 260 {}
C {lab_pin.sym} 1560 260 0 0 {name=l23 sig_type=std_logic lab=vref}
N 1520 200 1480 200 {}
C {lab_pin.sym} 1480 200 0 0 {name=l24 sig_type=std_logic lab=common}
N 1560 200 1590 200 {}
C {lab_pin.sym} 1590 200 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=Mtnn l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 660 0 1 {name=Mtnp l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1000 580 1100 580 {}
N 1100 580 1100 450 {}
N 1100 450 1220 450 {}
N 1220 450 1220 470 {}
N 1100 580 1100 710 {}
N 1100 710 1180 710 {}
N 1180 710 1180 690 {}
N 1220 530 1220 580 {}
N 1180 630 1180 580 {}
N 1180 580 1220 580 {}
N 1220 580 1340 580 {}
N 1340 580 1400 580 {}
N 1180 500 1140 500 {}
C {lab_pin.sym} 1140 500 0 0 {name=l26 sig_type=std_logic lab=en}
N 1220 660 1260 660 {}
C {lab_pin.sym} 1260 660 0 1 {name=l27 sig_type=std_logic lab=en_b}
N 1220 500 1250 500 {}
C {lab_pin.sym} 1250 500 0 1 {name=l28 sig_type=std_logic lab=vss}
N 1180 660 1150 660 {}
C {lab_pin.sym} 1150 660 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1340 580 0 0 {name=l30 sig_type=std_logic lab=trackn}
C {sg13g2_pr/cap_cmim.sym} 1430 580 1 0 {name=Csn model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
N 1460 580 1560 580 {}
N 1560 580 1600 580 {}
C {lab_pin.sym} 1600 580 0 1 {name=l31 sig_type=std_logic lab=g1n}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 700 0 0 {name=Mcn l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1560 670 1560 580 {}
N 1560 730 1560 760 {}
C {lab_pin.sym} 1560 760 0 0 {name=l32 sig_type=std_logic lab=vref}
N 1520 700 1480 700 {}
C {lab_pin.sym} 1480 700 0 0 {name=l33 sig_type=std_logic lab=common}
N 1560 700 1590 700 {}
C {lab_pin.sym} 1590 700 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 290 0 0 {name=Mshort l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1720 260 1720 80 {}
N 1720 80 1600 80 {}
N 1720 320 1720 580 {}
N 1720 580 1600 580 {}
N 1680 290 1620 290 {}
C {lab_pin.sym} 1620 290 0 0 {name=l35 sig_type=std_logic lab=zero}
N 1720 290 1750 290 {}
C {lab_pin.sym} 1750 290 0 1 {name=l36 sig_type=std_logic lab=vss}
T {8 um each, Ron Cs near 0.3 ns,
so the charge split at the sample
does not follow the input level} 900 680 0 0 0.22 0.22 {}
T {matched to
Mtpn and Mtpp} 1240 760 0 0 0.22 0.22 {}
T {0.4 pF, the input
load and hold
capacitance} 1380 -60 0 0 0.22 0.22 {}
T {matched to Csp} 1380 440 0 0 0.22 0.22 {}
T {minimum, opened by
the timer long
before the sample} 1580 160 0 0 0.22 0.22 {}
T {matched to Mcp} 1580 680 0 0 0.22 0.22 {}
T {held on until the
sample, its charge
splits evenly} 1760 250 0 0 0.22 0.22 {}
T {stage 1} 2400 -400 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -200 0 0 {name=Mtail1 l=2u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2520 -230 2520 -260 {}
C {lab_pin.sym} 2520 -260 0 0 {name=l37 sig_type=std_logic lab=vdd}
N 2520 -200 2550 -200 {}
C {lab_pin.sym} 2550 -200 0 1 {name=l38 sig_type=std_logic lab=vdd}
N 2480 -200 2440 -200 {}
C {lab_pin.sym} 2440 -200 0 0 {name=l39 sig_type=std_logic lab=bias}
N 2520 -170 2520 -100 {}
C {lab_wire.sym} 2520 -100 0 0 {name=l40 sig_type=std_logic lab=tail1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 0 0 0 {name=M1p l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2400 -30 2400 -40 {}
N 2400 -40 2400 -100 {}
N 2400 0 2430 0 {}
N 2430 0 2430 -40 {}
N 2430 -40 2400 -40 {}
N 2360 0 2320 0 {}
C {lab_pin.sym} 2320 0 0 0 {name=l41 sig_type=std_logic lab=g1p}
N 2400 30 2400 120 {}
C {lab_wire.sym} 2400 120 0 0 {name=l42 sig_type=std_logic lab=o1n}
C {sg13g2_pr/rhigh.sym} 2400 200 0 0 {name=R1p w=1u l=56u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 2400 120 2400 170 {}
N 2400 230 2400 260 {}
C {lab_pin.sym} 2400 260 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 200 0 0 {name=Mk1p l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2280 170 2280 120 {}
N 2280 120 2400 120 {}
N 2280 230 2280 260 {}
C {lab_pin.sym} 2280 260 0 0 {name=l44 sig_type=std_logic lab=vss}
N 2280 200 2310 200 {}
C {lab_pin.sym} 2310 200 0 1 {name=l45 sig_type=std_logic lab=vss}
N 2240 200 2210 200 {}
C {lab_pin.sym} 2210 200 0 0 {name=l46 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 0 0 1 {name=M1n l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2640 -30 2640 -40 {}
N 2640 -40 2640 -100 {}
N 2640 0 2610 0 {}
N 2610 0 2610 -40 {}
N 2610 -40 2640 -40 {}
N 2680 0 2720 0 {}
C {lab_pin.sym} 2720 0 0 1 {name=l47 sig_type=std_logic lab=g1n}
N 2640 30 2640 120 {}
C {lab_wire.sym} 2640 120 0 0 {name=l48 sig_type=std_logic lab=o1p}
C {sg13g2_pr/rhigh.sym} 2640 200 0 0 {name=R1n w=1u l=56u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 2640 120 2640 170 {}
N 2640 230 2640 260 {}
C {lab_pin.sym} 2640 260 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 200 0 1 {name=Mk1n l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2760 170 2760 120 {}
N 2760 120 2640 120 {}
N 2760 230 2760 260 {}
C {lab_pin.sym} 2760 260 0 0 {name=l50 sig_type=std_logic lab=vss}
N 2760 200 2730 200 {}
C {lab_pin.sym} 2730 200 0 0 {name=l51 sig_type=std_logic lab=vss}
N 2800 200 2830 200 {}
C {lab_pin.sym} 2830 200 0 1 {name=l52 sig_type=std_logic lab=vref}
N 2400 -100 2520 -100 {}
N 2520 -100 2640 -100 {}
T {four units,
40 uA} 2550 -280 0 0 0.22 0.22 {}
T {gm/Id near 13 at 20 uA for
a gain of 19, wide because
its offset is stored} 1980 -120 0 0 0.22 0.22 {}
T {matched to M1p} 2720 -60 0 0 0.22 0.22 {}
T {76 kohm at 10 uA
sets 0.84 V, room
for the pair at ff_cold} 2160 300 0 0 0.22 0.22 {}
T {sinks half the pair
current, so the load
carries 10 uA and
the gain doubles} 1940 160 0 0 0.22 0.22 {}
T {matched to R1p
and Mk1p} 2720 300 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 2600 480 1 0 {name=Cc2p model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
N 2570 480 2510 480 {}
C {lab_pin.sym} 2510 480 0 0 {name=l53 sig_type=std_logic lab=o1p}
N 2630 480 2740 480 {}
N 2740 480 2760 480 {}
C {lab_pin.sym} 2760 480 0 1 {name=l54 sig_type=std_logic lab=g2p}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 550 0 0 {name=Mz2p l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2740 520 2740 480 {}
N 2740 580 2740 600 {}
C {lab_pin.sym} 2740 600 0 0 {name=l55 sig_type=std_logic lab=vref}
N 2700 550 2670 550 {}
C {lab_pin.sym} 2670 550 0 0 {name=l56 sig_type=std_logic lab=zero}
N 2740 550 2770 550 {}
C {lab_pin.sym} 2770 550 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2600 680 1 0 {name=Cc2n model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
N 2570 680 2510 680 {}
C {lab_pin.sym} 2510 680 0 0 {name=l58 sig_type=std_logic lab=o1n}
N 2630 680 2740 680 {}
N 2740 680 2760 680 {}
C {lab_pin.sym} 2760 680 0 1 {name=l59 sig_type=std_logic lab=g2n}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 750 0 0 {name=Mz2n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2740 720 2740 680 {}
N 2740 780 2740 800 {}
C {lab_pin.sym} 2740 800 0 0 {name=l60 sig_type=std_logic lab=vref}
N 2700 750 2670 750 {}
C {lab_pin.sym} 2670 750 0 0 {name=l61 sig_type=std_logic lab=zero}
N 2740 750 2770 750 {}
C {lab_pin.sym} 2770 750 0 1 {name=l62 sig_type=std_logic lab=vss}
T {96 fF stores the
first stage offset} 2450 400 0 0 0.22 0.22 {}
T {minimum, its charge
is divided by the
gain ahead of it} 2820 500 0 0 0.22 0.22 {}
T {matched to Cc2p
and Mz2p} 2800 640 0 0 0.22 0.22 {}
T {stage 2} 3500 -400 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -200 0 0 {name=Mtail2 l=2u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3620 -230 3620 -260 {}
C {lab_pin.sym} 3620 -260 0 0 {name=l63 sig_type=std_logic lab=vdd}
N 3620 -200 3650 -200 {}
C {lab_pin.sym} 3650 -200 0 1 {name=l64 sig_type=std_logic lab=vdd}
N 3580 -200 3540 -200 {}
C {lab_pin.sym} 3540 -200 0 0 {name=l65 sig_type=std_logic lab=bias}
N 3620 -170 3620 -100 {}
C {lab_wire.sym} 3620 -100 0 0 {name=l66 sig_type=std_logic lab=tail2}
C {sg13g2_pr/sg13_hv_pmos.sym} 3480 0 0 0 {name=M2p l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3500 -30 3500 -40 {}
N 3500 -40 3500 -100 {}
N 3500 0 3530 0 {}
N 3530 0 3530 -40 {}
N 3530 -40 3500 -40 {}
N 3460 0 3420 0 {}
C {lab_pin.sym} 3420 0 0 0 {name=l67 sig_type=std_logic lab=g2p}
N 3500 30 3500 120 {}
C {lab_wire.sym} 3500 120 0 0 {name=l68 sig_type=std_logic lab=o2n}
C {sg13g2_pr/rhigh.sym} 3500 200 0 0 {name=R2p w=1u l=56u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 3500 120 3500 170 {}
N 3500 230 3500 260 {}
C {lab_pin.sym} 3500 260 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 200 0 0 {name=Mk2p l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3380 170 3380 120 {}
N 3380 120 3500 120 {}
N 3380 230 3380 260 {}
C {lab_pin.sym} 3380 260 0 0 {name=l70 sig_type=std_logic lab=vss}
N 3380 200 3410 200 {}
C {lab_pin.sym} 3410 200 0 1 {name=l71 sig_type=std_logic lab=vss}
N 3340 200 3310 200 {}
C {lab_pin.sym} 3310 200 0 0 {name=l72 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_hv_pmos.sym} 3760 0 0 1 {name=M2n l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3740 -30 3740 -40 {}
N 3740 -40 3740 -100 {}
N 3740 0 3710 0 {}
N 3710 0 3710 -40 {}
N 3710 -40 3740 -40 {}
N 3780 0 3820 0 {}
C {lab_pin.sym} 3820 0 0 1 {name=l73 sig_type=std_logic lab=g2n}
N 3740 30 3740 120 {}
C {lab_wire.sym} 3740 120 0 0 {name=l74 sig_type=std_logic lab=o2p}
C {sg13g2_pr/rhigh.sym} 3740 200 0 0 {name=R2n w=1u l=56u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 3740 120 3740 170 {}
N 3740 230 3740 260 {}
C {lab_pin.sym} 3740 260 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3880 200 0 1 {name=Mk2n l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3860 170 3860 120 {}
N 3860 120 3740 120 {}
N 3860 230 3860 260 {}
C {lab_pin.sym} 3860 260 0 0 {name=l76 sig_type=std_logic lab=vss}
N 3860 200 3830 200 {}
C {lab_pin.sym} 3830 200 0 0 {name=l77 sig_type=std_logic lab=vss}
N 3900 200 3930 200 {}
C {lab_pin.sym} 3930 200 0 1 {name=l78 sig_type=std_logic lab=vref}
N 3500 -100 3620 -100 {}
N 3620 -100 3740 -100 {}
T {four units,
40 uA} 3650 -280 0 0 0.22 0.22 {}
T {narrow, so its
Miller load on g2
stays near 40 fF} 3080 -120 0 0 0.22 0.22 {}
T {matched to M2p} 3820 -60 0 0 0.22 0.22 {}
T {76 kohm at 10 uA
sets 0.84 V, room
for the pair at ff_cold} 3260 300 0 0 0.22 0.22 {}
T {sinks half the pair
current, so the load
carries 10 uA and
the gain doubles} 3040 160 0 0 0.22 0.22 {}
T {matched to R2p
and Mk2p} 3820 300 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 3700 480 1 0 {name=Cc3p model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
N 3670 480 3610 480 {}
C {lab_pin.sym} 3610 480 0 0 {name=l79 sig_type=std_logic lab=o2p}
N 3730 480 3840 480 {}
N 3840 480 3860 480 {}
C {lab_pin.sym} 3860 480 0 1 {name=l80 sig_type=std_logic lab=g3p}
C {sg13g2_pr/sg13_hv_nmos.sym} 3820 550 0 0 {name=Mz3p l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3840 520 3840 480 {}
N 3840 580 3840 600 {}
C {lab_pin.sym} 3840 600 0 0 {name=l81 sig_type=std_logic lab=vref}
N 3800 550 3770 550 {}
C {lab_pin.sym} 3770 550 0 0 {name=l82 sig_type=std_logic lab=zero}
N 3840 550 3870 550 {}
C {lab_pin.sym} 3870 550 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3700 680 1 0 {name=Cc3n model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
N 3670 680 3610 680 {}
C {lab_pin.sym} 3610 680 0 0 {name=l84 sig_type=std_logic lab=o2n}
N 3730 680 3840 680 {}
N 3840 680 3860 680 {}
C {lab_pin.sym} 3860 680 0 1 {name=l85 sig_type=std_logic lab=g3n}
C {sg13g2_pr/sg13_hv_nmos.sym} 3820 750 0 0 {name=Mz3n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3840 720 3840 680 {}
N 3840 780 3840 800 {}
C {lab_pin.sym} 3840 800 0 0 {name=l86 sig_type=std_logic lab=vref}
N 3800 750 3770 750 {}
C {lab_pin.sym} 3770 750 0 0 {name=l87 sig_type=std_logic lab=zero}
N 3840 750 3870 750 {}
C {lab_pin.sym} 3870 750 0 1 {name=l88 sig_type=std_logic lab=vss}
T {96 fF stores the
second stage offset} 3550 400 0 0 0.22 0.22 {}
T {minimum, its charge
is divided by the
gain ahead of it} 3920 500 0 0 0.22 0.22 {}
T {matched to Cc3p
and Mz3p} 3900 640 0 0 0.22 0.22 {}
T {latch} 4650 -400 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 -200 0 0 {name=Mltail l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4820 -230 4820 -260 {}
C {lab_pin.sym} 4820 -260 0 0 {name=l89 sig_type=std_logic lab=vdd}
N 4820 -200 4850 -200 {}
C {lab_pin.sym} 4850 -200 0 1 {name=l90 sig_type=std_logic lab=vdd}
N 4780 -200 4740 -200 {}
C {lab_pin.sym} 4740 -200 0 0 {name=l91 sig_type=std_logic lab=bias}
N 4820 -170 4820 -100 {}
C {lab_wire.sym} 4820 -100 0 0 {name=l92 sig_type=std_logic lab=ltail}
T {two units, 20 uA, never
switched, so the pair keeps
its channels and g3 is
not kicked} 4880 -300 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4680 0 0 0 {name=Mlp l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4700 -30 4700 -40 {}
N 4700 -40 4700 -100 {}
N 4700 0 4730 0 {}
N 4730 0 4730 -40 {}
N 4730 -40 4700 -40 {}
N 4660 0 4620 0 {}
C {lab_pin.sym} 4620 0 0 0 {name=l93 sig_type=std_logic lab=g3p}
N 4700 30 4700 80 {}
C {lab_wire.sym} 4700 80 0 0 {name=l94 sig_type=std_logic lab=xn}
C {sg13g2_pr/sg13_hv_pmos.sym} 4960 0 0 1 {name=Mln l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4940 -30 4940 -40 {}
N 4940 -40 4940 -100 {}
N 4940 0 4910 0 {}
N 4910 0 4910 -40 {}
N 4910 -40 4940 -40 {}
N 4980 0 5020 0 {}
C {lab_pin.sym} 5020 0 0 1 {name=l95 sig_type=std_logic lab=g3n}
N 4940 30 4940 80 {}
C {lab_wire.sym} 4940 80 0 0 {name=l96 sig_type=std_logic lab=xp}
N 4700 -100 4820 -100 {}
N 4820 -100 4940 -100 {}
T {4 um2, 3 mV offset,
under 0.05 mV at
the input} 4420 -80 0 0 0.22 0.22 {}
T {matched to Mlp} 5010 -60 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4680 200 0 0 {name=Mxn l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4680 360 0 0 {name=Mnn l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4700 80 4700 170 {}
N 4700 200 4730 200 {}
C {lab_pin.sym} 4730 200 0 1 {name=l97 sig_type=std_logic lab=vdd}
N 4700 230 4700 280 {}
N 4700 280 4700 330 {}
C {lab_wire.sym} 4700 280 0 0 {name=l98 sig_type=std_logic lab=latchn}
N 4700 390 4700 420 {}
C {lab_pin.sym} 4700 420 0 0 {name=l99 sig_type=std_logic lab=vss}
N 4700 360 4730 360 {}
C {lab_pin.sym} 4730 360 0 1 {name=l100 sig_type=std_logic lab=vss}
N 4660 200 4660 280 {}
N 4660 280 4660 360 {}
N 4660 280 4620 280 {}
C {lab_pin.sym} 4620 280 0 0 {name=l101 sig_type=std_logic lab=latchp}
C {sg13g2_pr/sg13_hv_pmos.sym} 4960 200 0 1 {name=Mxp l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4960 360 0 1 {name=Mnp l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4940 80 4940 170 {}
N 4940 200 4910 200 {}
C {lab_pin.sym} 4910 200 0 0 {name=l102 sig_type=std_logic lab=vdd}
N 4940 230 4940 280 {}
N 4940 280 4940 330 {}
C {lab_wire.sym} 4940 280 0 0 {name=l103 sig_type=std_logic lab=latchp}
N 4940 390 4940 420 {}
C {lab_pin.sym} 4940 420 0 0 {name=l104 sig_type=std_logic lab=vss}
N 4940 360 4910 360 {}
C {lab_pin.sym} 4910 360 0 0 {name=l105 sig_type=std_logic lab=vss}
N 4980 200 4980 280 {}
N 4980 280 4980 360 {}
N 4980 280 5020 280 {}
C {lab_pin.sym} 5020 280 0 1 {name=l106 sig_type=std_logic lab=latchn}
T {2 um2 each, their
share of the offset
stays under the pair's} 4380 330 0 0 0.22 0.22 {}
T {matched to Mxn, Mnn} 5010 420 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 200 0 0 {name=Mrxn l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5320 170 5320 130 {}
C {lab_pin.sym} 5320 130 0 0 {name=l107 sig_type=std_logic lab=xn}
N 5320 230 5320 260 {}
C {lab_pin.sym} 5320 260 0 0 {name=l108 sig_type=std_logic lab=vss}
N 5280 200 5250 200 {}
C {lab_pin.sym} 5250 200 0 0 {name=l109 sig_type=std_logic lab=reset}
N 5320 200 5350 200 {}
C {lab_pin.sym} 5350 200 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5420 200 0 0 {name=Mrxp l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5440 170 5440 130 {}
C {lab_pin.sym} 5440 130 0 0 {name=l111 sig_type=std_logic lab=xp}
N 5440 230 5440 260 {}
C {lab_pin.sym} 5440 260 0 0 {name=l112 sig_type=std_logic lab=vss}
N 5400 200 5370 200 {}
C {lab_pin.sym} 5370 200 0 0 {name=l113 sig_type=std_logic lab=reset}
N 5440 200 5470 200 {}
C {lab_pin.sym} 5470 200 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5540 200 0 0 {name=Mrn l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5560 170 5560 130 {}
C {lab_pin.sym} 5560 130 0 0 {name=l115 sig_type=std_logic lab=latchn}
N 5560 230 5560 260 {}
C {lab_pin.sym} 5560 260 0 0 {name=l116 sig_type=std_logic lab=vss}
N 5520 200 5490 200 {}
C {lab_pin.sym} 5490 200 0 0 {name=l117 sig_type=std_logic lab=reset}
N 5560 200 5590 200 {}
C {lab_pin.sym} 5590 200 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5660 200 0 0 {name=Mrp l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5680 170 5680 130 {}
C {lab_pin.sym} 5680 130 0 0 {name=l119 sig_type=std_logic lab=latchp}
N 5680 230 5680 260 {}
C {lab_pin.sym} 5680 260 0 0 {name=l120 sig_type=std_logic lab=vss}
N 5640 200 5610 200 {}
C {lab_pin.sym} 5610 200 0 0 {name=l121 sig_type=std_logic lab=reset}
N 5680 200 5710 200 {}
C {lab_pin.sym} 5710 200 0 1 {name=l122 sig_type=std_logic lab=vss}
T {minimum resets, the tail current
flows through the x resets
to vss while d is low} 5300 80 0 0 0.22 0.22 {}
T {output latch} 6000 -400 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 0 0 0 {name=Mq1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 100 0 0 {name=Mq2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 200 0 0 {name=Mq3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 6020 -30 6020 -60 {}
C {lab_pin.sym} 6020 -60 0 0 {name=l123 sig_type=std_logic lab=vdd}
N 6020 30 6020 70 {}
N 6020 130 6020 170 {}
N 6020 0 6050 0 {}
C {lab_pin.sym} 6050 0 0 1 {name=l124 sig_type=std_logic lab=vdd}
N 6020 100 6050 100 {}
C {lab_pin.sym} 6050 100 0 1 {name=l125 sig_type=std_logic lab=vdd}
N 6020 200 6050 200 {}
C {lab_pin.sym} 6050 200 0 1 {name=l126 sig_type=std_logic lab=vdd}
N 6020 230 6020 300 {}
C {lab_wire.sym} 6020 300 0 0 {name=l127 sig_type=std_logic lab=q}
C {sg13g2_pr/sg13_hv_nmos.sym} 5860 400 0 0 {name=Mq4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6040 400 0 0 {name=Mq5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6220 400 0 0 {name=Mq6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5880 340 6020 340 {}
N 6020 340 6060 340 {}
N 6060 340 6240 340 {}
N 5880 370 5880 340 {}
N 5880 430 5880 460 {}
C {lab_pin.sym} 5880 460 0 0 {name=l128 sig_type=std_logic lab=vss}
N 5880 400 5910 400 {}
C {lab_pin.sym} 5910 400 0 1 {name=l129 sig_type=std_logic lab=vss}
N 6060 370 6060 340 {}
N 6060 430 6060 460 {}
C {lab_pin.sym} 6060 460 0 0 {name=l130 sig_type=std_logic lab=vss}
N 6060 400 6090 400 {}
C {lab_pin.sym} 6090 400 0 1 {name=l131 sig_type=std_logic lab=vss}
N 6240 370 6240 340 {}
N 6240 430 6240 460 {}
C {lab_pin.sym} 6240 460 0 0 {name=l132 sig_type=std_logic lab=vss}
N 6240 400 6270 400 {}
C {lab_pin.sym} 6270 400 0 1 {name=l133 sig_type=std_logic lab=vss}
N 6020 300 6020 340 {}
N 5980 0 5940 0 {}
C {lab_pin.sym} 5940 0 0 0 {name=l134 sig_type=std_logic lab=latchn}
N 5980 100 5940 100 {}
C {lab_pin.sym} 5940 100 0 0 {name=l135 sig_type=std_logic lab=q_b}
N 5980 200 5940 200 {}
C {lab_pin.sym} 5940 200 0 0 {name=l136 sig_type=std_logic lab=en_b}
N 5840 400 5810 400 {}
C {lab_pin.sym} 5810 400 0 0 {name=l137 sig_type=std_logic lab=latchn}
N 6020 400 5990 400 {}
C {lab_pin.sym} 5990 400 0 0 {name=l138 sig_type=std_logic lab=q_b}
N 6200 400 6170 400 {}
C {lab_pin.sym} 6170 400 0 0 {name=l139 sig_type=std_logic lab=en_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 6600 0 0 0 {name=Mb1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 6600 100 0 0 {name=Mb2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 6620 -30 6620 -60 {}
C {lab_pin.sym} 6620 -60 0 0 {name=l140 sig_type=std_logic lab=vdd}
N 6620 30 6620 70 {}
N 6620 0 6650 0 {}
C {lab_pin.sym} 6650 0 0 1 {name=l141 sig_type=std_logic lab=vdd}
N 6620 100 6650 100 {}
C {lab_pin.sym} 6650 100 0 1 {name=l142 sig_type=std_logic lab=vdd}
N 6620 130 6620 300 {}
C {lab_wire.sym} 6620 300 0 0 {name=l143 sig_type=std_logic lab=q_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 6520 400 0 0 {name=Mb3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6700 400 0 0 {name=Mb4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 6540 340 6620 340 {}
N 6620 340 6720 340 {}
N 6540 370 6540 340 {}
N 6540 430 6540 460 {}
C {lab_pin.sym} 6540 460 0 0 {name=l144 sig_type=std_logic lab=vss}
N 6540 400 6570 400 {}
C {lab_pin.sym} 6570 400 0 1 {name=l145 sig_type=std_logic lab=vss}
N 6720 370 6720 340 {}
N 6720 430 6720 460 {}
C {lab_pin.sym} 6720 460 0 0 {name=l146 sig_type=std_logic lab=vss}
N 6720 400 6750 400 {}
C {lab_pin.sym} 6750 400 0 1 {name=l147 sig_type=std_logic lab=vss}
N 6620 300 6620 340 {}
N 6580 0 6540 0 {}
C {lab_pin.sym} 6540 0 0 0 {name=l148 sig_type=std_logic lab=latchp}
N 6580 100 6540 100 {}
C {lab_pin.sym} 6540 100 0 0 {name=l149 sig_type=std_logic lab=q}
N 6500 400 6470 400 {}
C {lab_pin.sym} 6470 400 0 0 {name=l150 sig_type=std_logic lab=latchp}
N 6680 400 6650 400 {}
C {lab_pin.sym} 6650 400 0 0 {name=l151 sig_type=std_logic lab=q}
T {holds the decision after d
falls, en_b forces out low} 5900 -120 0 0 0.22 0.22 {}
T {same load on latchp and latchn,
series pmos 2 um for edges
under a nanosecond} 6400 500 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7100 0 0 0 {name=Moutp l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 7100 120 0 0 {name=Moutn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 7120 -30 7120 -60 {}
C {lab_pin.sym} 7120 -60 0 0 {name=l152 sig_type=std_logic lab=vdd}
N 7120 0 7150 0 {}
C {lab_pin.sym} 7150 0 0 1 {name=l153 sig_type=std_logic lab=vdd}
N 7120 150 7120 180 {}
C {lab_pin.sym} 7120 180 0 0 {name=l154 sig_type=std_logic lab=vss}
N 7120 120 7150 120 {}
C {lab_pin.sym} 7150 120 0 1 {name=l155 sig_type=std_logic lab=vss}
N 7120 30 7120 60 {}
N 7120 60 7120 90 {}
N 7080 0 7060 0 {}
N 7060 0 7060 60 {}
N 7060 60 7060 120 {}
N 7060 120 7080 120 {}
N 7060 60 7020 60 {}
C {lab_pin.sym} 7020 60 0 0 {name=l156 sig_type=std_logic lab=q_b}
N 7120 60 7200 60 {}
C {lab_pin.sym} 7200 60 0 1 {name=l157 sig_type=std_logic lab=out}
T {drives the down-shifter,
about 20 fF} 7150 -40 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7100 300 0 0 {name=Mout_bp l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 7100 420 0 0 {name=Mout_bn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 7120 270 7120 240 {}
C {lab_pin.sym} 7120 240 0 0 {name=l158 sig_type=std_logic lab=vdd}
N 7120 300 7150 300 {}
C {lab_pin.sym} 7150 300 0 1 {name=l159 sig_type=std_logic lab=vdd}
N 7120 450 7120 480 {}
C {lab_pin.sym} 7120 480 0 0 {name=l160 sig_type=std_logic lab=vss}
N 7120 420 7150 420 {}
C {lab_pin.sym} 7150 420 0 1 {name=l161 sig_type=std_logic lab=vss}
N 7120 330 7120 360 {}
N 7120 360 7120 390 {}
N 7080 300 7060 300 {}
N 7060 300 7060 360 {}
N 7060 360 7060 420 {}
N 7060 420 7080 420 {}
N 7060 360 7020 360 {}
C {lab_pin.sym} 7020 360 0 0 {name=l162 sig_type=std_logic lab=q}
N 7120 360 7200 360 {}
C {lab_pin.sym} 7200 360 0 1 {name=l163 sig_type=std_logic lab=out_b}
T {matched to Moutp, Moutn} 7150 260 0 0 0.22 0.22 {}
N 7200 60 7280 60 {}
N 7200 360 7280 360 {}
T {auto-zero and strobe} 0 1100 0 0 0.5 0.5 {}
N -300 1400 -200 1400 {}
C {lab_pin.sym} -200 1400 0 1 {name=l164 sig_type=std_logic lab=s_b}
N -300 1800 -200 1800 {}
C {lab_pin.sym} -200 1800 0 1 {name=l165 sig_type=std_logic lab=d}
N -300 1520 -200 1520 {}
C {lab_pin.sym} -200 1520 0 1 {name=l166 sig_type=std_logic lab=en}
T {s and d_b
are not used} -420 1900 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1340 0 0 {name=Mza l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1340 0 1 {name=Mzb l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1460 0 0 {name=Mzc l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1540 0 0 {name=Mzd l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 320 1310 320 1280 {}
N 320 1280 500 1280 {}
N 500 1280 500 1310 {}
C {lab_pin.sym} 320 1280 0 0 {name=l167 sig_type=std_logic lab=vdd}
N 320 1340 350 1340 {}
C {lab_pin.sym} 350 1340 0 1 {name=l168 sig_type=std_logic lab=vdd}
N 500 1340 470 1340 {}
C {lab_pin.sym} 470 1340 0 0 {name=l169 sig_type=std_logic lab=vdd}
N 320 1370 320 1400 {}
N 320 1400 500 1400 {}
N 500 1400 500 1370 {}
N 320 1400 320 1430 {}
N 320 1490 320 1510 {}
N 320 1570 320 1600 {}
C {lab_pin.sym} 320 1600 0 0 {name=l170 sig_type=std_logic lab=vss}
N 320 1460 350 1460 {}
C {lab_pin.sym} 350 1460 0 1 {name=l171 sig_type=std_logic lab=vss}
N 320 1540 350 1540 {}
C {lab_pin.sym} 350 1540 0 1 {name=l172 sig_type=std_logic lab=vss}
N 280 1340 260 1340 {}
N 260 1340 260 1400 {}
N 260 1400 260 1460 {}
N 260 1460 280 1460 {}
N 260 1400 220 1400 {}
C {lab_pin.sym} 220 1400 0 0 {name=l173 sig_type=std_logic lab=s_b}
N 540 1340 540 1240 {}
N 540 1240 180 1240 {}
N 180 1240 180 1540 {}
N 180 1540 280 1540 {}
N 180 1540 140 1540 {}
C {lab_pin.sym} 140 1540 0 0 {name=l174 sig_type=std_logic lab=en}
N 500 1400 600 1400 {}
C {lab_pin.sym} 600 1400 0 1 {name=l175 sig_type=std_logic lab=zero}
T {2 um drives the five
switch gates on zero} 560 1440 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1300 0 0 {name=Mtimer l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 920 1270 920 1240 {}
C {lab_pin.sym} 920 1240 0 0 {name=l176 sig_type=std_logic lab=vdd}
N 920 1300 950 1300 {}
C {lab_pin.sym} 950 1300 0 1 {name=l177 sig_type=std_logic lab=vdd}
N 880 1300 840 1300 {}
C {lab_pin.sym} 840 1300 0 0 {name=l178 sig_type=std_logic lab=bias}
N 920 1330 920 1400 {}
C {lab_wire.sym} 920 1400 0 0 {name=l179 sig_type=std_logic lab=timer}
C {sg13g2_pr/cap_cmim.sym} 1060 1460 0 0 {name=Ctimer model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
N 920 1400 1060 1400 {}
N 1060 1400 1060 1430 {}
N 1060 1490 1060 1520 {}
C {lab_pin.sym} 1060 1520 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1500 0 0 {name=Mclear l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 920 1470 920 1400 {}
N 920 1530 920 1560 {}
C {lab_pin.sym} 920 1560 0 0 {name=l181 sig_type=std_logic lab=vss}
N 880 1500 850 1500 {}
C {lab_pin.sym} 850 1500 0 0 {name=l182 sig_type=std_logic lab=s_b}
N 920 1500 950 1500 {}
C {lab_pin.sym} 950 1500 0 1 {name=l183 sig_type=std_logic lab=vss}
T {2.5 uA into 0.3 pF reaches
the inverter's threshold in
about 200 ns, Mclear minimum} 700 1180 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1340 0 0 {name=Mearlyp l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1460 0 0 {name=Mearlyn l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 1310 1320 1280 {}
C {lab_pin.sym} 1320 1280 0 0 {name=l184 sig_type=std_logic lab=vdd}
N 1320 1340 1350 1340 {}
C {lab_pin.sym} 1350 1340 0 1 {name=l185 sig_type=std_logic lab=vdd}
N 1320 1490 1320 1520 {}
C {lab_pin.sym} 1320 1520 0 0 {name=l186 sig_type=std_logic lab=vss}
N 1320 1460 1350 1460 {}
C {lab_pin.sym} 1350 1460 0 1 {name=l187 sig_type=std_logic lab=vss}
N 1320 1370 1320 1400 {}
N 1320 1400 1320 1430 {}
N 1280 1340 1260 1340 {}
N 1260 1340 1260 1400 {}
N 1260 1400 1260 1460 {}
N 1260 1460 1280 1460 {}
N 1260 1400 1220 1400 {}
C {lab_pin.sym} 1220 1400 0 0 {name=l188 sig_type=std_logic lab=timer}
N 1320 1400 1400 1400 {}
C {lab_pin.sym} 1400 1400 0 1 {name=l189 sig_type=std_logic lab=early}
T {minimum, threshold
near vdd/2} 1350 1300 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1340 0 0 {name=Mca l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 1340 0 1 {name=Mcb l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1460 0 0 {name=Mcc l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1540 0 0 {name=Mcd l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1820 1310 1820 1280 {}
N 1820 1280 2000 1280 {}
N 2000 1280 2000 1310 {}
C {lab_pin.sym} 1820 1280 0 0 {name=l190 sig_type=std_logic lab=vdd}
N 1820 1340 1850 1340 {}
C {lab_pin.sym} 1850 1340 0 1 {name=l191 sig_type=std_logic lab=vdd}
N 2000 1340 1970 1340 {}
C {lab_pin.sym} 1970 1340 0 0 {name=l192 sig_type=std_logic lab=vdd}
N 1820 1370 1820 1400 {}
N 1820 1400 2000 1400 {}
N 2000 1400 2000 1370 {}
N 1820 1400 1820 1430 {}
N 1820 1490 1820 1510 {}
N 1820 1570 1820 1600 {}
C {lab_pin.sym} 1820 1600 0 0 {name=l193 sig_type=std_logic lab=vss}
N 1820 1460 1850 1460 {}
C {lab_pin.sym} 1850 1460 0 1 {name=l194 sig_type=std_logic lab=vss}
N 1820 1540 1850 1540 {}
C {lab_pin.sym} 1850 1540 0 1 {name=l195 sig_type=std_logic lab=vss}
N 1780 1340 1760 1340 {}
N 1760 1340 1760 1400 {}
N 1760 1400 1760 1460 {}
N 1760 1460 1780 1460 {}
N 1760 1400 1720 1400 {}
C {lab_pin.sym} 1720 1400 0 0 {name=l196 sig_type=std_logic lab=zero}
N 2040 1340 2040 1240 {}
N 2040 1240 1680 1240 {}
N 1680 1240 1680 1540 {}
N 1680 1540 1780 1540 {}
N 1680 1540 1640 1540 {}
C {lab_pin.sym} 1640 1540 0 0 {name=l197 sig_type=std_logic lab=early}
N 2000 1400 2100 1400 {}
C {lab_pin.sym} 2100 1400 0 1 {name=l198 sig_type=std_logic lab=common_b}
T {minimum, two gates} 2060 1440 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1340 0 0 {name=Mcommonp l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1460 0 0 {name=Mcommonn l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2420 1310 2420 1280 {}
C {lab_pin.sym} 2420 1280 0 0 {name=l199 sig_type=std_logic lab=vdd}
N 2420 1340 2450 1340 {}
C {lab_pin.sym} 2450 1340 0 1 {name=l200 sig_type=std_logic lab=vdd}
N 2420 1490 2420 1520 {}
C {lab_pin.sym} 2420 1520 0 0 {name=l201 sig_type=std_logic lab=vss}
N 2420 1460 2450 1460 {}
C {lab_pin.sym} 2450 1460 0 1 {name=l202 sig_type=std_logic lab=vss}
N 2420 1370 2420 1400 {}
N 2420 1400 2420 1430 {}
N 2380 1340 2360 1340 {}
N 2360 1340 2360 1400 {}
N 2360 1400 2360 1460 {}
N 2360 1460 2380 1460 {}
N 2360 1400 2320 1400 {}
C {lab_pin.sym} 2320 1400 0 0 {name=l203 sig_type=std_logic lab=common_b}
N 2420 1400 2500 1400 {}
C {lab_pin.sym} 2500 1400 0 1 {name=l204 sig_type=std_logic lab=common}
T {common opens the g1 resets
about 200 ns into the auto-zero,
so their kick settles before
the sample (minimum size)} 2450 1300 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1740 0 0 {name=Mda l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1740 0 1 {name=Mdb l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1860 0 0 {name=Mdc l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1940 0 0 {name=Mdd l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 320 1710 320 1680 {}
N 320 1680 500 1680 {}
N 500 1680 500 1710 {}
C {lab_pin.sym} 320 1680 0 0 {name=l205 sig_type=std_logic lab=vdd}
N 320 1740 350 1740 {}
C {lab_pin.sym} 350 1740 0 1 {name=l206 sig_type=std_logic lab=vdd}
N 500 1740 470 1740 {}
C {lab_pin.sym} 470 1740 0 0 {name=l207 sig_type=std_logic lab=vdd}
N 320 1770 320 1800 {}
N 320 1800 500 1800 {}
N 500 1800 500 1770 {}
N 320 1800 320 1830 {}
N 320 1890 320 1910 {}
N 320 1970 320 2000 {}
C {lab_pin.sym} 320 2000 0 0 {name=l208 sig_type=std_logic lab=vss}
N 320 1860 350 1860 {}
C {lab_pin.sym} 350 1860 0 1 {name=l209 sig_type=std_logic lab=vss}
N 320 1940 350 1940 {}
C {lab_pin.sym} 350 1940 0 1 {name=l210 sig_type=std_logic lab=vss}
N 280 1740 260 1740 {}
N 260 1740 260 1800 {}
N 260 1800 260 1860 {}
N 260 1860 280 1860 {}
N 260 1800 220 1800 {}
C {lab_pin.sym} 220 1800 0 0 {name=l211 sig_type=std_logic lab=d}
N 540 1740 540 1640 {}
N 540 1640 180 1640 {}
N 180 1640 180 1940 {}
N 180 1940 280 1940 {}
N 180 1940 140 1940 {}
C {lab_pin.sym} 140 1940 0 0 {name=l212 sig_type=std_logic lab=en}
N 500 1800 600 1800 {}
C {lab_pin.sym} 600 1800 0 1 {name=l213 sig_type=std_logic lab=idle}
T {matched to the zero gate,
so both samples see
one gate delay} 560 1840 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1740 0 0 {name=Mstrobep l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1860 0 0 {name=Mstroben l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 1710 1020 1680 {}
C {lab_pin.sym} 1020 1680 0 0 {name=l214 sig_type=std_logic lab=vdd}
N 1020 1740 1050 1740 {}
C {lab_pin.sym} 1050 1740 0 1 {name=l215 sig_type=std_logic lab=vdd}
N 1020 1890 1020 1920 {}
C {lab_pin.sym} 1020 1920 0 0 {name=l216 sig_type=std_logic lab=vss}
N 1020 1860 1050 1860 {}
C {lab_pin.sym} 1050 1860 0 1 {name=l217 sig_type=std_logic lab=vss}
N 1020 1770 1020 1800 {}
N 1020 1800 1020 1830 {}
N 980 1740 960 1740 {}
N 960 1740 960 1800 {}
N 960 1800 960 1860 {}
N 960 1860 980 1860 {}
N 960 1800 920 1800 {}
C {lab_pin.sym} 920 1800 0 0 {name=l218 sig_type=std_logic lab=idle}
N 1020 1800 1100 1800 {}
C {lab_pin.sym} 1100 1800 0 1 {name=l219 sig_type=std_logic lab=strobe}
T {minimum} 1050 1700 0 0 0.22 0.22 {}
C {sg13g2_pr/rhigh.sym} 1300 1830 0 0 {name=Rdelay w=1u l=28u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1300 1760 1300 1800 {}
C {lab_pin.sym} 1300 1760 0 0 {name=l220 sig_type=std_logic lab=strobe}
N 1300 1860 1300 1900 {}
N 1300 1900 1400 1900 {}
C {lab_wire.sym} 1400 1900 0 0 {name=l221 sig_type=std_logic lab=delayed}
C {sg13g2_pr/cap_cmim.sym} 1400 1960 0 0 {name=Cdelay model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
N 1400 1900 1400 1930 {}
N 1400 1990 1400 2020 {}
C {lab_pin.sym} 1400 2020 0 0 {name=l222 sig_type=std_logic lab=vss}
N 1400 1900 1540 1900 {}
C {lab_pin.sym} 1540 1900 0 1 {name=l223 sig_type=std_logic lab=delayed}
T {38 kohm and 0.1 pF, an rc of the
same kinds as the stage loads,
so the strobe waits for the two
stages' delay at every corner} 1000 2020 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1740 0 0 {name=Mresetp l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1860 0 0 {name=Mresetn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1720 1710 1720 1680 {}
C {lab_pin.sym} 1720 1680 0 0 {name=l224 sig_type=std_logic lab=vdd}
N 1720 1740 1750 1740 {}
C {lab_pin.sym} 1750 1740 0 1 {name=l225 sig_type=std_logic lab=vdd}
N 1720 1890 1720 1920 {}
C {lab_pin.sym} 1720 1920 0 0 {name=l226 sig_type=std_logic lab=vss}
N 1720 1860 1750 1860 {}
C {lab_pin.sym} 1750 1860 0 1 {name=l227 sig_type=std_logic lab=vss}
N 1720 1770 1720 1800 {}
N 1720 1800 1720 1830 {}
N 1680 1740 1660 1740 {}
N 1660 1740 1660 1800 {}
N 1660 1800 1660 1860 {}
N 1660 1860 1680 1860 {}
N 1660 1800 1620 1800 {}
C {lab_pin.sym} 1620 1800 0 0 {name=l228 sig_type=std_logic lab=delayed}
N 1720 1800 1800 1800 {}
C {lab_pin.sym} 1800 1800 0 1 {name=l229 sig_type=std_logic lab=reset}
T {2 um for four
reset gates} 1750 1700 0 0 0.22 0.22 {}
