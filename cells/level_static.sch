v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_static: drawn by tools/schematic.py from cells/level_static.py} 0 -140 0 0 0.4 0.4 {}
T {out follows in, out_b is its complement, both at vdd levels} 0 -110 0 0 0.25 0.25 {}
T {for static inputs only, the outputs are the latch nodes without buffers} 0 -90 0 0 0.25 0.25 {}
C {ipin.sym} -300 80 0 0 {name=p0 lab=in}
C {opin.sym} -300 110 0 0 {name=p1 lab=out}
C {opin.sym} -300 140 0 0 {name=p2 lab=out_b}
C {iopin.sym} -300 170 0 0 {name=p3 lab=vdd_core}
C {iopin.sym} -300 200 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 230 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=M1
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l_M1_d lab=in_b}
C {lab_pin.sym} -20 160 0 0 {name=l_M1_g lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l_M1_s lab=vdd_core}
C {lab_pin.sym} 20 160 0 1 {name=l_M1_b lab=vdd_core}
T {l=0.4u w=0.6u ng=1 m=1
core inverter, static, drives one gate} -60 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 160 0 0 {name=M2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 130 0 1 {name=l_M2_d lab=in_b}
C {lab_pin.sym} 400 160 0 0 {name=l_M2_g lab=in}
C {lab_pin.sym} 440 190 0 1 {name=l_M2_s lab=vss}
C {lab_pin.sym} 440 160 0 1 {name=l_M2_b lab=vss}
T {l=0.45u w=0.3u ng=1 m=1
core inverter, static, drives one gate} 360 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 160 0 0 {name=M3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 130 0 1 {name=l_M3_d lab=out_b}
C {lab_pin.sym} 820 160 0 0 {name=l_M3_g lab=in}
C {lab_pin.sym} 860 190 0 1 {name=l_M3_s lab=vss}
C {lab_pin.sym} 860 160 0 1 {name=l_M3_b lab=vss}
T {l=0.45u w=1u ng=1 m=1
pull-down, wins at 1.08 v and -40 c} 780 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 160 0 0 {name=M4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 130 0 1 {name=l_M4_d lab=out}
C {lab_pin.sym} 1240 160 0 0 {name=l_M4_g lab=in_b}
C {lab_pin.sym} 1280 190 0 1 {name=l_M4_s lab=vss}
C {lab_pin.sym} 1280 160 0 1 {name=l_M4_b lab=vss}
T {l=0.45u w=1u ng=1 m=1
pull-down, wins at 1.08 v and -40 c} 1200 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 160 0 0 {name=M5
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 190 0 1 {name=l_M5_d lab=out_b}
C {lab_pin.sym} 1660 160 0 0 {name=l_M5_g lab=out}
C {lab_pin.sym} 1700 130 0 1 {name=l_M5_s lab=vdd}
C {lab_pin.sym} 1700 160 0 1 {name=l_M5_b lab=vdd}
T {l=1u w=0.3u ng=1 m=1
weak pull-up, holds the tap gates at vdd} 1620 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 160 0 0 {name=M6
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 190 0 1 {name=l_M6_d lab=out}
C {lab_pin.sym} 2080 160 0 0 {name=l_M6_g lab=out_b}
C {lab_pin.sym} 2120 130 0 1 {name=l_M6_s lab=vdd}
C {lab_pin.sym} 2120 160 0 1 {name=l_M6_b lab=vdd}
T {l=1u w=0.3u ng=1 m=1
weak pull-up, holds the tap gates at vdd} 2040 205 0 0 0.2 0.2 {}
