v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 1 {name=p0 lab=vdd}
C {iopin.sym} -300 600 0 1 {name=p2 lab=vss}
C {iopin.sym} -300 300 0 1 {name=p3 lab=in}
C {iopin.sym} 820 300 0 0 {name=p4 lab=out}
N -300 0 820 0 {}
N -300 600 820 600 {}
T {input against pull-up} -260 -200 0 0 0.5 0.5 {}
T {output inverter} 420 -200 0 0 0.5 0.5 {}
C {sg13g2_pr/rhigh.sym} 20 150 0 0 {name=Rpu w=0.5u l=34u model=rhigh body=vss spiceprefix=X b=9 m=1}
N 20 120 20 0 {}
N 0 150 -40 150 {}
C {lab_pin.sym} -40 150 0 0 {name=l1 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=Min w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 400 60 400 {}
C {lab_pin.sym} 60 400 0 1 {name=l2 lab=vss}
N 20 430 20 600 {}
N 20 180 20 300 {}
N 20 300 20 370 {}
N 20 300 140 300 {}
C {lab_pin.sym} 140 300 0 1 {name=l3 lab=a}
N -20 400 -120 400 {}
N -120 400 -120 300 {}
N -120 300 -300 300 {}
T {about 1 Mohm in ten 34 um legs,
2.2 to 4.4 uA over the corners
while the bit is high; no latch,
so every code has one operating
point and the node starts from
a resistor, not a current} 60 60 0 0 0.22 0.22 {}
T {holds a at 5 to 46 mV
(ss_hot the most) from the
logic's 1.08 to 1.32 V} 60 440 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=Mop w=3u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 420 200 460 200 {}
C {lab_pin.sym} 460 200 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=Mon w=1.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 400 460 400 {}
C {lab_pin.sym} 460 400 0 1 {name=l5 lab=vss}
N 420 170 420 0 {}
N 420 430 420 600 {}
N 420 230 420 300 {}
N 420 300 420 370 {}
N 380 200 380 300 {}
N 380 300 380 400 {}
N 380 300 340 300 {}
C {lab_pin.sym} 340 300 0 0 {name=l6 lab=a}
N 420 300 820 300 {}
T {as the latch shifter's
output buffer, into the
DAC's switch gates} 460 90 0 0 0.22 0.22 {}
T {half Mop's width, as in
the latch shifter's buffer;
the cell switches within 29 ns,
far inside the 6.4 us to the
next sample} 460 470 0 0 0.22 0.22 {}
