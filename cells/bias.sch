v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -100 -220 0 0 0.6 0.6 {}
N -100 -80 120 -80 {lab=nbias}
N -100 100 120 100 {lab=vss}
N 20 -30 20 -80 {lab=nbias}
N -20 0 -40 0 {lab=nbias}
N -40 0 -40 -60 {lab=nbias}
N -40 -60 20 -60 {lab=nbias}
N 20 30 20 100 {lab=vss}
N 20 0 40 0 {lab=vss}
N 40 0 40 100 {lab=vss}
N 120 -50 120 -80 {lab=nbias}
N 120 10 120 100 {lab=vss}
C {iopin.sym} -100 -80 0 1 {name=p1 lab=nbias}
C {iopin.sym} -100 100 0 1 {name=p2 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {unit mirror master, long for
matching and output resistance} -260 -20 0 0 0.2 0.2 {}
C {capa.sym} 120 -20 0 0 {name=C1
m=1
value=50f
footprint=none
device=wire_estimate}
T {estimate, bias line
to every block} 150 -40 0 0 0.2 0.2 {}
