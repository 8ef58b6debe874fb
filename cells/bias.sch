v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: drawn by tools/schematic.py from cells/bias.py} 0 -140 0 0 0.4 0.4 {}
C {iopin.sym} -300 40 0 0 {name=p0 lab=nbias}
C {iopin.sym} -300 70 0 0 {name=p1 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=M1
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l_M1_d lab=nbias}
C {lab_pin.sym} -20 120 0 0 {name=l_M1_g lab=nbias}
C {lab_pin.sym} 20 150 0 1 {name=l_M1_s lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l_M1_b lab=vss}
T {l=4u w=1u ng=1 m=1
unit mirror master, long for matching and output resistance} -60 165 0 0 0.2 0.2 {}
C {capa.sym} 420 120 0 0 {name=C1
m=1
value=50f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 420 90 0 0 {name=l_C1_p lab=nbias}
C {lab_pin.sym} 420 150 0 0 {name=l_C1_m lab=vss}
T {m=1 value=50f
estimated bias line to every block} 360 165 0 0 0.2 0.2 {}
