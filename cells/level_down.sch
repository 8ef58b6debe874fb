v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_down: drawn by tools/schematic.py from cells/level_down.py} 0 -140 0 0 0.4 0.4 {}
T {out follows in, the first gate takes the vdd swing} 0 -110 0 0 0.25 0.25 {}
C {ipin.sym} -300 60 0 0 {name=p0 lab=in}
C {opin.sym} -300 90 0 0 {name=p1 lab=out}
C {iopin.sym} -300 120 0 0 {name=p2 lab=vdd_core}
C {iopin.sym} -300 150 0 0 {name=p3 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 140 0 0 {name=M1
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l_M1_d lab=in_b}
C {lab_pin.sym} -20 140 0 0 {name=l_M1_g lab=in}
C {lab_pin.sym} 20 110 0 1 {name=l_M1_s lab=vdd_core}
C {lab_pin.sym} 20 140 0 1 {name=l_M1_b lab=vdd_core}
T {l=0.4u w=1u ng=1 m=1
first inverter, gate sees vdd} -60 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 140 0 0 {name=M2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 110 0 1 {name=l_M2_d lab=in_b}
C {lab_pin.sym} 400 140 0 0 {name=l_M2_g lab=in}
C {lab_pin.sym} 440 170 0 1 {name=l_M2_s lab=vss}
C {lab_pin.sym} 440 140 0 1 {name=l_M2_b lab=vss}
T {l=0.45u w=0.5u ng=1 m=1
first inverter, gate sees vdd} 360 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 140 0 0 {name=M3
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l_M3_d lab=out}
C {lab_pin.sym} 820 140 0 0 {name=l_M3_g lab=in_b}
C {lab_pin.sym} 860 110 0 1 {name=l_M3_s lab=vdd_core}
C {lab_pin.sym} 860 140 0 1 {name=l_M3_b lab=vdd_core}
T {l=0.4u w=2u ng=1 m=1
drives the controller input and wire} 780 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 140 0 0 {name=M4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 110 0 1 {name=l_M4_d lab=out}
C {lab_pin.sym} 1240 140 0 0 {name=l_M4_g lab=in_b}
C {lab_pin.sym} 1280 170 0 1 {name=l_M4_s lab=vss}
C {lab_pin.sym} 1280 140 0 1 {name=l_M4_b lab=vss}
T {l=0.45u w=1u ng=1 m=1
drives the controller input and wire} 1200 185 0 0 0.2 0.2 {}
C {capa.sym} 1680 140 0 0 {name=C1
m=1
value=5f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 1680 110 0 0 {name=l_C1_p lab=out}
C {lab_pin.sym} 1680 170 0 0 {name=l_C1_m lab=vss}
T {m=1 value=5f
estimated wire load} 1620 185 0 0 0.2 0.2 {}
