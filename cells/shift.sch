v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 1 {name=p0 lab=vdd}
C {iopin.sym} -300 100 0 1 {name=p1 lab=dvdd}
C {iopin.sym} -300 600 0 1 {name=p2 lab=vss}
C {iopin.sym} -300 300 0 1 {name=p3 lab=in}
C {iopin.sym} 1120 300 0 0 {name=p4 lab=out}
C {iopin.sym} 1420 300 0 0 {name=p5 lab=out_b}
N -300 0 1420 0 {}
N -300 600 1420 600 {}
N -300 100 20 100 {}
T {input inverter} -260 -200 0 0 0.5 0.5 {}
T {latch} 420 -200 0 0 0.5 0.5 {}
T {output buffers} 980 -200 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=Mip w=4u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 200 60 200 {}
C {lab_pin.sym} 60 200 0 1 {name=l1 lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=Min w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 400 60 400 {}
C {lab_pin.sym} 60 400 0 1 {name=l2 lab=vss}
N 20 170 20 100 {}
N 20 430 20 600 {}
N 20 230 20 300 {}
N 20 300 20 370 {}
N 20 300 140 300 {}
C {lab_pin.sym} 140 300 0 1 {name=l3 lab=in_b}
N -20 200 -20 300 {}
N -20 300 -20 400 {}
N -20 300 -300 300 {}
T {pull-up four times the pull-down
width for an even threshold
at the hv devices' 1.08 V drive} -320 140 0 0 0.22 0.22 {}
T {minimum width} -220 440 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=Mp1 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 420 200 460 200 {}
C {lab_pin.sym} 460 200 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=Mn1 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 400 460 400 {}
C {lab_pin.sym} 460 400 0 1 {name=l5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 200 0 0 {name=Mp2 w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 720 200 760 200 {}
C {lab_pin.sym} 760 200 0 1 {name=l6 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 400 0 0 {name=Mn2 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 720 400 760 400 {}
C {lab_pin.sym} 760 400 0 1 {name=l7 lab=vss}
N 420 170 420 0 {}
N 420 430 420 600 {}
N 720 170 720 0 {}
N 720 430 720 600 {}
N 420 230 420 300 {}
N 420 300 420 370 {}
N 720 230 720 300 {}
N 720 300 720 370 {}
N 420 300 560 300 {}
N 560 300 560 200 {}
N 560 200 680 200 {}
C {lab_wire.sym} 500 300 0 0 {name=l8 lab=a}
N 720 300 840 300 {}
C {lab_wire.sym} 800 300 0 0 {name=l9 lab=b}
N 380 200 340 200 {}
C {lab_pin.sym} 340 200 0 0 {name=l10 lab=b}
N 380 400 340 400 {}
C {lab_pin.sym} 340 400 0 0 {name=l11 lab=in}
N 680 400 640 400 {}
C {lab_pin.sym} 640 400 0 0 {name=l12 lab=in_b}
T {weak load, l=1u keeps it far
below the pull-down; twice Mp2
so that with no input drive the
latch rests with out low, and
source stepping meets no
symmetric point; rise and fall
then match better} 290 90 0 1 0.22 0.22 {}
T {four times Mp1's width,
wins at ss_hot where the
hv nmos has least drive
from dvdd} 240 470 0 1 0.22 0.22 {}
T {weak load, l=1u, half
of Mp1} 780 90 0 0 0.22 0.22 {}
T {matches Mn1} 780 470 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 200 0 0 {name=Mop w=3u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1020 200 1060 200 {}
C {lab_pin.sym} 1060 200 0 1 {name=l13 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=Mon w=1.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 400 1060 400 {}
C {lab_pin.sym} 1060 400 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 200 0 0 {name=Mobp w=3u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1320 200 1360 200 {}
C {lab_pin.sym} 1360 200 0 1 {name=l15 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 400 0 0 {name=Mobn w=1.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 400 1360 400 {}
C {lab_pin.sym} 1360 400 0 1 {name=l16 lab=vss}
N 1020 170 1020 0 {}
N 1020 430 1020 600 {}
N 1020 230 1020 300 {}
N 1020 300 1020 370 {}
N 980 200 980 300 {}
N 980 300 980 400 {}
N 1320 170 1320 0 {}
N 1320 430 1320 600 {}
N 1320 230 1320 300 {}
N 1320 300 1320 370 {}
N 1280 200 1280 300 {}
N 1280 300 1280 400 {}
N 980 300 940 300 {}
C {lab_pin.sym} 940 300 0 0 {name=l17 lab=a}
N 1280 300 1240 300 {}
C {lab_pin.sym} 1240 300 0 0 {name=l18 lab=b}
N 1020 300 1120 300 {}
N 1320 300 1420 300 {}
T {about 1 ns edges
into 50 fF of
switch gates} 1060 90 0 0 0.22 0.22 {}
T {rise and fall
matched in 50 fF} 1060 470 0 0 0.22 0.22 {}
T {as Mop} 1360 90 0 0 0.22 0.22 {}
T {as Mon} 1360 470 0 0 0.22 0.22 {}
