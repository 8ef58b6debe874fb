v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_up: drawn by tools/schematic.py from cells/level_up.py} 0 -140 0 0 0.4 0.4 {}
T {out follows in, out_b is its complement, both at vdd levels} 0 -110 0 0 0.25 0.25 {}
C {ipin.sym} -300 60 0 0 {name=p0 lab=in}
C {opin.sym} -300 90 0 0 {name=p1 lab=out}
C {opin.sym} -300 120 0 0 {name=p2 lab=out_b}
C {iopin.sym} -300 150 0 0 {name=p3 lab=vdd_core}
C {iopin.sym} -300 180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 210 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 140 0 0 {name=M1
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l_M1_d lab=in_b}
C {lab_pin.sym} -20 140 0 0 {name=l_M1_g lab=in}
C {lab_pin.sym} 20 110 0 1 {name=l_M1_s lab=vdd_core}
C {lab_pin.sym} 20 140 0 1 {name=l_M1_b lab=vdd_core}
T {l=0.4u w=2u ng=1 m=1
core inverter, fast rise at 1.08 v} -60 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 140 0 0 {name=M2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 110 0 1 {name=l_M2_d lab=in_b}
C {lab_pin.sym} 400 140 0 0 {name=l_M2_g lab=in}
C {lab_pin.sym} 440 170 0 1 {name=l_M2_s lab=vss}
C {lab_pin.sym} 440 140 0 1 {name=l_M2_b lab=vss}
T {l=0.45u w=1u ng=1 m=1
core inverter, drives one pull-down} 360 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 140 0 0 {name=M3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 110 0 1 {name=l_M3_d lab=node_b}
C {lab_pin.sym} 820 140 0 0 {name=l_M3_g lab=in}
C {lab_pin.sym} 860 170 0 1 {name=l_M3_s lab=vss}
C {lab_pin.sym} 860 140 0 1 {name=l_M3_b lab=vss}
T {l=0.45u w=2u ng=1 m=1
pull-down, wins at 1.08 v and -40 c} 780 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 140 0 0 {name=M4
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 110 0 1 {name=l_M4_d lab=node}
C {lab_pin.sym} 1240 140 0 0 {name=l_M4_g lab=in_b}
C {lab_pin.sym} 1280 170 0 1 {name=l_M4_s lab=vss}
C {lab_pin.sym} 1280 140 0 1 {name=l_M4_b lab=vss}
T {l=0.45u w=2u ng=1 m=1
pull-down, wins at 1.08 v and -40 c} 1200 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 140 0 0 {name=M5
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l_M5_d lab=node_b}
C {lab_pin.sym} 1660 140 0 0 {name=l_M5_g lab=node}
C {lab_pin.sym} 1700 110 0 1 {name=l_M5_s lab=vdd}
C {lab_pin.sym} 1700 140 0 1 {name=l_M5_b lab=vdd}
T {l=0.5u w=0.3u ng=1 m=1
weak pull-up, small gate, little coupling} 1620 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 140 0 0 {name=M6
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l_M6_d lab=node}
C {lab_pin.sym} 2080 140 0 0 {name=l_M6_g lab=node_b}
C {lab_pin.sym} 2120 110 0 1 {name=l_M6_s lab=vdd}
C {lab_pin.sym} 2120 140 0 1 {name=l_M6_b lab=vdd}
T {l=0.5u w=0.3u ng=1 m=1
weak pull-up, small gate, little coupling} 2040 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=M7
l=0.4u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l_M7_d lab=out}
C {lab_pin.sym} -20 400 0 0 {name=l_M7_g lab=node_b}
C {lab_pin.sym} 20 370 0 1 {name=l_M7_s lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l_M7_b lab=vdd}
T {l=0.4u w=1.2u ng=1 m=1
30 ff load within 1.5 ns} -60 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 400 0 0 {name=M8
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 370 0 1 {name=l_M8_d lab=out}
C {lab_pin.sym} 400 400 0 0 {name=l_M8_g lab=node_b}
C {lab_pin.sym} 440 430 0 1 {name=l_M8_s lab=vss}
C {lab_pin.sym} 440 400 0 1 {name=l_M8_b lab=vss}
T {l=0.45u w=0.6u ng=1 m=1
30 ff load within 1.5 ns} 360 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 400 0 0 {name=M9
l=0.4u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 430 0 1 {name=l_M9_d lab=out_b}
C {lab_pin.sym} 820 400 0 0 {name=l_M9_g lab=node}
C {lab_pin.sym} 860 370 0 1 {name=l_M9_s lab=vdd}
C {lab_pin.sym} 860 400 0 1 {name=l_M9_b lab=vdd}
T {l=0.4u w=1.2u ng=1 m=1
30 ff load within 1.5 ns} 780 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 400 0 0 {name=M10
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 370 0 1 {name=l_M10_d lab=out_b}
C {lab_pin.sym} 1240 400 0 0 {name=l_M10_g lab=node}
C {lab_pin.sym} 1280 430 0 1 {name=l_M10_s lab=vss}
C {lab_pin.sym} 1280 400 0 1 {name=l_M10_b lab=vss}
T {l=0.45u w=0.6u ng=1 m=1
30 ff load within 1.5 ns} 1200 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 400 0 0 {name=C1
model=cap_cmim
w=1.6e-6
l=1.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1680 370 0 0 {name=l_C1_c0 lab=node}
C {lab_pin.sym} 1680 430 0 0 {name=l_C1_c1 lab=in}
T {w=1.6e-6 l=1.6e-6 m=1
rising in lifts node while M4 turns off} 1620 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 400 0 0 {name=C2
model=cap_cmim
w=1.6e-6
l=1.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2100 370 0 0 {name=l_C2_c0 lab=node_b}
C {lab_pin.sym} 2100 430 0 0 {name=l_C2_c1 lab=in_b}
T {w=1.6e-6 l=1.6e-6 m=1
rising in_b lifts node_b while M3 turns off} 2040 445 0 0 0.2 0.2 {}
C {capa.sym} 0 660 0 0 {name=C3
m=1
value=3f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 0 630 0 0 {name=l_C3_p lab=out}
C {lab_pin.sym} 0 690 0 0 {name=l_C3_m lab=vss}
T {m=1 value=3f
estimated wire load} -60 705 0 0 0.2 0.2 {}
C {capa.sym} 420 660 0 0 {name=C4
m=1
value=3f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 420 630 0 0 {name=l_C4_p lab=out_b}
C {lab_pin.sym} 420 690 0 0 {name=l_C4_m lab=vss}
T {m=1 value=3f
estimated wire load} 360 705 0 0 0.2 0.2 {}
