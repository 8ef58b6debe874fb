v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_gen: drawn by tools/schematic.py from cells/phase_gen.py} 0 -140 0 0 0.4 0.4 {}
C {ipin.sym} -300 40 0 0 {name=p0 lab=clk_hv}
C {ipin.sym} -300 70 0 0 {name=p1 lab=grant0_hv}
C {ipin.sym} -300 100 0 0 {name=p2 lab=grant1_hv}
C {ipin.sym} -300 130 0 0 {name=p3 lab=en_hv}
C {ipin.sym} -300 160 0 0 {name=p4 lab=nbias}
C {opin.sym} -300 190 0 0 {name=p5 lab=p1}
C {opin.sym} -300 220 0 0 {name=p6 lab=p2}
C {opin.sym} -300 250 0 0 {name=p7 lab=p3}
C {opin.sym} -300 280 0 0 {name=p8 lab=p4}
C {opin.sym} -300 310 0 0 {name=p9 lab=p5}
C {opin.sym} -300 340 0 0 {name=p10 lab=p6}
C {iopin.sym} -300 370 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 400 0 0 {name=p12 lab=vss}
C {delay_cell.sym} 0 120 0 0 {name=XD1}
C {lab_pin.sym} -80 120 0 0 {name=l_XD1_in lab=clk_hv}
C {lab_pin.sym} -80 140 0 0 {name=l_XD1_out lab=clk_d}
C {lab_pin.sym} -80 160 0 0 {name=l_XD1_nbias lab=nbias}
C {lab_pin.sym} 80 120 0 1 {name=l_XD1_vdd lab=vdd}
C {lab_pin.sym} 80 140 0 1 {name=l_XD1_vss lab=vss}
T {
launch delay, 4 ns for the grants to settle through the controller and level shifters} -60 165 0 0 0.2 0.2 {}
C {pg_inv.sym} 420 120 0 0 {name=XI1}
C {lab_pin.sym} 340 120 0 0 {name=l_XI1_in lab=clk_d}
C {lab_pin.sym} 340 140 0 0 {name=l_XI1_out lab=clk_d_b}
C {lab_pin.sym} 500 120 0 1 {name=l_XI1_vdd lab=vdd}
C {lab_pin.sym} 500 140 0 1 {name=l_XI1_vss lab=vss}
T {
falling edge flop clock} 360 165 0 0 0.2 0.2 {}
C {pg_inv.sym} 840 120 0 0 {name=XI2}
C {lab_pin.sym} 760 120 0 0 {name=l_XI2_in lab=en_hv}
C {lab_pin.sym} 760 140 0 0 {name=l_XI2_out lab=en_b}
C {lab_pin.sym} 920 120 0 1 {name=l_XI2_vdd lab=vdd}
C {lab_pin.sym} 920 140 0 1 {name=l_XI2_vss lab=vss}
T {
mux select} 780 165 0 0 0.2 0.2 {}
C {pg_nand2.sym} 1260 120 0 0 {name=XN1}
C {lab_pin.sym} 1180 120 0 0 {name=l_XN1_a lab=en_hv}
C {lab_pin.sym} 1180 140 0 0 {name=l_XN1_b lab=grant0_hv}
C {lab_pin.sym} 1180 160 0 0 {name=l_XN1_out lab=rise_grant_b}
C {lab_pin.sym} 1340 120 0 1 {name=l_XN1_vdd lab=vdd}
C {lab_pin.sym} 1340 140 0 1 {name=l_XN1_vss lab=vss}
T {
granted toggle} 1200 165 0 0 0.2 0.2 {}
C {pg_nand2.sym} 1680 120 0 0 {name=XN2}
C {lab_pin.sym} 1600 120 0 0 {name=l_XN2_a lab=en_b}
C {lab_pin.sym} 1600 140 0 0 {name=l_XN2_b lab=s0}
C {lab_pin.sym} 1600 160 0 0 {name=l_XN2_out lab=rise_rest_b}
C {lab_pin.sym} 1760 120 0 1 {name=l_XN2_vdd lab=vdd}
C {lab_pin.sym} 1760 140 0 1 {name=l_XN2_vss lab=vss}
T {
toggle back to rest} 1620 165 0 0 0.2 0.2 {}
C {pg_nand2.sym} 2100 120 0 0 {name=XN3}
C {lab_pin.sym} 2020 120 0 0 {name=l_XN3_a lab=rise_grant_b}
C {lab_pin.sym} 2020 140 0 0 {name=l_XN3_b lab=rise_rest_b}
C {lab_pin.sym} 2020 160 0 0 {name=l_XN3_out lab=rise_toggle}
C {lab_pin.sym} 2180 120 0 1 {name=l_XN3_vdd lab=vdd}
C {lab_pin.sym} 2180 140 0 1 {name=l_XN3_vss lab=vss}
T {
mux output} 2040 165 0 0 0.2 0.2 {}
C {pg_xor2.sym} 0 380 0 0 {name=XX1}
C {lab_pin.sym} -80 380 0 0 {name=l_XX1_a lab=rise_q}
C {lab_pin.sym} -80 400 0 0 {name=l_XX1_b lab=rise_toggle}
C {lab_pin.sym} -80 420 0 0 {name=l_XX1_out lab=rise_next}
C {lab_pin.sym} 80 380 0 1 {name=l_XX1_vdd lab=vdd}
C {lab_pin.sym} 80 400 0 1 {name=l_XX1_vss lab=vss}
T {
toggle} -60 425 0 0 0.2 0.2 {}
C {pg_dff.sym} 420 380 0 0 {name=XF1}
C {lab_pin.sym} 340 380 0 0 {name=l_XF1_d lab=rise_next}
C {lab_pin.sym} 340 400 0 0 {name=l_XF1_clk lab=clk_d}
C {lab_pin.sym} 340 420 0 0 {name=l_XF1_q lab=rise_q}
C {lab_pin.sym} 500 380 0 1 {name=l_XF1_vdd lab=vdd}
C {lab_pin.sym} 500 400 0 1 {name=l_XF1_vss lab=vss}
T {
event after a rising edge} 360 425 0 0 0.2 0.2 {}
C {pg_nand2.sym} 840 380 0 0 {name=XN4}
C {lab_pin.sym} 760 380 0 0 {name=l_XN4_a lab=en_hv}
C {lab_pin.sym} 760 400 0 0 {name=l_XN4_b lab=grant1_hv}
C {lab_pin.sym} 760 420 0 0 {name=l_XN4_out lab=fall_grant_b}
C {lab_pin.sym} 920 380 0 1 {name=l_XN4_vdd lab=vdd}
C {lab_pin.sym} 920 400 0 1 {name=l_XN4_vss lab=vss}
T {
granted toggle} 780 425 0 0 0.2 0.2 {}
C {pg_inv.sym} 1260 380 0 0 {name=XI3}
C {lab_pin.sym} 1180 380 0 0 {name=l_XI3_in lab=fall_grant_b}
C {lab_pin.sym} 1180 400 0 0 {name=l_XI3_out lab=fall_toggle}
C {lab_pin.sym} 1340 380 0 1 {name=l_XI3_vdd lab=vdd}
C {lab_pin.sym} 1340 400 0 1 {name=l_XI3_vss lab=vss}
T {
granted toggle} 1200 425 0 0 0.2 0.2 {}
C {pg_xor2.sym} 1680 380 0 0 {name=XX2}
C {lab_pin.sym} 1600 380 0 0 {name=l_XX2_a lab=fall_q}
C {lab_pin.sym} 1600 400 0 0 {name=l_XX2_b lab=fall_toggle}
C {lab_pin.sym} 1600 420 0 0 {name=l_XX2_out lab=fall_next}
C {lab_pin.sym} 1760 380 0 1 {name=l_XX2_vdd lab=vdd}
C {lab_pin.sym} 1760 400 0 1 {name=l_XX2_vss lab=vss}
T {
toggle} 1620 425 0 0 0.2 0.2 {}
C {pg_dff.sym} 2100 380 0 0 {name=XF2}
C {lab_pin.sym} 2020 380 0 0 {name=l_XF2_d lab=fall_next}
C {lab_pin.sym} 2020 400 0 0 {name=l_XF2_clk lab=clk_d_b}
C {lab_pin.sym} 2020 420 0 0 {name=l_XF2_q lab=fall_q}
C {lab_pin.sym} 2180 380 0 1 {name=l_XF2_vdd lab=vdd}
C {lab_pin.sym} 2180 400 0 1 {name=l_XF2_vss lab=vss}
T {
event after a falling edge} 2040 425 0 0 0.2 0.2 {}
C {pg_xor2.sym} 0 640 0 0 {name=XX3}
C {lab_pin.sym} -80 640 0 0 {name=l_XX3_a lab=rise_q}
C {lab_pin.sym} -80 660 0 0 {name=l_XX3_b lab=fall_q}
C {lab_pin.sym} -80 680 0 0 {name=l_XX3_out lab=s0}
C {lab_pin.sym} 80 640 0 1 {name=l_XX3_vdd lab=vdd}
C {lab_pin.sym} 80 660 0 1 {name=l_XX3_vss lab=vss}
T {
side bit, toggles once per event} -60 685 0 0 0.2 0.2 {}
C {delay_cell.sym} 420 640 0 0 {name=XD2}
C {lab_pin.sym} 340 640 0 0 {name=l_XD2_in lab=s0}
C {lab_pin.sym} 340 660 0 0 {name=l_XD2_out lab=s1}
C {lab_pin.sym} 340 680 0 0 {name=l_XD2_nbias lab=nbias}
C {lab_pin.sym} 500 640 0 1 {name=l_XD2_vdd lab=vdd}
C {lab_pin.sym} 500 660 0 1 {name=l_XD2_vss lab=vss}
T {
side bit delayed 1 times} 360 685 0 0 0.2 0.2 {}
C {delay_cell.sym} 840 640 0 0 {name=XD3}
C {lab_pin.sym} 760 640 0 0 {name=l_XD3_in lab=s1}
C {lab_pin.sym} 760 660 0 0 {name=l_XD3_out lab=s2}
C {lab_pin.sym} 760 680 0 0 {name=l_XD3_nbias lab=nbias}
C {lab_pin.sym} 920 640 0 1 {name=l_XD3_vdd lab=vdd}
C {lab_pin.sym} 920 660 0 1 {name=l_XD3_vss lab=vss}
T {
side bit delayed 2 times} 780 685 0 0 0.2 0.2 {}
C {delay_cell.sym} 1260 640 0 0 {name=XD4}
C {lab_pin.sym} 1180 640 0 0 {name=l_XD4_in lab=s2}
C {lab_pin.sym} 1180 660 0 0 {name=l_XD4_out lab=s3}
C {lab_pin.sym} 1180 680 0 0 {name=l_XD4_nbias lab=nbias}
C {lab_pin.sym} 1340 640 0 1 {name=l_XD4_vdd lab=vdd}
C {lab_pin.sym} 1340 660 0 1 {name=l_XD4_vss lab=vss}
T {
side bit delayed 3 times} 1200 685 0 0 0.2 0.2 {}
C {delay_cell.sym} 1680 640 0 0 {name=XD5}
C {lab_pin.sym} 1600 640 0 0 {name=l_XD5_in lab=s3}
C {lab_pin.sym} 1600 660 0 0 {name=l_XD5_out lab=s4}
C {lab_pin.sym} 1600 680 0 0 {name=l_XD5_nbias lab=nbias}
C {lab_pin.sym} 1760 640 0 1 {name=l_XD5_vdd lab=vdd}
C {lab_pin.sym} 1760 660 0 1 {name=l_XD5_vss lab=vss}
T {
side bit delayed 4 times} 1620 685 0 0 0.2 0.2 {}
C {delay_cell.sym} 2100 640 0 0 {name=XD6}
C {lab_pin.sym} 2020 640 0 0 {name=l_XD6_in lab=s4}
C {lab_pin.sym} 2020 660 0 0 {name=l_XD6_out lab=s5}
C {lab_pin.sym} 2020 680 0 0 {name=l_XD6_nbias lab=nbias}
C {lab_pin.sym} 2180 640 0 1 {name=l_XD6_vdd lab=vdd}
C {lab_pin.sym} 2180 660 0 1 {name=l_XD6_vss lab=vss}
T {
side bit delayed 5 times} 2040 685 0 0 0.2 0.2 {}
C {pg_nor2.sym} 0 900 0 0 {name=XR1}
C {lab_pin.sym} -80 900 0 0 {name=l_XR1_a lab=s0}
C {lab_pin.sym} -80 920 0 0 {name=l_XR1_b lab=s5}
C {lab_pin.sym} -80 940 0 0 {name=l_XR1_out lab=gate_a_b}
C {lab_pin.sym} 80 900 0 1 {name=l_XR1_vdd lab=vdd}
C {lab_pin.sym} 80 920 0 1 {name=l_XR1_vss lab=vss}
T {
side a gate off first, on last} -60 945 0 0 0.2 0.2 {}
C {pg_drv.sym} 420 900 0 0 {name=XO3}
C {lab_pin.sym} 340 900 0 0 {name=l_XO3_in lab=gate_a_b}
C {lab_pin.sym} 340 920 0 0 {name=l_XO3_out lab=p3}
C {lab_pin.sym} 500 900 0 1 {name=l_XO3_vdd lab=vdd}
C {lab_pin.sym} 500 920 0 1 {name=l_XO3_vss lab=vss}
T {
side a gate} 360 945 0 0 0.2 0.2 {}
C {pg_nand2.sym} 840 900 0 0 {name=XN5}
C {lab_pin.sym} 760 900 0 0 {name=l_XN5_a lab=s0}
C {lab_pin.sym} 760 920 0 0 {name=l_XN5_b lab=s5}
C {lab_pin.sym} 760 940 0 0 {name=l_XN5_out lab=gate_b_n}
C {lab_pin.sym} 920 900 0 1 {name=l_XN5_vdd lab=vdd}
C {lab_pin.sym} 920 920 0 1 {name=l_XN5_vss lab=vss}
T {
side b gate off first, on last} 780 945 0 0 0.2 0.2 {}
C {pg_inv.sym} 1260 900 0 0 {name=XI4}
C {lab_pin.sym} 1180 900 0 0 {name=l_XI4_in lab=gate_b_n}
C {lab_pin.sym} 1180 920 0 0 {name=l_XI4_out lab=gate_b_b}
C {lab_pin.sym} 1340 900 0 1 {name=l_XI4_vdd lab=vdd}
C {lab_pin.sym} 1340 920 0 1 {name=l_XI4_vss lab=vss}
T {
side b gate} 1200 945 0 0 0.2 0.2 {}
C {pg_drv.sym} 1680 900 0 0 {name=XO4}
C {lab_pin.sym} 1600 900 0 0 {name=l_XO4_in lab=gate_b_b}
C {lab_pin.sym} 1600 920 0 0 {name=l_XO4_out lab=p4}
C {lab_pin.sym} 1760 900 0 1 {name=l_XO4_vdd lab=vdd}
C {lab_pin.sym} 1760 920 0 1 {name=l_XO4_vss lab=vss}
T {
side b gate} 1620 945 0 0 0.2 0.2 {}
C {pg_nor2.sym} 2100 900 0 0 {name=XR2}
C {lab_pin.sym} 2020 900 0 0 {name=l_XR2_a lab=s1}
C {lab_pin.sym} 2020 920 0 0 {name=l_XR2_b lab=s2}
C {lab_pin.sym} 2020 940 0 0 {name=l_XR2_out lab=plate_a_b}
C {lab_pin.sym} 2180 900 0 1 {name=l_XR2_vdd lab=vdd}
C {lab_pin.sym} 2180 920 0 1 {name=l_XR2_vss lab=vss}
T {
side a plate rises early, falls late} 2040 945 0 0 0.2 0.2 {}
C {pg_drv.sym} 0 1160 0 0 {name=XO1}
C {lab_pin.sym} -80 1160 0 0 {name=l_XO1_in lab=plate_a_b}
C {lab_pin.sym} -80 1180 0 0 {name=l_XO1_out lab=p1}
C {lab_pin.sym} 80 1160 0 1 {name=l_XO1_vdd lab=vdd}
C {lab_pin.sym} 80 1180 0 1 {name=l_XO1_vss lab=vss}
T {
side a plate} -60 1205 0 0 0.2 0.2 {}
C {pg_nand2.sym} 420 1160 0 0 {name=XN6}
C {lab_pin.sym} 340 1160 0 0 {name=l_XN6_a lab=s1}
C {lab_pin.sym} 340 1180 0 0 {name=l_XN6_b lab=s2}
C {lab_pin.sym} 340 1200 0 0 {name=l_XN6_out lab=plate_b_n}
C {lab_pin.sym} 500 1160 0 1 {name=l_XN6_vdd lab=vdd}
C {lab_pin.sym} 500 1180 0 1 {name=l_XN6_vss lab=vss}
T {
side b plate rises early, falls late} 360 1205 0 0 0.2 0.2 {}
C {pg_inv.sym} 840 1160 0 0 {name=XI5}
C {lab_pin.sym} 760 1160 0 0 {name=l_XI5_in lab=plate_b_n}
C {lab_pin.sym} 760 1180 0 0 {name=l_XI5_out lab=plate_b_b}
C {lab_pin.sym} 920 1160 0 1 {name=l_XI5_vdd lab=vdd}
C {lab_pin.sym} 920 1180 0 1 {name=l_XI5_vss lab=vss}
T {
side b plate} 780 1205 0 0 0.2 0.2 {}
C {pg_drv.sym} 1260 1160 0 0 {name=XO2}
C {lab_pin.sym} 1180 1160 0 0 {name=l_XO2_in lab=plate_b_b}
C {lab_pin.sym} 1180 1180 0 0 {name=l_XO2_out lab=p2}
C {lab_pin.sym} 1340 1160 0 1 {name=l_XO2_vdd lab=vdd}
C {lab_pin.sym} 1340 1180 0 1 {name=l_XO2_vss lab=vss}
T {
side b plate} 1200 1205 0 0 0.2 0.2 {}
C {pg_inv.sym} 1680 1160 0 0 {name=XI6}
C {lab_pin.sym} 1600 1160 0 0 {name=l_XI6_in lab=s4}
C {lab_pin.sym} 1600 1180 0 0 {name=l_XI6_out lab=s4_b}
C {lab_pin.sym} 1760 1160 0 1 {name=l_XI6_vdd lab=vdd}
C {lab_pin.sym} 1760 1180 0 1 {name=l_XI6_vss lab=vss}
T {
strobe edge} 1620 1205 0 0 0.2 0.2 {}
C {pg_nor2.sym} 2100 1160 0 0 {name=XR3}
C {lab_pin.sym} 2020 1160 0 0 {name=l_XR3_a lab=s3}
C {lab_pin.sym} 2020 1180 0 0 {name=l_XR3_b lab=s4_b}
C {lab_pin.sym} 2020 1200 0 0 {name=l_XR3_out lab=reset_a}
C {lab_pin.sym} 2180 1160 0 1 {name=l_XR3_vdd lab=vdd}
C {lab_pin.sym} 2180 1180 0 1 {name=l_XR3_vss lab=vss}
T {
side a strobe while s falls} 2040 1205 0 0 0.2 0.2 {}
C {pg_drv.sym} 0 1420 0 0 {name=XO5}
C {lab_pin.sym} -80 1420 0 0 {name=l_XO5_in lab=reset_a}
C {lab_pin.sym} -80 1440 0 0 {name=l_XO5_out lab=p5}
C {lab_pin.sym} 80 1420 0 1 {name=l_XO5_vdd lab=vdd}
C {lab_pin.sym} 80 1440 0 1 {name=l_XO5_vss lab=vss}
T {
side a strobe} -60 1465 0 0 0.2 0.2 {}
C {pg_inv.sym} 420 1420 0 0 {name=XI7}
C {lab_pin.sym} 340 1420 0 0 {name=l_XI7_in lab=s3}
C {lab_pin.sym} 340 1440 0 0 {name=l_XI7_out lab=s3_b}
C {lab_pin.sym} 500 1420 0 1 {name=l_XI7_vdd lab=vdd}
C {lab_pin.sym} 500 1440 0 1 {name=l_XI7_vss lab=vss}
T {
strobe edge} 360 1465 0 0 0.2 0.2 {}
C {pg_nor2.sym} 840 1420 0 0 {name=XR4}
C {lab_pin.sym} 760 1420 0 0 {name=l_XR4_a lab=s3_b}
C {lab_pin.sym} 760 1440 0 0 {name=l_XR4_b lab=s4}
C {lab_pin.sym} 760 1460 0 0 {name=l_XR4_out lab=reset_b}
C {lab_pin.sym} 920 1420 0 1 {name=l_XR4_vdd lab=vdd}
C {lab_pin.sym} 920 1440 0 1 {name=l_XR4_vss lab=vss}
T {
side b strobe while s rises} 780 1465 0 0 0.2 0.2 {}
C {pg_drv.sym} 1260 1420 0 0 {name=XO6}
C {lab_pin.sym} 1180 1420 0 0 {name=l_XO6_in lab=reset_b}
C {lab_pin.sym} 1180 1440 0 0 {name=l_XO6_out lab=p6}
C {lab_pin.sym} 1340 1420 0 1 {name=l_XO6_vdd lab=vdd}
C {lab_pin.sym} 1340 1440 0 1 {name=l_XO6_vss lab=vss}
T {
side b strobe} 1200 1465 0 0 0.2 0.2 {}
C {capa.sym} 1680 1420 0 0 {name=Cclk_d
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 1680 1390 0 0 {name=l_Cclk_d_p lab=clk_d}
C {lab_pin.sym} 1680 1450 0 0 {name=l_Cclk_d_m lab=vss}
T {m=1 value=2f
estimated wire load, fanout of three} 1620 1465 0 0 0.2 0.2 {}
C {capa.sym} 2100 1420 0 0 {name=Cclk_d_b
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 2100 1390 0 0 {name=l_Cclk_d_b_p lab=clk_d_b}
C {lab_pin.sym} 2100 1450 0 0 {name=l_Cclk_d_b_m lab=vss}
T {m=1 value=2f
estimated wire load, fanout of three} 2040 1465 0 0 0.2 0.2 {}
C {capa.sym} 0 1680 0 0 {name=Cs0
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 0 1650 0 0 {name=l_Cs0_p lab=s0}
C {lab_pin.sym} 0 1710 0 0 {name=l_Cs0_m lab=vss}
T {m=1 value=2f
estimated wire load, fanout of three} -60 1725 0 0 0.2 0.2 {}
C {capa.sym} 420 1680 0 0 {name=Cs1
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 420 1650 0 0 {name=l_Cs1_p lab=s1}
C {lab_pin.sym} 420 1710 0 0 {name=l_Cs1_m lab=vss}
T {m=1 value=2f
estimated wire load, fanout of three} 360 1725 0 0 0.2 0.2 {}
C {capa.sym} 840 1680 0 0 {name=Cs2
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 840 1650 0 0 {name=l_Cs2_p lab=s2}
C {lab_pin.sym} 840 1710 0 0 {name=l_Cs2_m lab=vss}
T {m=1 value=2f
estimated wire load, fanout of three} 780 1725 0 0 0.2 0.2 {}
C {capa.sym} 1260 1680 0 0 {name=Cs3
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 1260 1650 0 0 {name=l_Cs3_p lab=s3}
C {lab_pin.sym} 1260 1710 0 0 {name=l_Cs3_m lab=vss}
T {m=1 value=2f
estimated wire load, fanout of three} 1200 1725 0 0 0.2 0.2 {}
C {capa.sym} 1680 1680 0 0 {name=Cs4
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 1680 1650 0 0 {name=l_Cs4_p lab=s4}
C {lab_pin.sym} 1680 1710 0 0 {name=l_Cs4_m lab=vss}
T {m=1 value=2f
estimated wire load, fanout of three} 1620 1725 0 0 0.2 0.2 {}
C {capa.sym} 2100 1680 0 0 {name=Cs5
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 2100 1650 0 0 {name=l_Cs5_p lab=s5}
C {lab_pin.sym} 2100 1710 0 0 {name=l_Cs5_m lab=vss}
T {m=1 value=2f
estimated wire load, fanout of three} 2040 1725 0 0 0.2 0.2 {}
