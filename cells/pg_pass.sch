v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pg_pass: drawn by tools/schematic.py from cells/pg_pass.py} 0 -140 0 0 0.4 0.4 {}
T {out = sel and data: a transmission gate passes data while sel is high, and an NMOS} 0 -110 0 0 0.25 0.25 {}
T {holds out at vss while sel is low, so the output is always driven and no node floats} 0 -90 0 0 0.25 0.25 {}
C {ipin.sym} -300 80 0 0 {name=p0 lab=sel}
C {ipin.sym} -300 110 0 0 {name=p1 lab=sel_b}
C {ipin.sym} -300 140 0 0 {name=p2 lab=data}
C {opin.sym} -300 170 0 0 {name=p3 lab=out}
C {iopin.sym} -300 200 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 230 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=M1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l_M1_d lab=out}
C {lab_pin.sym} -20 160 0 0 {name=l_M1_g lab=sel}
C {lab_pin.sym} 20 190 0 1 {name=l_M1_s lab=data}
C {lab_pin.sym} 20 160 0 1 {name=l_M1_b lab=vss}
T {l=0.45u w=0.3u ng=1 m=1
minimum hv transmission gate} -60 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 160 0 0 {name=M2
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 190 0 1 {name=l_M2_d lab=out}
C {lab_pin.sym} 400 160 0 0 {name=l_M2_g lab=sel_b}
C {lab_pin.sym} 440 130 0 1 {name=l_M2_s lab=data}
C {lab_pin.sym} 440 160 0 1 {name=l_M2_b lab=vdd}
T {l=0.45u w=0.6u ng=1 m=1
twice the NMOS width for equal conductance} 360 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 160 0 0 {name=M3
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 130 0 1 {name=l_M3_d lab=out}
C {lab_pin.sym} 820 160 0 0 {name=l_M3_g lab=sel_b}
C {lab_pin.sym} 860 190 0 1 {name=l_M3_s lab=vss}
C {lab_pin.sym} 860 160 0 1 {name=l_M3_b lab=vss}
T {l=0.45u w=0.3u ng=1 m=1
holds out low while sel is low} 780 205 0 0 0.2 0.2 {}
C {capa.sym} 1260 160 0 0 {name=CW1
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 1260 130 0 0 {name=l_CW1_p lab=out}
C {lab_pin.sym} 1260 190 0 0 {name=l_CW1_m lab=vss}
T {m=1 value=2f
estimated wire load} 1200 205 0 0 0.2 0.2 {}
