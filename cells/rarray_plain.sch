v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 120 -200 0 0 {name=p0 lab=a0}
C {iopin.sym} 480 -200 0 0 {name=p1 lab=a1}
C {iopin.sym} 840 -200 0 0 {name=p2 lab=a2}
C {iopin.sym} 1200 -200 0 0 {name=p3 lab=a3}
C {iopin.sym} 1560 -200 0 0 {name=p4 lab=a4}
C {iopin.sym} 1920 -200 0 0 {name=p5 lab=a5}
C {iopin.sym} 2280 -200 0 0 {name=p6 lab=a6}
C {iopin.sym} 2640 -200 0 0 {name=p7 lab=a7}
C {iopin.sym} 120 200 0 0 {name=p8 lab=b0}
C {iopin.sym} 480 200 0 0 {name=p9 lab=b1}
C {iopin.sym} 840 200 0 0 {name=p10 lab=b2}
C {iopin.sym} 1200 200 0 0 {name=p11 lab=b3}
C {iopin.sym} 1560 200 0 0 {name=p12 lab=b4}
C {iopin.sym} 1920 200 0 0 {name=p13 lab=b5}
C {iopin.sym} 2280 200 0 0 {name=p14 lab=b6}
C {iopin.sym} 2640 200 0 0 {name=p15 lab=b7}
C {iopin.sym} -60 260 0 1 {name=p16 lab=vg}
C {iopin.sym} 260 0 0 0 {name=p17 lab=vss}
T {rarray_plain: the eight resistor cells as plain transistors on one fixed gate voltage vg, for the comparison copy. Typed out by cells/rarray.py. Edit the script rather than this file.} -400 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -100 0 0 {name=M0a w=9u l=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=M0b w=9u l=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 -70 120 70 {}
C {lab_wire.sym} 120 0 0 0 {name=l1 lab=mid0}
N 80 -100 80 100 {}
N 120 -100 200 -100 {}
N 200 -100 200 100 {}
N 200 100 120 100 {}
N 120 -130 120 -200 {}
N 120 130 120 200 {}
N 80 100 80 260 {}
T {cell 0} 60 -300 0 0 0.3 0.3 {}
N 200 0 260 0 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -100 0 0 {name=M1a w=9u l=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 100 0 0 {name=M1b w=9u l=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 480 -70 480 70 {}
C {lab_wire.sym} 480 0 0 0 {name=l2 lab=mid1}
N 440 -100 440 100 {}
N 480 -100 560 -100 {}
N 560 -100 560 100 {}
N 560 100 480 100 {}
N 480 -130 480 -200 {}
N 480 130 480 200 {}
N 440 100 440 260 {}
T {cell 1} 420 -300 0 0 0.3 0.3 {}
C {lab_pin.sym} 560 0 0 1 {name=l3 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -100 0 0 {name=M2a w=9u l=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 100 0 0 {name=M2b w=9u l=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 840 -70 840 70 {}
C {lab_wire.sym} 840 0 0 0 {name=l4 lab=mid2}
N 800 -100 800 100 {}
N 840 -100 920 -100 {}
N 920 -100 920 100 {}
N 920 100 840 100 {}
N 840 -130 840 -200 {}
N 840 130 840 200 {}
N 800 100 800 260 {}
T {cell 2} 780 -300 0 0 0.3 0.3 {}
C {lab_pin.sym} 920 0 0 1 {name=l5 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -100 0 0 {name=M3a w=9u l=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 100 0 0 {name=M3b w=9u l=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1200 -70 1200 70 {}
C {lab_wire.sym} 1200 0 0 0 {name=l6 lab=mid3}
N 1160 -100 1160 100 {}
N 1200 -100 1280 -100 {}
N 1280 -100 1280 100 {}
N 1280 100 1200 100 {}
N 1200 -130 1200 -200 {}
N 1200 130 1200 200 {}
N 1160 100 1160 260 {}
T {cell 3} 1140 -300 0 0 0.3 0.3 {}
C {lab_pin.sym} 1280 0 0 1 {name=l7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 -100 0 0 {name=M4a w=9u l=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 100 0 0 {name=M4b w=9u l=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1560 -70 1560 70 {}
C {lab_wire.sym} 1560 0 0 0 {name=l8 lab=mid4}
N 1520 -100 1520 100 {}
N 1560 -100 1640 -100 {}
N 1640 -100 1640 100 {}
N 1640 100 1560 100 {}
N 1560 -130 1560 -200 {}
N 1560 130 1560 200 {}
N 1520 100 1520 260 {}
T {cell 4} 1500 -300 0 0 0.3 0.3 {}
C {lab_pin.sym} 1640 0 0 1 {name=l9 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -100 0 0 {name=M5a w=9u l=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 100 0 0 {name=M5b w=9u l=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1920 -70 1920 70 {}
C {lab_wire.sym} 1920 0 0 0 {name=l10 lab=mid5}
N 1880 -100 1880 100 {}
N 1920 -100 2000 -100 {}
N 2000 -100 2000 100 {}
N 2000 100 1920 100 {}
N 1920 -130 1920 -200 {}
N 1920 130 1920 200 {}
N 1880 100 1880 260 {}
T {cell 5} 1860 -300 0 0 0.3 0.3 {}
C {lab_pin.sym} 2000 0 0 1 {name=l11 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 -100 0 0 {name=M6a w=9u l=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 100 0 0 {name=M6b w=9u l=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2280 -70 2280 70 {}
C {lab_wire.sym} 2280 0 0 0 {name=l12 lab=mid6}
N 2240 -100 2240 100 {}
N 2280 -100 2360 -100 {}
N 2360 -100 2360 100 {}
N 2360 100 2280 100 {}
N 2280 -130 2280 -200 {}
N 2280 130 2280 200 {}
N 2240 100 2240 260 {}
T {cell 6} 2220 -300 0 0 0.3 0.3 {}
C {lab_pin.sym} 2360 0 0 1 {name=l13 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 -100 0 0 {name=M7a w=9u l=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 100 0 0 {name=M7b w=9u l=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2640 -70 2640 70 {}
C {lab_wire.sym} 2640 0 0 0 {name=l14 lab=mid7}
N 2600 -100 2600 100 {}
N 2640 -100 2720 -100 {}
N 2720 -100 2720 100 {}
N 2720 100 2640 100 {}
N 2640 -130 2640 -200 {}
N 2640 130 2640 200 {}
N 2600 100 2600 260 {}
T {cell 7} 2580 -300 0 0 0.3 0.3 {}
C {lab_pin.sym} 2720 0 0 1 {name=l15 lab=vss}
N -60 260 2600 260 {}
T {Two series halves of a 15 um
channel, 9 um wide so the
conductance suits 10 pF and
20 pF at 300 kHz; 135 um^2
in all for vt matching.} -400 -240 0 0 0.2 0.2 {}
