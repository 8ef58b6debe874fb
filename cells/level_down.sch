v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_down} -300 -460 0 0 0.6 0.6 {}
T {out follows in, the first gate takes the vdd swing.} -300 -400 0 0 0.25 0.25 {}
N -300 -300 160 -300 {lab=vdd_core}
N -300 200 160 200 {lab=vss}
N -300 -50 -220 -50 {lab=in}
N -220 -200 -220 100 {lab=in}
N -180 -230 -180 -300 {lab=vdd_core}
N -180 -200 -160 -200 {lab=vdd_core}
N -160 -200 -160 -300 {lab=vdd_core}
N -180 -170 -180 70 {lab=in_b}
N -180 130 -180 200 {lab=vss}
N -180 100 -160 100 {lab=vss}
N -160 100 -160 200 {lab=vss}
N -180 -50 -20 -50 {lab=in_b}
N -20 -200 -20 100 {lab=in_b}
N 20 -230 20 -300 {lab=vdd_core}
N 20 -200 40 -200 {lab=vdd_core}
N 40 -200 40 -300 {lab=vdd_core}
N 20 -170 20 70 {lab=out}
N 20 130 20 200 {lab=vss}
N 20 100 40 100 {lab=vss}
N 40 100 40 200 {lab=vss}
N 20 -50 160 -50 {lab=out}
N 100 -10 100 -50 {lab=out}
N 100 50 100 200 {lab=vss}
C {ipin.sym} -300 -50 0 0 {name=p1 lab=in}
C {opin.sym} 160 -50 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -300 0 1 {name=p3 lab=vdd_core}
C {iopin.sym} -300 200 0 1 {name=p4 lab=vss}
C {lab_wire.sym} -100 -50 0 0 {name=l1 lab=in_b}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -200 0 0 {name=M1
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {first inverter,
gate sees vdd} -300 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 100 0 0 {name=M2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {first inverter,
gate sees vdd} -300 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M3
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {drives the controller
input and wire} 60 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {drives the controller
input and wire} 60 140 0 0 0.2 0.2 {}
C {capa.sym} 100 20 0 0 {name=C1
m=1
value=5f
footprint=none
device=wire_estimate}
T {estimate, wire load} 130 -20 0 0 0.2 0.2 {}
