v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pg_dff: drawn by tools/schematic.py from cells/pg_dff.py} 0 -140 0 0 0.4 0.4 {}
C {ipin.sym} -300 40 0 0 {name=p0 lab=d}
C {ipin.sym} -300 70 0 0 {name=p1 lab=clk}
C {opin.sym} -300 100 0 0 {name=p2 lab=q}
C {iopin.sym} -300 130 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=M1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l_M1_d lab=clk_b}
C {lab_pin.sym} -20 120 0 0 {name=l_M1_g lab=clk}
C {lab_pin.sym} 20 90 0 1 {name=l_M1_s lab=vdd}
C {lab_pin.sym} 20 120 0 1 {name=l_M1_b lab=vdd}
T {l=0.45u w=0.6u ng=1 m=1
minimum hv length, balanced edges} -60 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 120 0 0 {name=M2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 90 0 1 {name=l_M2_d lab=clk_b}
C {lab_pin.sym} 400 120 0 0 {name=l_M2_g lab=clk}
C {lab_pin.sym} 440 150 0 1 {name=l_M2_s lab=vss}
C {lab_pin.sym} 440 120 0 1 {name=l_M2_b lab=vss}
T {l=0.45u w=0.3u ng=1 m=1
minimum hv device} 360 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 120 0 0 {name=M3
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 150 0 1 {name=l_M3_d lab=clk_i}
C {lab_pin.sym} 820 120 0 0 {name=l_M3_g lab=clk_b}
C {lab_pin.sym} 860 90 0 1 {name=l_M3_s lab=vdd}
C {lab_pin.sym} 860 120 0 1 {name=l_M3_b lab=vdd}
T {l=0.45u w=0.6u ng=1 m=1
minimum hv length, balanced edges} 780 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 120 0 0 {name=M4
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 90 0 1 {name=l_M4_d lab=clk_i}
C {lab_pin.sym} 1240 120 0 0 {name=l_M4_g lab=clk_b}
C {lab_pin.sym} 1280 150 0 1 {name=l_M4_s lab=vss}
C {lab_pin.sym} 1280 120 0 1 {name=l_M4_b lab=vss}
T {l=0.45u w=0.3u ng=1 m=1
minimum hv device} 1200 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 120 0 0 {name=M5
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 90 0 1 {name=l_M5_d lab=master}
C {lab_pin.sym} 1660 120 0 0 {name=l_M5_g lab=clk_b}
C {lab_pin.sym} 1700 150 0 1 {name=l_M5_s lab=d}
C {lab_pin.sym} 1700 120 0 1 {name=l_M5_b lab=vss}
T {l=0.45u w=0.3u ng=1 m=1
minimum hv transmission gate} 1620 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 120 0 0 {name=M6
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 150 0 1 {name=l_M6_d lab=master}
C {lab_pin.sym} 2080 120 0 0 {name=l_M6_g lab=clk_i}
C {lab_pin.sym} 2120 90 0 1 {name=l_M6_s lab=d}
C {lab_pin.sym} 2120 120 0 1 {name=l_M6_b lab=vdd}
T {l=0.45u w=0.3u ng=1 m=1
minimum hv transmission gate} 2040 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 380 0 0 {name=M7
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l_M7_d lab=master_b}
C {lab_pin.sym} -20 380 0 0 {name=l_M7_g lab=master}
C {lab_pin.sym} 20 350 0 1 {name=l_M7_s lab=vdd}
C {lab_pin.sym} 20 380 0 1 {name=l_M7_b lab=vdd}
T {l=0.45u w=0.6u ng=1 m=1
minimum hv length, balanced edges} -60 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 380 0 0 {name=M8
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 350 0 1 {name=l_M8_d lab=master_b}
C {lab_pin.sym} 400 380 0 0 {name=l_M8_g lab=master}
C {lab_pin.sym} 440 410 0 1 {name=l_M8_s lab=vss}
C {lab_pin.sym} 440 380 0 1 {name=l_M8_b lab=vss}
T {l=0.45u w=0.3u ng=1 m=1
minimum hv device} 360 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 380 0 0 {name=M9
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 410 0 1 {name=l_M9_d lab=master_up}
C {lab_pin.sym} 820 380 0 0 {name=l_M9_g lab=master_b}
C {lab_pin.sym} 860 350 0 1 {name=l_M9_s lab=vdd}
C {lab_pin.sym} 860 380 0 1 {name=l_M9_b lab=vdd}
T {l=1u w=0.3u ng=1 m=1
weak keeper, resolves a start from zero} 780 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 380 0 0 {name=M10
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 410 0 1 {name=l_M10_d lab=master}
C {lab_pin.sym} 1240 380 0 0 {name=l_M10_g lab=clk_b}
C {lab_pin.sym} 1280 350 0 1 {name=l_M10_s lab=master_up}
C {lab_pin.sym} 1280 380 0 1 {name=l_M10_b lab=vdd}
T {l=0.45u w=0.3u ng=1 m=1
minimum hv clocked device} 1200 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 380 0 0 {name=M11
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 350 0 1 {name=l_M11_d lab=master}
C {lab_pin.sym} 1660 380 0 0 {name=l_M11_g lab=clk_i}
C {lab_pin.sym} 1700 410 0 1 {name=l_M11_s lab=master_down}
C {lab_pin.sym} 1700 380 0 1 {name=l_M11_b lab=vss}
T {l=0.45u w=0.3u ng=1 m=1
minimum hv clocked device} 1620 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 380 0 0 {name=M12
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 350 0 1 {name=l_M12_d lab=master_down}
C {lab_pin.sym} 2080 380 0 0 {name=l_M12_g lab=master_b}
C {lab_pin.sym} 2120 410 0 1 {name=l_M12_s lab=vss}
C {lab_pin.sym} 2120 380 0 1 {name=l_M12_b lab=vss}
T {l=1u w=0.3u ng=1 m=1
weak keeper, resolves a start from zero} 2040 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=M13
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l_M13_d lab=slave}
C {lab_pin.sym} -20 640 0 0 {name=l_M13_g lab=clk_i}
C {lab_pin.sym} 20 670 0 1 {name=l_M13_s lab=master_b}
C {lab_pin.sym} 20 640 0 1 {name=l_M13_b lab=vss}
T {l=0.45u w=0.3u ng=1 m=1
minimum hv transmission gate} -60 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 640 0 0 {name=M14
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 670 0 1 {name=l_M14_d lab=slave}
C {lab_pin.sym} 400 640 0 0 {name=l_M14_g lab=clk_b}
C {lab_pin.sym} 440 610 0 1 {name=l_M14_s lab=master_b}
C {lab_pin.sym} 440 640 0 1 {name=l_M14_b lab=vdd}
T {l=0.45u w=0.3u ng=1 m=1
minimum hv transmission gate} 360 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 640 0 0 {name=M15
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 670 0 1 {name=l_M15_d lab=slave_b}
C {lab_pin.sym} 820 640 0 0 {name=l_M15_g lab=slave}
C {lab_pin.sym} 860 610 0 1 {name=l_M15_s lab=vdd}
C {lab_pin.sym} 860 640 0 1 {name=l_M15_b lab=vdd}
T {l=0.45u w=0.6u ng=1 m=1
minimum hv length, balanced edges} 780 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 640 0 0 {name=M16
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 610 0 1 {name=l_M16_d lab=slave_b}
C {lab_pin.sym} 1240 640 0 0 {name=l_M16_g lab=slave}
C {lab_pin.sym} 1280 670 0 1 {name=l_M16_s lab=vss}
C {lab_pin.sym} 1280 640 0 1 {name=l_M16_b lab=vss}
T {l=0.45u w=0.3u ng=1 m=1
minimum hv device} 1200 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 640 0 0 {name=M17
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 670 0 1 {name=l_M17_d lab=slave_up}
C {lab_pin.sym} 1660 640 0 0 {name=l_M17_g lab=slave_b}
C {lab_pin.sym} 1700 610 0 1 {name=l_M17_s lab=vdd}
C {lab_pin.sym} 1700 640 0 1 {name=l_M17_b lab=vdd}
T {l=1u w=0.3u ng=1 m=1
weak keeper, resolves a start from zero} 1620 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 640 0 0 {name=M18
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 670 0 1 {name=l_M18_d lab=slave}
C {lab_pin.sym} 2080 640 0 0 {name=l_M18_g lab=clk_i}
C {lab_pin.sym} 2120 610 0 1 {name=l_M18_s lab=slave_up}
C {lab_pin.sym} 2120 640 0 1 {name=l_M18_b lab=vdd}
T {l=0.45u w=0.3u ng=1 m=1
minimum hv clocked device} 2040 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=M19
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l_M19_d lab=slave}
C {lab_pin.sym} -20 900 0 0 {name=l_M19_g lab=clk_b}
C {lab_pin.sym} 20 930 0 1 {name=l_M19_s lab=slave_down}
C {lab_pin.sym} 20 900 0 1 {name=l_M19_b lab=vss}
T {l=0.45u w=0.3u ng=1 m=1
minimum hv clocked device} -60 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 900 0 0 {name=M20
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 870 0 1 {name=l_M20_d lab=slave_down}
C {lab_pin.sym} 400 900 0 0 {name=l_M20_g lab=slave_b}
C {lab_pin.sym} 440 930 0 1 {name=l_M20_s lab=vss}
C {lab_pin.sym} 440 900 0 1 {name=l_M20_b lab=vss}
T {l=1u w=0.3u ng=1 m=1
weak keeper, resolves a start from zero} 360 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 900 0 0 {name=M21
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 930 0 1 {name=l_M21_d lab=q}
C {lab_pin.sym} 820 900 0 0 {name=l_M21_g lab=slave}
C {lab_pin.sym} 860 870 0 1 {name=l_M21_s lab=vdd}
C {lab_pin.sym} 860 900 0 1 {name=l_M21_b lab=vdd}
T {l=0.45u w=0.6u ng=1 m=1
minimum hv length, balanced edges} 780 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 900 0 0 {name=M22
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 870 0 1 {name=l_M22_d lab=q}
C {lab_pin.sym} 1240 900 0 0 {name=l_M22_g lab=slave}
C {lab_pin.sym} 1280 930 0 1 {name=l_M22_s lab=vss}
C {lab_pin.sym} 1280 900 0 1 {name=l_M22_b lab=vss}
T {l=0.45u w=0.3u ng=1 m=1
minimum hv device} 1200 945 0 0 0.2 0.2 {}
C {capa.sym} 1680 900 0 0 {name=CW1
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 1680 870 0 0 {name=l_CW1_p lab=clk_b}
C {lab_pin.sym} 1680 930 0 0 {name=l_CW1_m lab=vss}
T {m=1 value=2f
estimated wire load} 1620 945 0 0 0.2 0.2 {}
C {capa.sym} 2100 900 0 0 {name=CW2
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 2100 870 0 0 {name=l_CW2_p lab=clk_i}
C {lab_pin.sym} 2100 930 0 0 {name=l_CW2_m lab=vss}
T {m=1 value=2f
estimated wire load} 2040 945 0 0 0.2 0.2 {}
C {capa.sym} 0 1160 0 0 {name=CW3
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 0 1130 0 0 {name=l_CW3_p lab=master}
C {lab_pin.sym} 0 1190 0 0 {name=l_CW3_m lab=vss}
T {m=1 value=2f
estimated wire load} -60 1205 0 0 0.2 0.2 {}
C {capa.sym} 420 1160 0 0 {name=CW4
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 420 1130 0 0 {name=l_CW4_p lab=master_b}
C {lab_pin.sym} 420 1190 0 0 {name=l_CW4_m lab=vss}
T {m=1 value=2f
estimated wire load} 360 1205 0 0 0.2 0.2 {}
C {capa.sym} 840 1160 0 0 {name=CW5
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 840 1130 0 0 {name=l_CW5_p lab=slave}
C {lab_pin.sym} 840 1190 0 0 {name=l_CW5_m lab=vss}
T {m=1 value=2f
estimated wire load} 780 1205 0 0 0.2 0.2 {}
C {capa.sym} 1260 1160 0 0 {name=CW6
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 1260 1130 0 0 {name=l_CW6_p lab=slave_b}
C {lab_pin.sym} 1260 1190 0 0 {name=l_CW6_m lab=vss}
T {m=1 value=2f
estimated wire load} 1200 1205 0 0 0.2 0.2 {}
C {capa.sym} 1680 1160 0 0 {name=CW7
m=1
value=3f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 1680 1130 0 0 {name=l_CW7_p lab=q}
C {lab_pin.sym} 1680 1190 0 0 {name=l_CW7_m lab=vss}
T {m=1 value=3f
estimated wire load} 1620 1205 0 0 0.2 0.2 {}
