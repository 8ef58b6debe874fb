v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_cell: drawn by tools/schematic.py from cells/delay_cell.py} 0 -140 0 0 0.4 0.4 {}
T {each edge is delayed by one starved discharge at 2 uA, with no regenerative node} 0 -110 0 0 0.25 0.25 {}
T {both ramps are read by equal plain inverters at mid-rail, so rise and fall delays match} 0 -90 0 0 0.25 0.25 {}
C {ipin.sym} -300 80 0 0 {name=p0 lab=in}
C {opin.sym} -300 110 0 0 {name=p1 lab=out}
C {ipin.sym} -300 140 0 0 {name=p2 lab=nbias}
C {iopin.sym} -300 170 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=M1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l_M1_d lab=in_b}
C {lab_pin.sym} -20 160 0 0 {name=l_M1_g lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l_M1_s lab=vdd}
C {lab_pin.sym} 20 160 0 1 {name=l_M1_b lab=vdd}
T {l=0.45u w=0.6u ng=1 m=1
sharp edge for the first ramp} -60 205 0 0 0.2 0.2 {}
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
minimum hv device} 360 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 160 0 0 {name=M3
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 190 0 1 {name=l_M3_d lab=ramp_a}
C {lab_pin.sym} 820 160 0 0 {name=l_M3_g lab=in_b}
C {lab_pin.sym} 860 130 0 1 {name=l_M3_s lab=vdd}
C {lab_pin.sym} 860 160 0 1 {name=l_M3_b lab=vdd}
T {l=0.45u w=0.3u ng=1 m=1
fast precharge of the ramp node} 780 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 160 0 0 {name=M4
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 130 0 1 {name=l_M4_d lab=ramp_a}
C {lab_pin.sym} 1240 160 0 0 {name=l_M4_g lab=in_b}
C {lab_pin.sym} 1280 190 0 1 {name=l_M4_s lab=tail_a}
C {lab_pin.sym} 1280 160 0 1 {name=l_M4_b lab=vss}
T {l=0.45u w=0.3u ng=1 m=1
switch above the bias units} 1200 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 160 0 0 {name=M5
l=4u
w=1u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 130 0 1 {name=l_M5_d lab=tail_a}
C {lab_pin.sym} 1660 160 0 0 {name=l_M5_g lab=nbias}
C {lab_pin.sym} 1700 190 0 1 {name=l_M5_s lab=vss}
C {lab_pin.sym} 1700 160 0 1 {name=l_M5_b lab=vss}
T {l=4u w=1u ng=1 m=2
two units, 2 uA sets the ramp} 1620 205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 160 0 0 {name=C1
model=cap_cmim
w=1.2e-6
l=1.2e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2100 130 0 0 {name=l_C1_c0 lab=ramp_a}
C {lab_pin.sym} 2100 190 0 0 {name=l_C1_c1 lab=vss}
T {w=1.2e-6 l=1.2e-6 m=1
2.2 fF, sets the ramp against corner-dependent gate loads} 2040 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 420 0 0 {name=M6
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l_M6_d lab=read_a}
C {lab_pin.sym} -20 420 0 0 {name=l_M6_g lab=ramp_a}
C {lab_pin.sym} 20 390 0 1 {name=l_M6_s lab=vdd}
C {lab_pin.sym} 20 420 0 1 {name=l_M6_b lab=vdd}
T {l=0.45u w=1.2u ng=1 m=1
same reader as the output, equal ramp load} -60 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 420 0 0 {name=M7
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 390 0 1 {name=l_M7_d lab=read_a}
C {lab_pin.sym} 400 420 0 0 {name=l_M7_g lab=ramp_a}
C {lab_pin.sym} 440 450 0 1 {name=l_M7_s lab=vss}
C {lab_pin.sym} 440 420 0 1 {name=l_M7_b lab=vss}
T {l=0.45u w=0.45u ng=1 m=1
same reader as the output} 360 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 420 0 0 {name=M8
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 450 0 1 {name=l_M8_d lab=read_a_b}
C {lab_pin.sym} 820 420 0 0 {name=l_M8_g lab=read_a}
C {lab_pin.sym} 860 390 0 1 {name=l_M8_s lab=vdd}
C {lab_pin.sym} 860 420 0 1 {name=l_M8_b lab=vdd}
T {l=0.45u w=0.6u ng=1 m=1
sharp edge for the second ramp} 780 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 420 0 0 {name=M9
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 390 0 1 {name=l_M9_d lab=read_a_b}
C {lab_pin.sym} 1240 420 0 0 {name=l_M9_g lab=read_a}
C {lab_pin.sym} 1280 450 0 1 {name=l_M9_s lab=vss}
C {lab_pin.sym} 1280 420 0 1 {name=l_M9_b lab=vss}
T {l=0.45u w=0.3u ng=1 m=1
minimum hv device} 1200 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 420 0 0 {name=M10
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 450 0 1 {name=l_M10_d lab=ramp_b}
C {lab_pin.sym} 1660 420 0 0 {name=l_M10_g lab=read_a_b}
C {lab_pin.sym} 1700 390 0 1 {name=l_M10_s lab=vdd}
C {lab_pin.sym} 1700 420 0 1 {name=l_M10_b lab=vdd}
T {l=0.45u w=0.3u ng=1 m=1
fast precharge of the ramp node} 1620 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 420 0 0 {name=M11
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 390 0 1 {name=l_M11_d lab=ramp_b}
C {lab_pin.sym} 2080 420 0 0 {name=l_M11_g lab=read_a_b}
C {lab_pin.sym} 2120 450 0 1 {name=l_M11_s lab=tail_b}
C {lab_pin.sym} 2120 420 0 1 {name=l_M11_b lab=vss}
T {l=0.45u w=0.3u ng=1 m=1
switch above the bias units} 2040 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 680 0 0 {name=M12
l=4u
w=1u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l_M12_d lab=tail_b}
C {lab_pin.sym} -20 680 0 0 {name=l_M12_g lab=nbias}
C {lab_pin.sym} 20 710 0 1 {name=l_M12_s lab=vss}
C {lab_pin.sym} 20 680 0 1 {name=l_M12_b lab=vss}
T {l=4u w=1u ng=1 m=2
two units, 2 uA sets the ramp} -60 725 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 680 0 0 {name=C2
model=cap_cmim
w=1.2e-6
l=1.2e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 420 650 0 0 {name=l_C2_c0 lab=ramp_b}
C {lab_pin.sym} 420 710 0 0 {name=l_C2_c1 lab=vss}
T {w=1.2e-6 l=1.2e-6 m=1
2.2 fF, same as the first ramp} 360 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 680 0 0 {name=M13
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 710 0 1 {name=l_M13_d lab=out}
C {lab_pin.sym} 820 680 0 0 {name=l_M13_g lab=ramp_b}
C {lab_pin.sym} 860 650 0 1 {name=l_M13_s lab=vdd}
C {lab_pin.sym} 860 680 0 1 {name=l_M13_b lab=vdd}
T {l=0.45u w=1.2u ng=1 m=1
drives a delay cell and two gates} 780 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 680 0 0 {name=M14
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 650 0 1 {name=l_M14_d lab=out}
C {lab_pin.sym} 1240 680 0 0 {name=l_M14_g lab=ramp_b}
C {lab_pin.sym} 1280 710 0 1 {name=l_M14_s lab=vss}
C {lab_pin.sym} 1280 680 0 1 {name=l_M14_b lab=vss}
T {l=0.45u w=0.45u ng=1 m=1
drives a delay cell and two gates} 1200 725 0 0 0.2 0.2 {}
C {capa.sym} 1680 680 0 0 {name=CW1
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 1680 650 0 0 {name=l_CW1_p lab=in_b}
C {lab_pin.sym} 1680 710 0 0 {name=l_CW1_m lab=vss}
T {m=1 value=2f
estimated wire load} 1620 725 0 0 0.2 0.2 {}
C {capa.sym} 2100 680 0 0 {name=CW2
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 2100 650 0 0 {name=l_CW2_p lab=read_a}
C {lab_pin.sym} 2100 710 0 0 {name=l_CW2_m lab=vss}
T {m=1 value=2f
estimated wire load} 2040 725 0 0 0.2 0.2 {}
C {capa.sym} 0 940 0 0 {name=CW3
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 0 910 0 0 {name=l_CW3_p lab=read_a_b}
C {lab_pin.sym} 0 970 0 0 {name=l_CW3_m lab=vss}
T {m=1 value=2f
estimated wire load} -60 985 0 0 0.2 0.2 {}
C {capa.sym} 420 940 0 0 {name=CW4
m=1
value=3f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 420 910 0 0 {name=l_CW4_p lab=out}
C {lab_pin.sym} 420 970 0 0 {name=l_CW4_m lab=vss}
T {m=1 value=3f
estimated wire load} 360 985 0 0 0.2 0.2 {}
