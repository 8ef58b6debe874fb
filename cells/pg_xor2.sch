v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pg_xor2: drawn by tools/schematic.py from cells/pg_xor2.py} 0 -140 0 0 0.4 0.4 {}
C {ipin.sym} -300 40 0 0 {name=p0 lab=a}
C {ipin.sym} -300 70 0 0 {name=p1 lab=b}
C {opin.sym} -300 100 0 0 {name=p2 lab=out}
C {iopin.sym} -300 130 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=M1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l_M1_d lab=nor_stack}
C {lab_pin.sym} -20 120 0 0 {name=l_M1_g lab=a}
C {lab_pin.sym} 20 90 0 1 {name=l_M1_s lab=vdd}
C {lab_pin.sym} 20 120 0 1 {name=l_M1_b lab=vdd}
T {l=0.45u w=0.6u ng=1 m=1
two in series, light internal load} -60 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 120 0 0 {name=M2
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 150 0 1 {name=l_M2_d lab=neither}
C {lab_pin.sym} 400 120 0 0 {name=l_M2_g lab=b}
C {lab_pin.sym} 440 90 0 1 {name=l_M2_s lab=nor_stack}
C {lab_pin.sym} 440 120 0 1 {name=l_M2_b lab=vdd}
T {l=0.45u w=0.6u ng=1 m=1
two in series, light internal load} 360 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 120 0 0 {name=M3
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 90 0 1 {name=l_M3_d lab=neither}
C {lab_pin.sym} 820 120 0 0 {name=l_M3_g lab=a}
C {lab_pin.sym} 860 150 0 1 {name=l_M3_s lab=vss}
C {lab_pin.sym} 860 120 0 1 {name=l_M3_b lab=vss}
T {l=0.45u w=0.3u ng=1 m=1
minimum hv device} 780 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 120 0 0 {name=M4
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 90 0 1 {name=l_M4_d lab=neither}
C {lab_pin.sym} 1240 120 0 0 {name=l_M4_g lab=b}
C {lab_pin.sym} 1280 150 0 1 {name=l_M4_s lab=vss}
C {lab_pin.sym} 1280 120 0 1 {name=l_M4_b lab=vss}
T {l=0.45u w=0.3u ng=1 m=1
minimum hv device} 1200 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 120 0 0 {name=M5
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 150 0 1 {name=l_M5_d lab=pull_up}
C {lab_pin.sym} 1660 120 0 0 {name=l_M5_g lab=a}
C {lab_pin.sym} 1700 90 0 1 {name=l_M5_s lab=vdd}
C {lab_pin.sym} 1700 120 0 1 {name=l_M5_b lab=vdd}
T {l=0.45u w=1.2u ng=1 m=1
two in series, doubled width} 1620 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 120 0 0 {name=M6
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 150 0 1 {name=l_M6_d lab=pull_up}
C {lab_pin.sym} 2080 120 0 0 {name=l_M6_g lab=b}
C {lab_pin.sym} 2120 90 0 1 {name=l_M6_s lab=vdd}
C {lab_pin.sym} 2120 120 0 1 {name=l_M6_b lab=vdd}
T {l=0.45u w=1.2u ng=1 m=1
two in series, doubled width} 2040 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 380 0 0 {name=M7
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l_M7_d lab=out}
C {lab_pin.sym} -20 380 0 0 {name=l_M7_g lab=neither}
C {lab_pin.sym} 20 350 0 1 {name=l_M7_s lab=pull_up}
C {lab_pin.sym} 20 380 0 1 {name=l_M7_b lab=vdd}
T {l=0.45u w=1.2u ng=1 m=1
two in series, doubled width} -60 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 380 0 0 {name=M8
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 350 0 1 {name=l_M8_d lab=out}
C {lab_pin.sym} 400 380 0 0 {name=l_M8_g lab=a}
C {lab_pin.sym} 440 410 0 1 {name=l_M8_s lab=and_stack}
C {lab_pin.sym} 440 380 0 1 {name=l_M8_b lab=vss}
T {l=0.45u w=0.6u ng=1 m=1
two in series, doubled width} 360 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 380 0 0 {name=M9
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 350 0 1 {name=l_M9_d lab=and_stack}
C {lab_pin.sym} 820 380 0 0 {name=l_M9_g lab=b}
C {lab_pin.sym} 860 410 0 1 {name=l_M9_s lab=vss}
C {lab_pin.sym} 860 380 0 1 {name=l_M9_b lab=vss}
T {l=0.45u w=0.6u ng=1 m=1
two in series, doubled width} 780 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 380 0 0 {name=M10
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 350 0 1 {name=l_M10_d lab=out}
C {lab_pin.sym} 1240 380 0 0 {name=l_M10_g lab=neither}
C {lab_pin.sym} 1280 410 0 1 {name=l_M10_s lab=vss}
C {lab_pin.sym} 1280 380 0 1 {name=l_M10_b lab=vss}
T {l=0.45u w=0.3u ng=1 m=1
minimum hv device} 1200 425 0 0 0.2 0.2 {}
C {capa.sym} 1680 380 0 0 {name=CW1
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 1680 350 0 0 {name=l_CW1_p lab=neither}
C {lab_pin.sym} 1680 410 0 0 {name=l_CW1_m lab=vss}
T {m=1 value=2f
estimated wire load} 1620 425 0 0 0.2 0.2 {}
C {capa.sym} 2100 380 0 0 {name=CW2
m=1
value=3f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 2100 350 0 0 {name=l_CW2_p lab=out}
C {lab_pin.sym} 2100 410 0 0 {name=l_CW2_m lab=vss}
T {m=1 value=3f
estimated wire load} 2040 425 0 0 0.2 0.2 {}
