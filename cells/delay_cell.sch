v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_cell: drawn by tools/schematic.py from cells/delay_cell.py} 0 -140 0 0 0.4 0.4 {}
T {each edge is delayed by one starved discharge at 1 uA, with no regenerative node} 0 -110 0 0 0.25 0.25 {}
T {each ramp is read by a PMOS alone; the reader's NMOS takes the ramp's own precharge signal,} 0 -90 0 0 0.25 0.25 {}
T {so no current flows from vdd to ground while a ramp crosses} 0 -70 0 0 0.25 0.25 {}
C {ipin.sym} -300 100 0 0 {name=p0 lab=in}
C {opin.sym} -300 130 0 0 {name=p1 lab=in_b}
C {opin.sym} -300 160 0 0 {name=p2 lab=out}
C {ipin.sym} -300 190 0 0 {name=p3 lab=nbias}
C {iopin.sym} -300 220 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 250 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 180 0 0 {name=M1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l_M1_d lab=in_b}
C {lab_pin.sym} -20 180 0 0 {name=l_M1_g lab=in}
C {lab_pin.sym} 20 150 0 1 {name=l_M1_s lab=vdd}
C {lab_pin.sym} 20 180 0 1 {name=l_M1_b lab=vdd}
T {l=0.45u w=0.6u ng=1 m=1
sharp edge for the first ramp; in_b also serves the phase logic as the input's complement} -60 225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 180 0 0 {name=M2
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 150 0 1 {name=l_M2_d lab=in_b}
C {lab_pin.sym} 400 180 0 0 {name=l_M2_g lab=in}
C {lab_pin.sym} 440 210 0 1 {name=l_M2_s lab=vss}
C {lab_pin.sym} 440 180 0 1 {name=l_M2_b lab=vss}
T {l=0.45u w=0.6u ng=1 m=1
fast falling edge, so the precharge starts before the reader kicks the first ramp below vss} 360 225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 180 0 0 {name=M3
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 210 0 1 {name=l_M3_d lab=ramp_a}
C {lab_pin.sym} 820 180 0 0 {name=l_M3_g lab=in_b}
C {lab_pin.sym} 860 150 0 1 {name=l_M3_s lab=vdd}
C {lab_pin.sym} 860 180 0 1 {name=l_M3_b lab=vdd}
T {l=0.45u w=0.3u ng=1 m=1
fast precharge of the ramp node} 780 225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 180 0 0 {name=M4
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 150 0 1 {name=l_M4_d lab=ramp_a}
C {lab_pin.sym} 1240 180 0 0 {name=l_M4_g lab=in_b}
C {lab_pin.sym} 1280 210 0 1 {name=l_M4_s lab=tail_a}
C {lab_pin.sym} 1280 180 0 1 {name=l_M4_b lab=vss}
T {l=0.45u w=0.3u ng=1 m=1
switch above the bias units} 1200 225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 180 0 0 {name=M5
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 150 0 1 {name=l_M5_d lab=tail_a}
C {lab_pin.sym} 1660 180 0 0 {name=l_M5_g lab=nbias}
C {lab_pin.sym} 1700 210 0 1 {name=l_M5_s lab=vss}
C {lab_pin.sym} 1700 180 0 1 {name=l_M5_b lab=vss}
T {l=4u w=1u ng=1 m=1
one unit, 1 uA sets the ramp} 1620 225 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 180 0 0 {name=C1
model=cap_cmim
w=1.2e-6
l=1.3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2100 150 0 0 {name=l_C1_c0 lab=ramp_a}
C {lab_pin.sym} 2100 210 0 0 {name=l_C1_c1 lab=vss}
T {w=1.2e-6 l=1.3e-6 m=1
2.3 fF, with the reader gate sets a 4 ns delay at 1 uA} 2040 225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=M6
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l_M6_d lab=read_a}
C {lab_pin.sym} -20 440 0 0 {name=l_M6_g lab=ramp_a}
C {lab_pin.sym} 20 410 0 1 {name=l_M6_s lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l_M6_b lab=vdd}
T {l=0.45u w=1.2u ng=1 m=1
reads the ramp at a PMOS threshold below vdd} -60 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 440 0 0 {name=M7
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 410 0 1 {name=l_M7_d lab=read_a}
C {lab_pin.sym} 400 440 0 0 {name=l_M7_g lab=in}
C {lab_pin.sym} 440 470 0 1 {name=l_M7_s lab=vss}
C {lab_pin.sym} 440 440 0 1 {name=l_M7_b lab=vss}
T {l=0.45u w=0.3u ng=1 m=1
off before the ramp starts, so no crowbar current; minimum width kicks read_a least below vss} 360 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 440 0 0 {name=M8
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 470 0 1 {name=l_M8_d lab=read_a_b}
C {lab_pin.sym} 820 440 0 0 {name=l_M8_g lab=read_a}
C {lab_pin.sym} 860 410 0 1 {name=l_M8_s lab=vdd}
C {lab_pin.sym} 860 440 0 1 {name=l_M8_b lab=vdd}
T {l=0.45u w=0.6u ng=1 m=1
sharp edge for the second ramp} 780 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 440 0 0 {name=M9
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 410 0 1 {name=l_M9_d lab=read_a_b}
C {lab_pin.sym} 1240 440 0 0 {name=l_M9_g lab=read_a}
C {lab_pin.sym} 1280 470 0 1 {name=l_M9_s lab=vss}
C {lab_pin.sym} 1280 440 0 1 {name=l_M9_b lab=vss}
T {l=0.45u w=0.3u ng=1 m=1
minimum hv device} 1200 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 440 0 0 {name=M10
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 470 0 1 {name=l_M10_d lab=ramp_b}
C {lab_pin.sym} 1660 440 0 0 {name=l_M10_g lab=read_a_b}
C {lab_pin.sym} 1700 410 0 1 {name=l_M10_s lab=vdd}
C {lab_pin.sym} 1700 440 0 1 {name=l_M10_b lab=vdd}
T {l=0.45u w=0.3u ng=1 m=1
fast precharge of the ramp node} 1620 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 440 0 0 {name=M11
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 410 0 1 {name=l_M11_d lab=ramp_b}
C {lab_pin.sym} 2080 440 0 0 {name=l_M11_g lab=read_a_b}
C {lab_pin.sym} 2120 470 0 1 {name=l_M11_s lab=tail_b}
C {lab_pin.sym} 2120 440 0 1 {name=l_M11_b lab=vss}
T {l=0.45u w=0.3u ng=1 m=1
switch above the bias units} 2040 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=M12
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l_M12_d lab=tail_b}
C {lab_pin.sym} -20 700 0 0 {name=l_M12_g lab=nbias}
C {lab_pin.sym} 20 730 0 1 {name=l_M12_s lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l_M12_b lab=vss}
T {l=4u w=1u ng=1 m=1
one unit, 1 uA sets the ramp} -60 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 700 0 0 {name=C2
model=cap_cmim
w=1.14e-6
l=1.14e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l_C2_c0 lab=ramp_b}
C {lab_pin.sym} 420 730 0 0 {name=l_C2_c1 lab=vss}
T {w=1.14e-6 l=1.14e-6 m=1
2.0 fF, smallest MIM; the second ramp is read by a loaded output, so it is the smaller} 360 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 700 0 0 {name=M13
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 730 0 1 {name=l_M13_d lab=out}
C {lab_pin.sym} 820 700 0 0 {name=l_M13_g lab=ramp_b}
C {lab_pin.sym} 860 670 0 1 {name=l_M13_s lab=vdd}
C {lab_pin.sym} 860 700 0 1 {name=l_M13_b lab=vdd}
T {l=0.45u w=1.2u ng=1 m=1
drives a delay cell and two pass gates} 780 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 700 0 0 {name=M14
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 670 0 1 {name=l_M14_d lab=out}
C {lab_pin.sym} 1240 700 0 0 {name=l_M14_g lab=read_a}
C {lab_pin.sym} 1280 730 0 1 {name=l_M14_s lab=vss}
C {lab_pin.sym} 1280 700 0 1 {name=l_M14_b lab=vss}
T {l=0.45u w=0.3u ng=1 m=1
off before the second ramp starts, so no crowbar current; minimum width kicks out least below vss} 1200 745 0 0 0.2 0.2 {}
C {capa.sym} 1680 700 0 0 {name=CW1
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 1680 670 0 0 {name=l_CW1_p lab=in_b}
C {lab_pin.sym} 1680 730 0 0 {name=l_CW1_m lab=vss}
T {m=1 value=2f
estimated wire load} 1620 745 0 0 0.2 0.2 {}
C {capa.sym} 2100 700 0 0 {name=CW2
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 2100 670 0 0 {name=l_CW2_p lab=read_a}
C {lab_pin.sym} 2100 730 0 0 {name=l_CW2_m lab=vss}
T {m=1 value=2f
estimated wire load} 2040 745 0 0 0.2 0.2 {}
C {capa.sym} 0 960 0 0 {name=CW3
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 0 930 0 0 {name=l_CW3_p lab=read_a_b}
C {lab_pin.sym} 0 990 0 0 {name=l_CW3_m lab=vss}
T {m=1 value=2f
estimated wire load} -60 1005 0 0 0.2 0.2 {}
C {capa.sym} 420 960 0 0 {name=CW4
m=1
value=3f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 420 930 0 0 {name=l_CW4_p lab=out}
C {lab_pin.sym} 420 990 0 0 {name=l_CW4_m lab=vss}
T {m=1 value=3f
estimated wire load} 360 1005 0 0 0.2 0.2 {}
