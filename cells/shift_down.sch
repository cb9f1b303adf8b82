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
C {iopin.sym} 620 300 0 0 {name=p4 lab=out}
N -300 0 620 0 {}
N -300 600 620 600 {}
N -300 100 420 100 {}
T {inverter at vdd} -260 -200 0 0 0.5 0.5 {}
T {inverter at dvdd} 300 -200 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=Mp1 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 200 60 200 {}
C {lab_pin.sym} 60 200 0 1 {name=l1 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=Mn1 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 400 60 400 {}
C {lab_pin.sym} 60 400 0 1 {name=l2 lab=vss}
N 20 170 20 0 {}
N 20 430 20 600 {}
N 20 230 20 300 {}
N 20 300 20 370 {}
N -20 200 -20 300 {}
N -20 300 -20 400 {}
N -20 300 -300 300 {}
N 20 300 380 300 {}
C {lab_wire.sym} 200 300 0 0 {name=l3 lab=mid}
T {small, it drives
one gate pair} -60 130 0 1 0.22 0.22 {}
T {minimum width} -60 450 0 1 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=Mp2 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 420 200 460 200 {}
C {lab_pin.sym} 460 200 0 1 {name=l4 lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=Mn2 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 400 460 400 {}
C {lab_pin.sym} 460 400 0 1 {name=l5 lab=vss}
N 420 170 420 100 {}
N 420 430 420 600 {}
N 420 230 420 300 {}
N 420 300 420 370 {}
N 380 200 380 300 {}
N 380 300 380 400 {}
N 420 300 620 300 {}
T {four times the nmos width
for its weak 1.08 V drive;
its gate at vdd holds it off} 460 130 0 0 0.22 0.22 {}
T {gate at vdd levels,
full drive} 460 450 0 0 0.22 0.22 {}
