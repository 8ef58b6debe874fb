v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_gen: drawn by tools/schematic.py from cells/phase_gen.py} 0 -140 0 0 0.4 0.4 {}
T {an event starts at every change of s0 = en_hv and (toggle0_hv xor toggle1_hv);} 0 -110 0 0 0.25 0.25 {}
T {the delay chain runs from s0 alone, so an event that has started always completes} 0 -90 0 0 0.25 0.25 {}
C {ipin.sym} -300 80 0 0 {name=p0 lab=toggle0_hv}
C {ipin.sym} -300 110 0 0 {name=p1 lab=toggle1_hv}
C {ipin.sym} -300 140 0 0 {name=p2 lab=en_hv}
C {ipin.sym} -300 170 0 0 {name=p3 lab=nbias}
C {opin.sym} -300 200 0 0 {name=p4 lab=p1}
C {opin.sym} -300 230 0 0 {name=p5 lab=p2}
C {opin.sym} -300 260 0 0 {name=p6 lab=p3}
C {opin.sym} -300 290 0 0 {name=p7 lab=p4}
C {opin.sym} -300 320 0 0 {name=p8 lab=p5}
C {opin.sym} -300 350 0 0 {name=p9 lab=p6}
C {iopin.sym} -300 380 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 410 0 0 {name=p11 lab=vss}
C {pg_inv.sym} 0 160 0 0 {name=XI1}
C {lab_pin.sym} -80 160 0 0 {name=l_XI1_in lab=toggle0_hv}
C {lab_pin.sym} -80 180 0 0 {name=l_XI1_out lab=toggle0_b}
C {lab_pin.sym} 80 160 0 1 {name=l_XI1_vdd lab=vdd}
C {lab_pin.sym} 80 180 0 1 {name=l_XI1_vss lab=vss}
T {
toggle complement for the exclusive or} -60 205 0 0 0.2 0.2 {}
C {pg_inv.sym} 420 160 0 0 {name=XI2}
C {lab_pin.sym} 340 160 0 0 {name=l_XI2_in lab=toggle1_hv}
C {lab_pin.sym} 340 180 0 0 {name=l_XI2_out lab=toggle1_b}
C {lab_pin.sym} 500 160 0 1 {name=l_XI2_vdd lab=vdd}
C {lab_pin.sym} 500 180 0 1 {name=l_XI2_vss lab=vss}
T {
select complement} 360 205 0 0 0.2 0.2 {}
C {pg_mux.sym} 840 160 0 0 {name=XM1}
C {lab_pin.sym} 760 160 0 0 {name=l_XM1_sel lab=toggle1_hv}
C {lab_pin.sym} 760 180 0 0 {name=l_XM1_sel_b lab=toggle1_b}
C {lab_pin.sym} 760 200 0 0 {name=l_XM1_zero lab=toggle0_hv}
C {lab_pin.sym} 760 220 0 0 {name=l_XM1_one lab=toggle0_b}
C {lab_pin.sym} 920 160 0 1 {name=l_XM1_out lab=parity}
C {lab_pin.sym} 920 180 0 1 {name=l_XM1_vdd lab=vdd}
C {lab_pin.sym} 920 200 0 1 {name=l_XM1_vss lab=vss}
T {
toggle0 xor toggle1} 780 205 0 0 0.2 0.2 {}
C {pg_inv.sym} 1260 160 0 0 {name=XI3}
C {lab_pin.sym} 1180 160 0 0 {name=l_XI3_in lab=en_hv}
C {lab_pin.sym} 1180 180 0 0 {name=l_XI3_out lab=en_b}
C {lab_pin.sym} 1340 160 0 1 {name=l_XI3_vdd lab=vdd}
C {lab_pin.sym} 1340 180 0 1 {name=l_XI3_vss lab=vss}
T {
enable complement} 1200 205 0 0 0.2 0.2 {}
C {pg_pass.sym} 1680 160 0 0 {name=XP1}
C {lab_pin.sym} 1600 160 0 0 {name=l_XP1_sel lab=en_hv}
C {lab_pin.sym} 1600 180 0 0 {name=l_XP1_sel_b lab=en_b}
C {lab_pin.sym} 1600 200 0 0 {name=l_XP1_data lab=parity}
C {lab_pin.sym} 1760 160 0 1 {name=l_XP1_out lab=side}
C {lab_pin.sym} 1760 180 0 1 {name=l_XP1_vdd lab=vdd}
C {lab_pin.sym} 1760 200 0 1 {name=l_XP1_vss lab=vss}
T {
side bit held at 0 while disabled} 1620 205 0 0 0.2 0.2 {}
C {pg_inv.sym} 2100 160 0 0 {name=XI4}
C {lab_pin.sym} 2020 160 0 0 {name=l_XI4_in lab=side}
C {lab_pin.sym} 2020 180 0 0 {name=l_XI4_out lab=side_b}
C {lab_pin.sym} 2180 160 0 1 {name=l_XI4_vdd lab=vdd}
C {lab_pin.sym} 2180 180 0 1 {name=l_XI4_vss lab=vss}
T {
buffers the side bit after two transmission gates} 2040 205 0 0 0.2 0.2 {}
C {pg_inv.sym} 0 420 0 0 {name=XI5}
C {lab_pin.sym} -80 420 0 0 {name=l_XI5_in lab=side_b}
C {lab_pin.sym} -80 440 0 0 {name=l_XI5_out lab=s0}
C {lab_pin.sym} 80 420 0 1 {name=l_XI5_vdd lab=vdd}
C {lab_pin.sym} 80 440 0 1 {name=l_XI5_vss lab=vss}
T {
side bit for the delay chain and the gate phases} -60 465 0 0 0.2 0.2 {}
C {delay_cell.sym} 420 420 0 0 {name=XD1}
C {lab_pin.sym} 340 420 0 0 {name=l_XD1_in lab=s0}
C {lab_pin.sym} 340 440 0 0 {name=l_XD1_in_b lab=s0_b}
C {lab_pin.sym} 340 460 0 0 {name=l_XD1_out lab=s1}
C {lab_pin.sym} 500 420 0 1 {name=l_XD1_nbias lab=nbias}
C {lab_pin.sym} 500 440 0 1 {name=l_XD1_vdd lab=vdd}
C {lab_pin.sym} 500 460 0 1 {name=l_XD1_vss lab=vss}
T {
side bit delayed once} 360 465 0 0 0.2 0.2 {}
C {delay_cell.sym} 840 420 0 0 {name=XD2}
C {lab_pin.sym} 760 420 0 0 {name=l_XD2_in lab=s1}
C {lab_pin.sym} 760 440 0 0 {name=l_XD2_in_b lab=s1_b}
C {lab_pin.sym} 760 460 0 0 {name=l_XD2_out lab=s2}
C {lab_pin.sym} 920 420 0 1 {name=l_XD2_nbias lab=nbias}
C {lab_pin.sym} 920 440 0 1 {name=l_XD2_vdd lab=vdd}
C {lab_pin.sym} 920 460 0 1 {name=l_XD2_vss lab=vss}
T {
side bit delayed twice} 780 465 0 0 0.2 0.2 {}
C {delay_cell.sym} 1260 420 0 0 {name=XD3}
C {lab_pin.sym} 1180 420 0 0 {name=l_XD3_in lab=s2}
C {lab_pin.sym} 1180 440 0 0 {name=l_XD3_in_b lab=s2_b}
C {lab_pin.sym} 1180 460 0 0 {name=l_XD3_out lab=s3}
C {lab_pin.sym} 1340 420 0 1 {name=l_XD3_nbias lab=nbias}
C {lab_pin.sym} 1340 440 0 1 {name=l_XD3_vdd lab=vdd}
C {lab_pin.sym} 1340 460 0 1 {name=l_XD3_vss lab=vss}
T {
side bit delayed three times} 1200 465 0 0 0.2 0.2 {}
C {delay_cell.sym} 1680 420 0 0 {name=XD4}
C {lab_pin.sym} 1600 420 0 0 {name=l_XD4_in lab=s3}
C {lab_pin.sym} 1600 440 0 0 {name=l_XD4_in_b lab=s3_b}
C {lab_pin.sym} 1600 460 0 0 {name=l_XD4_out lab=s4}
C {lab_pin.sym} 1760 420 0 1 {name=l_XD4_nbias lab=nbias}
C {lab_pin.sym} 1760 440 0 1 {name=l_XD4_vdd lab=vdd}
C {lab_pin.sym} 1760 460 0 1 {name=l_XD4_vss lab=vss}
T {
side bit delayed four times} 1620 465 0 0 0.2 0.2 {}
C {delay_cell.sym} 2100 420 0 0 {name=XD5}
C {lab_pin.sym} 2020 420 0 0 {name=l_XD5_in lab=s4}
C {lab_pin.sym} 2020 440 0 0 {name=l_XD5_in_b lab=s4_b}
C {lab_pin.sym} 2020 460 0 0 {name=l_XD5_out lab=s5}
C {lab_pin.sym} 2180 420 0 1 {name=l_XD5_nbias lab=nbias}
C {lab_pin.sym} 2180 440 0 1 {name=l_XD5_vdd lab=vdd}
C {lab_pin.sym} 2180 460 0 1 {name=l_XD5_vss lab=vss}
T {
side bit delayed five times} 2040 465 0 0 0.2 0.2 {}
C {pg_inv.sym} 0 680 0 0 {name=XI6}
C {lab_pin.sym} -80 680 0 0 {name=l_XI6_in lab=s5}
C {lab_pin.sym} -80 700 0 0 {name=l_XI6_out lab=s5_b}
C {lab_pin.sym} 80 680 0 1 {name=l_XI6_vdd lab=vdd}
C {lab_pin.sym} 80 700 0 1 {name=l_XI6_vss lab=vss}
T {
complement of the last copy} -60 725 0 0 0.2 0.2 {}
C {pg_pass.sym} 420 680 0 0 {name=XP2}
C {lab_pin.sym} 340 680 0 0 {name=l_XP2_sel lab=s0_b}
C {lab_pin.sym} 340 700 0 0 {name=l_XP2_sel_b lab=s0}
C {lab_pin.sym} 340 720 0 0 {name=l_XP2_data lab=s5_b}
C {lab_pin.sym} 500 680 0 1 {name=l_XP2_out lab=gate_a_b}
C {lab_pin.sym} 500 700 0 1 {name=l_XP2_vdd lab=vdd}
C {lab_pin.sym} 500 720 0 1 {name=l_XP2_vss lab=vss}
T {
not (s0 or s5)} 360 725 0 0 0.2 0.2 {}
C {pg_drv.sym} 840 680 0 0 {name=XO3}
C {lab_pin.sym} 760 680 0 0 {name=l_XO3_in lab=gate_a_b}
C {lab_pin.sym} 760 700 0 0 {name=l_XO3_out lab=p3}
C {lab_pin.sym} 920 680 0 1 {name=l_XO3_vdd lab=vdd}
C {lab_pin.sym} 920 700 0 1 {name=l_XO3_vss lab=vss}
T {
side a gate} 780 725 0 0 0.2 0.2 {}
C {pg_pass.sym} 1260 680 0 0 {name=XP3}
C {lab_pin.sym} 1180 680 0 0 {name=l_XP3_sel lab=s0}
C {lab_pin.sym} 1180 700 0 0 {name=l_XP3_sel_b lab=s0_b}
C {lab_pin.sym} 1180 720 0 0 {name=l_XP3_data lab=s5}
C {lab_pin.sym} 1340 680 0 1 {name=l_XP3_out lab=gate_b_b}
C {lab_pin.sym} 1340 700 0 1 {name=l_XP3_vdd lab=vdd}
C {lab_pin.sym} 1340 720 0 1 {name=l_XP3_vss lab=vss}
T {
s0 and s5} 1200 725 0 0 0.2 0.2 {}
C {pg_drv.sym} 1680 680 0 0 {name=XO4}
C {lab_pin.sym} 1600 680 0 0 {name=l_XO4_in lab=gate_b_b}
C {lab_pin.sym} 1600 700 0 0 {name=l_XO4_out lab=p4}
C {lab_pin.sym} 1760 680 0 1 {name=l_XO4_vdd lab=vdd}
C {lab_pin.sym} 1760 700 0 1 {name=l_XO4_vss lab=vss}
T {
side b gate} 1620 725 0 0 0.2 0.2 {}
C {pg_pass.sym} 2100 680 0 0 {name=XP4}
C {lab_pin.sym} 2020 680 0 0 {name=l_XP4_sel lab=s1_b}
C {lab_pin.sym} 2020 700 0 0 {name=l_XP4_sel_b lab=s1}
C {lab_pin.sym} 2020 720 0 0 {name=l_XP4_data lab=s2_b}
C {lab_pin.sym} 2180 680 0 1 {name=l_XP4_out lab=plate_a_b}
C {lab_pin.sym} 2180 700 0 1 {name=l_XP4_vdd lab=vdd}
C {lab_pin.sym} 2180 720 0 1 {name=l_XP4_vss lab=vss}
T {
not (s1 or s2)} 2040 725 0 0 0.2 0.2 {}
C {pg_drv.sym} 0 940 0 0 {name=XO1}
C {lab_pin.sym} -80 940 0 0 {name=l_XO1_in lab=plate_a_b}
C {lab_pin.sym} -80 960 0 0 {name=l_XO1_out lab=p1}
C {lab_pin.sym} 80 940 0 1 {name=l_XO1_vdd lab=vdd}
C {lab_pin.sym} 80 960 0 1 {name=l_XO1_vss lab=vss}
T {
side a plate} -60 985 0 0 0.2 0.2 {}
C {pg_pass.sym} 420 940 0 0 {name=XP5}
C {lab_pin.sym} 340 940 0 0 {name=l_XP5_sel lab=s1}
C {lab_pin.sym} 340 960 0 0 {name=l_XP5_sel_b lab=s1_b}
C {lab_pin.sym} 340 980 0 0 {name=l_XP5_data lab=s2}
C {lab_pin.sym} 500 940 0 1 {name=l_XP5_out lab=plate_b_b}
C {lab_pin.sym} 500 960 0 1 {name=l_XP5_vdd lab=vdd}
C {lab_pin.sym} 500 980 0 1 {name=l_XP5_vss lab=vss}
T {
s1 and s2} 360 985 0 0 0.2 0.2 {}
C {pg_drv.sym} 840 940 0 0 {name=XO2}
C {lab_pin.sym} 760 940 0 0 {name=l_XO2_in lab=plate_b_b}
C {lab_pin.sym} 760 960 0 0 {name=l_XO2_out lab=p2}
C {lab_pin.sym} 920 940 0 1 {name=l_XO2_vdd lab=vdd}
C {lab_pin.sym} 920 960 0 1 {name=l_XO2_vss lab=vss}
T {
side b plate} 780 985 0 0 0.2 0.2 {}
C {pg_pass.sym} 1260 940 0 0 {name=XP6}
C {lab_pin.sym} 1180 940 0 0 {name=l_XP6_sel lab=s3_b}
C {lab_pin.sym} 1180 960 0 0 {name=l_XP6_sel_b lab=s3}
C {lab_pin.sym} 1180 980 0 0 {name=l_XP6_data lab=s4}
C {lab_pin.sym} 1340 940 0 1 {name=l_XP6_out lab=reset_a}
C {lab_pin.sym} 1340 960 0 1 {name=l_XP6_vdd lab=vdd}
C {lab_pin.sym} 1340 980 0 1 {name=l_XP6_vss lab=vss}
T {
side a strobe while s falls: s4 and not s3} 1200 985 0 0 0.2 0.2 {}
C {pg_strobe.sym} 1680 940 0 0 {name=XO5}
C {lab_pin.sym} 1600 940 0 0 {name=l_XO5_in lab=reset_a}
C {lab_pin.sym} 1600 960 0 0 {name=l_XO5_out lab=p5}
C {lab_pin.sym} 1760 940 0 1 {name=l_XO5_vdd lab=vdd}
C {lab_pin.sym} 1760 960 0 1 {name=l_XO5_vss lab=vss}
T {
side a strobe into both stages} 1620 985 0 0 0.2 0.2 {}
C {pg_pass.sym} 2100 940 0 0 {name=XP7}
C {lab_pin.sym} 2020 940 0 0 {name=l_XP7_sel lab=s3}
C {lab_pin.sym} 2020 960 0 0 {name=l_XP7_sel_b lab=s3_b}
C {lab_pin.sym} 2020 980 0 0 {name=l_XP7_data lab=s4_b}
C {lab_pin.sym} 2180 940 0 1 {name=l_XP7_out lab=reset_b}
C {lab_pin.sym} 2180 960 0 1 {name=l_XP7_vdd lab=vdd}
C {lab_pin.sym} 2180 980 0 1 {name=l_XP7_vss lab=vss}
T {
side b strobe while s rises: s3 and not s4} 2040 985 0 0 0.2 0.2 {}
C {pg_strobe.sym} 0 1200 0 0 {name=XO6}
C {lab_pin.sym} -80 1200 0 0 {name=l_XO6_in lab=reset_b}
C {lab_pin.sym} -80 1220 0 0 {name=l_XO6_out lab=p6}
C {lab_pin.sym} 80 1200 0 1 {name=l_XO6_vdd lab=vdd}
C {lab_pin.sym} 80 1220 0 1 {name=l_XO6_vss lab=vss}
T {
side b strobe into both stages} -60 1245 0 0 0.2 0.2 {}
C {capa.sym} 420 1200 0 0 {name=Cside_b
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 420 1170 0 0 {name=l_Cside_b_p lab=side_b}
C {lab_pin.sym} 420 1230 0 0 {name=l_Cside_b_m lab=vss}
T {m=1 value=2f
estimated wire load, fanout of two to three} 360 1245 0 0 0.2 0.2 {}
C {capa.sym} 840 1200 0 0 {name=Cs0
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 840 1170 0 0 {name=l_Cs0_p lab=s0}
C {lab_pin.sym} 840 1230 0 0 {name=l_Cs0_m lab=vss}
T {m=1 value=2f
estimated wire load, fanout of two to three} 780 1245 0 0 0.2 0.2 {}
C {capa.sym} 1260 1200 0 0 {name=Cs0_b
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 1260 1170 0 0 {name=l_Cs0_b_p lab=s0_b}
C {lab_pin.sym} 1260 1230 0 0 {name=l_Cs0_b_m lab=vss}
T {m=1 value=2f
estimated wire load, fanout of two to three} 1200 1245 0 0 0.2 0.2 {}
C {capa.sym} 1680 1200 0 0 {name=Cs1
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 1680 1170 0 0 {name=l_Cs1_p lab=s1}
C {lab_pin.sym} 1680 1230 0 0 {name=l_Cs1_m lab=vss}
T {m=1 value=2f
estimated wire load, fanout of two to three} 1620 1245 0 0 0.2 0.2 {}
C {capa.sym} 2100 1200 0 0 {name=Cs1_b
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 2100 1170 0 0 {name=l_Cs1_b_p lab=s1_b}
C {lab_pin.sym} 2100 1230 0 0 {name=l_Cs1_b_m lab=vss}
T {m=1 value=2f
estimated wire load, fanout of two to three} 2040 1245 0 0 0.2 0.2 {}
C {capa.sym} 0 1460 0 0 {name=Cs2
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 0 1430 0 0 {name=l_Cs2_p lab=s2}
C {lab_pin.sym} 0 1490 0 0 {name=l_Cs2_m lab=vss}
T {m=1 value=2f
estimated wire load, fanout of two to three} -60 1505 0 0 0.2 0.2 {}
C {capa.sym} 420 1460 0 0 {name=Cs2_b
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 420 1430 0 0 {name=l_Cs2_b_p lab=s2_b}
C {lab_pin.sym} 420 1490 0 0 {name=l_Cs2_b_m lab=vss}
T {m=1 value=2f
estimated wire load, fanout of two to three} 360 1505 0 0 0.2 0.2 {}
C {capa.sym} 840 1460 0 0 {name=Cs3
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 840 1430 0 0 {name=l_Cs3_p lab=s3}
C {lab_pin.sym} 840 1490 0 0 {name=l_Cs3_m lab=vss}
T {m=1 value=2f
estimated wire load, fanout of two to three} 780 1505 0 0 0.2 0.2 {}
C {capa.sym} 1260 1460 0 0 {name=Cs3_b
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 1260 1430 0 0 {name=l_Cs3_b_p lab=s3_b}
C {lab_pin.sym} 1260 1490 0 0 {name=l_Cs3_b_m lab=vss}
T {m=1 value=2f
estimated wire load, fanout of two to three} 1200 1505 0 0 0.2 0.2 {}
C {capa.sym} 1680 1460 0 0 {name=Cs4
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 1680 1430 0 0 {name=l_Cs4_p lab=s4}
C {lab_pin.sym} 1680 1490 0 0 {name=l_Cs4_m lab=vss}
T {m=1 value=2f
estimated wire load, fanout of two to three} 1620 1505 0 0 0.2 0.2 {}
C {capa.sym} 2100 1460 0 0 {name=Cs4_b
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 2100 1430 0 0 {name=l_Cs4_b_p lab=s4_b}
C {lab_pin.sym} 2100 1490 0 0 {name=l_Cs4_b_m lab=vss}
T {m=1 value=2f
estimated wire load, fanout of two to three} 2040 1505 0 0 0.2 0.2 {}
C {capa.sym} 0 1720 0 0 {name=Cs5
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 0 1690 0 0 {name=l_Cs5_p lab=s5}
C {lab_pin.sym} 0 1750 0 0 {name=l_Cs5_m lab=vss}
T {m=1 value=2f
estimated wire load, fanout of two to three} -60 1765 0 0 0.2 0.2 {}
C {capa.sym} 420 1720 0 0 {name=Cs5_b
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 420 1690 0 0 {name=l_Cs5_b_p lab=s5_b}
C {lab_pin.sym} 420 1750 0 0 {name=l_Cs5_b_m lab=vss}
T {m=1 value=2f
estimated wire load, fanout of two to three} 360 1765 0 0 0.2 0.2 {}
