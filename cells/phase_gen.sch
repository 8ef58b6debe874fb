v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_gen} 120 -720 0 0 0.4 0.4 {}
T {An event starts at every change of s0 = en_hv and (toggle0_hv xor toggle1_hv).
The delay chain runs from s0 alone, so an event that has started always completes.} 120 -670 0 0 0.25 0.25 {}
T {side bit} 120 -400 0 0 0.3 0.3 {}
T {delayed copies, each cell also returns the complement of its input} 2100 -400 0 0 0.3 0.3 {}
T {bottom plates, the rising one leads} 1900 40 0 0 0.25 0.25 {}
T {boosted gates, off first and on last} 1900 440 0 0 0.25 0.25 {}
T {reset strobes, one delay wide} 1900 840 0 0 0.25 0.25 {}
T {estimated wire loads, fanout of two to three} 120 560 0 0 0.3 0.3 {}
T {select complement} 245 -100 0 0 0.2 0.2 {}
T {toggle complement for the exclusive or} 245 150 0 0 0.2 0.2 {}
T {toggle0 xor toggle1} 645 -10 0 0 0.2 0.2 {}
T {enable complement} 885 -300 0 0 0.2 0.2 {}
T {side bit held at 0 while disabled} 1205 -300 0 0 0.2 0.2 {}
T {buffers the side bit after
two transmission gates} 1485 -310 0 0 0.2 0.2 {}
T {side bit for the delay
chain and the gate phases} 1785 -310 0 0 0.2 0.2 {}
T {side bit delayed once} 2125 -300 0 0 0.2 0.2 {}
T {side bit delayed twice} 2505 -300 0 0 0.2 0.2 {}
T {side bit delayed three times} 2885 -300 0 0 0.2 0.2 {}
T {side bit delayed four times} 3265 -300 0 0 0.2 0.2 {}
T {side bit delayed five times} 3645 -300 0 0 0.2 0.2 {}
T {complement of the last copy} 3945 -300 0 0 0.2 0.2 {}
T {not (s1 or s2)} 2345 10 0 0 0.2 0.2 {}
T {side a plate} 2645 10 0 0 0.2 0.2 {}
T {s1 and s2} 2345 210 0 0 0.2 0.2 {}
T {side b plate} 2645 210 0 0 0.2 0.2 {}
T {not (s0 or s5)} 2345 410 0 0 0.2 0.2 {}
T {side a gate} 2645 410 0 0 0.2 0.2 {}
T {s0 and s5} 2345 610 0 0 0.2 0.2 {}
T {side b gate} 2645 610 0 0 0.2 0.2 {}
T {side a strobe while s falls,
s4 and not s3} 2345 800 0 0 0.2 0.2 {}
T {side a strobe into
both stages} 2645 800 0 0 0.2 0.2 {}
T {side b strobe while s rises,
s3 and not s4} 2345 1000 0 0 0.2 0.2 {}
T {side b strobe into
both stages} 2645 1000 0 0 0.2 0.2 {}
T {estimate} 175 775 0 0 0.2 0.2 {}
T {estimate} 295 775 0 0 0.2 0.2 {}
T {estimate} 415 775 0 0 0.2 0.2 {}
T {estimate} 535 775 0 0 0.2 0.2 {}
T {estimate} 655 775 0 0 0.2 0.2 {}
T {estimate} 775 775 0 0 0.2 0.2 {}
T {estimate} 895 775 0 0 0.2 0.2 {}
T {estimate} 1015 775 0 0 0.2 0.2 {}
T {estimate} 1135 775 0 0 0.2 0.2 {}
T {estimate} 1255 775 0 0 0.2 0.2 {}
T {estimate} 1375 775 0 0 0.2 0.2 {}
T {estimate} 1495 775 0 0 0.2 0.2 {}
T {estimate} 1615 775 0 0 0.2 0.2 {}
N 120 0 220 0 {lab=toggle1_hv}
N 160 -80 160 0 {lab=toggle1_hv}
N 160 -80 580 -80 {lab=toggle1_hv}
N 580 -80 580 100 {lab=toggle1_hv}
N 580 100 620 100 {lab=toggle1_hv}
N 200 20 220 20 {lab=toggle1_b}
N 200 20 200 70 {lab=toggle1_b}
N 200 70 540 70 {lab=toggle1_b}
N 540 70 540 120 {lab=toggle1_b}
N 540 120 620 120 {lab=toggle1_b}
N 120 240 220 240 {lab=toggle0_hv}
N 600 140 620 140 {lab=toggle0_hv}
N 200 260 220 260 {lab=toggle0_b}
N 200 260 200 310 {lab=toggle0_b}
N 200 310 560 310 {lab=toggle0_b}
N 560 160 560 310 {lab=toggle0_b}
N 560 160 620 160 {lab=toggle0_b}
N 780 100 1160 100 {lab=parity}
N 1160 -160 1160 100 {lab=parity}
N 1160 -160 1180 -160 {lab=parity}
N 120 -200 860 -200 {lab=en_hv}
N 820 -320 820 -200 {lab=en_hv}
N 820 -320 1140 -320 {lab=en_hv}
N 1140 -320 1140 -200 {lab=en_hv}
N 1140 -200 1180 -200 {lab=en_hv}
N 840 -180 860 -180 {lab=en_b}
N 840 -180 840 -130 {lab=en_b}
N 840 -130 1120 -130 {lab=en_b}
N 1120 -180 1120 -130 {lab=en_b}
N 1120 -180 1180 -180 {lab=en_b}
N 1340 -200 1460 -200 {lab=side}
N 1440 -180 1460 -180 {lab=side_b}
N 1440 -180 1440 -130 {lab=side_b}
N 1440 -130 1700 -130 {lab=side_b}
N 1700 -200 1700 -130 {lab=side_b}
N 1700 -200 1760 -200 {lab=side_b}
N 1740 -180 1760 -180 {lab=s0}
N 1740 -180 1740 -110 {lab=s0}
N 1740 -110 2000 -110 {lab=s0}
N 2000 -200 2000 -110 {lab=s0}
N 2000 -200 2100 -200 {lab=s0}
N 2060 -180 2100 -180 {lab=s0_b}
N 2060 -180 2060 -120 {lab=s0_b}
N 2080 -160 2100 -160 {lab=s1}
N 2080 -160 2080 -110 {lab=s1}
N 2080 -110 2360 -110 {lab=s1}
N 2360 -200 2360 -110 {lab=s1}
N 2360 -200 2480 -200 {lab=s1}
N 2440 -180 2480 -180 {lab=s1_b}
N 2440 -180 2440 -120 {lab=s1_b}
N 2460 -160 2480 -160 {lab=s2}
N 2460 -160 2460 -110 {lab=s2}
N 2460 -110 2740 -110 {lab=s2}
N 2740 -200 2740 -110 {lab=s2}
N 2740 -200 2860 -200 {lab=s2}
N 2820 -180 2860 -180 {lab=s2_b}
N 2820 -180 2820 -120 {lab=s2_b}
N 2840 -160 2860 -160 {lab=s3}
N 2840 -160 2840 -110 {lab=s3}
N 2840 -110 3120 -110 {lab=s3}
N 3120 -200 3120 -110 {lab=s3}
N 3120 -200 3240 -200 {lab=s3}
N 3200 -180 3240 -180 {lab=s3_b}
N 3200 -180 3200 -120 {lab=s3_b}
N 3220 -160 3240 -160 {lab=s4}
N 3220 -160 3220 -110 {lab=s4}
N 3220 -110 3500 -110 {lab=s4}
N 3500 -200 3500 -110 {lab=s4}
N 3500 -200 3620 -200 {lab=s4}
N 3580 -180 3620 -180 {lab=s4_b}
N 3580 -180 3580 -120 {lab=s4_b}
N 3600 -160 3620 -160 {lab=s5}
N 3600 -160 3600 -110 {lab=s5}
N 3600 -110 3880 -110 {lab=s5}
N 3880 -200 3880 -110 {lab=s5}
N 3880 -200 3920 -200 {lab=s5}
N 3900 -180 3920 -180 {lab=s5_b}
N 3900 -180 3900 -130 {lab=s5_b}
N 3900 -130 4160 -130 {lab=s5_b}
N 2280 100 2320 100 {lab=s1_b}
N 2280 120 2320 120 {lab=s1}
N 2280 140 2320 140 {lab=s2_b}
N 2480 100 2620 100 {lab=plate_a_b}
N 2600 120 2620 120 {lab=p1}
N 2600 120 2600 180 {lab=p1}
N 2600 180 2900 180 {lab=p1}
N 2280 300 2320 300 {lab=s1}
N 2280 320 2320 320 {lab=s1_b}
N 2280 340 2320 340 {lab=s2}
N 2480 300 2620 300 {lab=plate_b_b}
N 2600 320 2620 320 {lab=p2}
N 2600 320 2600 380 {lab=p2}
N 2600 380 2900 380 {lab=p2}
N 2280 500 2320 500 {lab=s0_b}
N 2280 520 2320 520 {lab=s0}
N 2280 540 2320 540 {lab=s5_b}
N 2480 500 2620 500 {lab=gate_a_b}
N 2600 520 2620 520 {lab=p3}
N 2600 520 2600 580 {lab=p3}
N 2600 580 2900 580 {lab=p3}
N 2280 700 2320 700 {lab=s0}
N 2280 720 2320 720 {lab=s0_b}
N 2280 740 2320 740 {lab=s5}
N 2480 700 2620 700 {lab=gate_b_b}
N 2600 720 2620 720 {lab=p4}
N 2600 720 2600 780 {lab=p4}
N 2600 780 2900 780 {lab=p4}
N 2280 900 2320 900 {lab=s3_b}
N 2280 920 2320 920 {lab=s3}
N 2280 940 2320 940 {lab=s4}
N 2480 900 2620 900 {lab=reset_a}
N 2600 920 2620 920 {lab=p5}
N 2600 920 2600 980 {lab=p5}
N 2600 980 2900 980 {lab=p5}
N 2280 1100 2320 1100 {lab=s3}
N 2280 1120 2320 1120 {lab=s3_b}
N 2280 1140 2320 1140 {lab=s4_b}
N 2480 1100 2620 1100 {lab=reset_b}
N 2600 1120 2620 1120 {lab=p6}
N 2600 1120 2600 1180 {lab=p6}
N 2600 1180 2900 1180 {lab=p6}
N 380 0 400 0 {lab=vdd}
N 380 20 400 20 {lab=vss}
N 380 240 400 240 {lab=vdd}
N 380 260 400 260 {lab=vss}
N 780 120 800 120 {lab=vdd}
N 780 140 800 140 {lab=vss}
N 1020 -200 1040 -200 {lab=vdd}
N 1020 -180 1040 -180 {lab=vss}
N 1340 -180 1360 -180 {lab=vdd}
N 1340 -160 1360 -160 {lab=vss}
N 1620 -200 1640 -200 {lab=vdd}
N 1620 -180 1640 -180 {lab=vss}
N 1920 -200 1940 -200 {lab=vdd}
N 1920 -180 1940 -180 {lab=vss}
N 2260 -200 2280 -200 {lab=nbias}
N 2260 -180 2280 -180 {lab=vdd}
N 2260 -160 2280 -160 {lab=vss}
N 2640 -200 2660 -200 {lab=nbias}
N 2640 -180 2660 -180 {lab=vdd}
N 2640 -160 2660 -160 {lab=vss}
N 3020 -200 3040 -200 {lab=nbias}
N 3020 -180 3040 -180 {lab=vdd}
N 3020 -160 3040 -160 {lab=vss}
N 3400 -200 3420 -200 {lab=nbias}
N 3400 -180 3420 -180 {lab=vdd}
N 3400 -160 3420 -160 {lab=vss}
N 3780 -200 3800 -200 {lab=nbias}
N 3780 -180 3800 -180 {lab=vdd}
N 3780 -160 3800 -160 {lab=vss}
N 4080 -200 4100 -200 {lab=vdd}
N 4080 -180 4100 -180 {lab=vss}
N 2480 120 2500 120 {lab=vdd}
N 2480 140 2500 140 {lab=vss}
N 2780 100 2800 100 {lab=vdd}
N 2780 120 2800 120 {lab=vss}
N 2480 320 2500 320 {lab=vdd}
N 2480 340 2500 340 {lab=vss}
N 2780 300 2800 300 {lab=vdd}
N 2780 320 2800 320 {lab=vss}
N 2480 520 2500 520 {lab=vdd}
N 2480 540 2500 540 {lab=vss}
N 2780 500 2800 500 {lab=vdd}
N 2780 520 2800 520 {lab=vss}
N 2480 720 2500 720 {lab=vdd}
N 2480 740 2500 740 {lab=vss}
N 2780 700 2800 700 {lab=vdd}
N 2780 720 2800 720 {lab=vss}
N 2480 920 2500 920 {lab=vdd}
N 2480 940 2500 940 {lab=vss}
N 2780 900 2800 900 {lab=vdd}
N 2780 920 2800 920 {lab=vss}
N 2480 1120 2500 1120 {lab=vdd}
N 2480 1140 2500 1140 {lab=vss}
N 2780 1100 2800 1100 {lab=vdd}
N 2780 1120 2800 1120 {lab=vss}
N 200 640 200 670 {lab=side_b}
N 320 640 320 670 {lab=s0}
N 440 640 440 670 {lab=s0_b}
N 560 640 560 670 {lab=s1}
N 680 640 680 670 {lab=s1_b}
N 800 640 800 670 {lab=s2}
N 920 640 920 670 {lab=s2_b}
N 1040 640 1040 670 {lab=s3}
N 1160 640 1160 670 {lab=s3_b}
N 1280 640 1280 670 {lab=s4}
N 1400 640 1400 670 {lab=s4_b}
N 1520 640 1520 670 {lab=s5}
N 1640 640 1640 670 {lab=s5_b}
N 200 730 200 760 {lab=vss}
N 320 730 320 760 {lab=vss}
N 440 730 440 760 {lab=vss}
N 560 730 560 760 {lab=vss}
N 680 730 680 760 {lab=vss}
N 800 730 800 760 {lab=vss}
N 920 730 920 760 {lab=vss}
N 1040 730 1040 760 {lab=vss}
N 1160 730 1160 760 {lab=vss}
N 1280 730 1280 760 {lab=vss}
N 1400 730 1400 760 {lab=vss}
N 1520 730 1520 760 {lab=vss}
N 1640 730 1640 760 {lab=vss}
N 160 760 1640 760 {lab=vss}
C {ipin.sym} 120 240 0 0 {name=p0 lab=toggle0_hv}
C {ipin.sym} 120 0 0 0 {name=p1 lab=toggle1_hv}
C {ipin.sym} 120 -200 0 0 {name=p2 lab=en_hv}
C {ipin.sym} 120 -460 0 0 {name=p3 lab=nbias}
C {opin.sym} 2900 180 0 0 {name=p4 lab=p1}
C {opin.sym} 2900 380 0 0 {name=p5 lab=p2}
C {opin.sym} 2900 580 0 0 {name=p6 lab=p3}
C {opin.sym} 2900 780 0 0 {name=p7 lab=p4}
C {opin.sym} 2900 980 0 0 {name=p8 lab=p5}
C {opin.sym} 2900 1180 0 0 {name=p9 lab=p6}
C {iopin.sym} 120 -540 0 1 {name=p10 lab=vdd}
C {iopin.sym} 120 -500 0 1 {name=p11 lab=vss}
C {pg_inv.sym} 300 0 0 0 {name=XI2}
C {pg_inv.sym} 300 240 0 0 {name=XI1}
C {pg_mux.sym} 700 100 0 0 {name=XM1}
C {pg_inv.sym} 940 -200 0 0 {name=XI3}
C {pg_pass.sym} 1260 -200 0 0 {name=XP1}
C {pg_inv.sym} 1540 -200 0 0 {name=XI4}
C {pg_inv.sym} 1840 -200 0 0 {name=XI5}
C {delay_cell.sym} 2180 -200 0 0 {name=XD1}
C {delay_cell.sym} 2560 -200 0 0 {name=XD2}
C {delay_cell.sym} 2940 -200 0 0 {name=XD3}
C {delay_cell.sym} 3320 -200 0 0 {name=XD4}
C {delay_cell.sym} 3700 -200 0 0 {name=XD5}
C {pg_inv.sym} 4000 -200 0 0 {name=XI6}
C {pg_pass.sym} 2400 100 0 0 {name=XP4}
C {pg_drv.sym} 2700 100 0 0 {name=XO1}
C {pg_pass.sym} 2400 300 0 0 {name=XP5}
C {pg_drv.sym} 2700 300 0 0 {name=XO2}
C {pg_pass.sym} 2400 500 0 0 {name=XP2}
C {pg_drv.sym} 2700 500 0 0 {name=XO3}
C {pg_pass.sym} 2400 700 0 0 {name=XP3}
C {pg_drv.sym} 2700 700 0 0 {name=XO4}
C {pg_pass.sym} 2400 900 0 0 {name=XP6}
C {pg_strobe.sym} 2700 900 0 0 {name=XO5}
C {pg_pass.sym} 2400 1100 0 0 {name=XP7}
C {pg_strobe.sym} 2700 1100 0 0 {name=XO6}
C {lab_pin.sym} 300 70 0 1 {name=l1 lab=toggle1_b}
C {lab_pin.sym} 300 310 0 1 {name=l2 lab=toggle0_b}
C {lab_pin.sym} 600 140 0 0 {name=l3 lab=toggle0_hv}
C {lab_pin.sym} 960 100 0 1 {name=l4 lab=parity}
C {lab_pin.sym} 960 -130 0 1 {name=l5 lab=en_b}
C {lab_pin.sym} 1380 -200 0 1 {name=l6 lab=side}
C {lab_pin.sym} 1540 -130 0 1 {name=l7 lab=side_b}
C {lab_pin.sym} 1840 -110 0 1 {name=l8 lab=s0}
C {lab_pin.sym} 2060 -120 0 0 {name=l9 lab=s0_b}
C {lab_pin.sym} 2200 -110 0 1 {name=l10 lab=s1}
C {lab_pin.sym} 2440 -120 0 0 {name=l11 lab=s1_b}
C {lab_pin.sym} 2580 -110 0 1 {name=l12 lab=s2}
C {lab_pin.sym} 2820 -120 0 0 {name=l13 lab=s2_b}
C {lab_pin.sym} 2960 -110 0 1 {name=l14 lab=s3}
C {lab_pin.sym} 3200 -120 0 0 {name=l15 lab=s3_b}
C {lab_pin.sym} 3340 -110 0 1 {name=l16 lab=s4}
C {lab_pin.sym} 3580 -120 0 0 {name=l17 lab=s4_b}
C {lab_pin.sym} 3720 -110 0 1 {name=l18 lab=s5}
C {lab_pin.sym} 4160 -130 0 1 {name=l19 lab=s5_b}
C {lab_pin.sym} 2280 100 0 0 {name=l20 lab=s1_b}
C {lab_pin.sym} 2280 120 0 0 {name=l21 lab=s1}
C {lab_pin.sym} 2280 140 0 0 {name=l22 lab=s2_b}
C {lab_pin.sym} 2500 100 0 1 {name=l23 lab=plate_a_b}
C {lab_pin.sym} 2280 300 0 0 {name=l24 lab=s1}
C {lab_pin.sym} 2280 320 0 0 {name=l25 lab=s1_b}
C {lab_pin.sym} 2280 340 0 0 {name=l26 lab=s2}
C {lab_pin.sym} 2500 300 0 1 {name=l27 lab=plate_b_b}
C {lab_pin.sym} 2280 500 0 0 {name=l28 lab=s0_b}
C {lab_pin.sym} 2280 520 0 0 {name=l29 lab=s0}
C {lab_pin.sym} 2280 540 0 0 {name=l30 lab=s5_b}
C {lab_pin.sym} 2500 500 0 1 {name=l31 lab=gate_a_b}
C {lab_pin.sym} 2280 700 0 0 {name=l32 lab=s0}
C {lab_pin.sym} 2280 720 0 0 {name=l33 lab=s0_b}
C {lab_pin.sym} 2280 740 0 0 {name=l34 lab=s5}
C {lab_pin.sym} 2500 700 0 1 {name=l35 lab=gate_b_b}
C {lab_pin.sym} 2280 900 0 0 {name=l36 lab=s3_b}
C {lab_pin.sym} 2280 920 0 0 {name=l37 lab=s3}
C {lab_pin.sym} 2280 940 0 0 {name=l38 lab=s4}
C {lab_pin.sym} 2500 900 0 1 {name=l39 lab=reset_a}
C {lab_pin.sym} 2280 1100 0 0 {name=l40 lab=s3}
C {lab_pin.sym} 2280 1120 0 0 {name=l41 lab=s3_b}
C {lab_pin.sym} 2280 1140 0 0 {name=l42 lab=s4_b}
C {lab_pin.sym} 2500 1100 0 1 {name=l43 lab=reset_b}
C {lab_pin.sym} 400 0 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 400 20 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 400 240 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 400 260 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 800 120 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 800 140 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1040 -200 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1040 -180 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1360 -180 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1360 -160 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1640 -200 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1640 -180 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1940 -200 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 1940 -180 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 2280 -200 0 1 {name=l58 lab=nbias}
C {lab_pin.sym} 2280 -180 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2280 -160 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 2660 -200 0 1 {name=l61 lab=nbias}
C {lab_pin.sym} 2660 -180 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 2660 -160 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 3040 -200 0 1 {name=l64 lab=nbias}
C {lab_pin.sym} 3040 -180 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 3040 -160 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 3420 -200 0 1 {name=l67 lab=nbias}
C {lab_pin.sym} 3420 -180 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 3420 -160 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 3800 -200 0 1 {name=l70 lab=nbias}
C {lab_pin.sym} 3800 -180 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 3800 -160 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 4100 -200 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 4100 -180 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 2500 120 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2500 140 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 2800 100 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2800 120 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 2500 320 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 2500 340 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 2800 300 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 2800 320 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 2500 520 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 2500 540 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 2800 500 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2800 520 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 2500 720 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2500 740 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 2800 700 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 2800 720 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 2500 920 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2500 940 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 2800 900 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2800 920 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 2500 1120 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2500 1140 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 2800 1100 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 2800 1120 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 200 640 0 0 {name=l99 lab=side_b}
C {lab_pin.sym} 320 640 0 0 {name=l100 lab=s0}
C {lab_pin.sym} 440 640 0 0 {name=l101 lab=s0_b}
C {lab_pin.sym} 560 640 0 0 {name=l102 lab=s1}
C {lab_pin.sym} 680 640 0 0 {name=l103 lab=s1_b}
C {lab_pin.sym} 800 640 0 0 {name=l104 lab=s2}
C {lab_pin.sym} 920 640 0 0 {name=l105 lab=s2_b}
C {lab_pin.sym} 1040 640 0 0 {name=l106 lab=s3}
C {lab_pin.sym} 1160 640 0 0 {name=l107 lab=s3_b}
C {lab_pin.sym} 1280 640 0 0 {name=l108 lab=s4}
C {lab_pin.sym} 1400 640 0 0 {name=l109 lab=s4_b}
C {lab_pin.sym} 1520 640 0 0 {name=l110 lab=s5}
C {lab_pin.sym} 1640 640 0 0 {name=l111 lab=s5_b}
C {lab_pin.sym} 160 760 0 0 {name=l112 lab=vss}
C {capa.sym} 200 700 0 0 {name=Cside_b
m=1
value=2f
footprint=none
device=wire_estimate
}
C {capa.sym} 320 700 0 0 {name=Cs0
m=1
value=2f
footprint=none
device=wire_estimate
}
C {capa.sym} 440 700 0 0 {name=Cs0_b
m=1
value=2f
footprint=none
device=wire_estimate
}
C {capa.sym} 560 700 0 0 {name=Cs1
m=1
value=2f
footprint=none
device=wire_estimate
}
C {capa.sym} 680 700 0 0 {name=Cs1_b
m=1
value=2f
footprint=none
device=wire_estimate
}
C {capa.sym} 800 700 0 0 {name=Cs2
m=1
value=2f
footprint=none
device=wire_estimate
}
C {capa.sym} 920 700 0 0 {name=Cs2_b
m=1
value=2f
footprint=none
device=wire_estimate
}
C {capa.sym} 1040 700 0 0 {name=Cs3
m=1
value=2f
footprint=none
device=wire_estimate
}
C {capa.sym} 1160 700 0 0 {name=Cs3_b
m=1
value=2f
footprint=none
device=wire_estimate
}
C {capa.sym} 1280 700 0 0 {name=Cs4
m=1
value=2f
footprint=none
device=wire_estimate
}
C {capa.sym} 1400 700 0 0 {name=Cs4_b
m=1
value=2f
footprint=none
device=wire_estimate
}
C {capa.sym} 1520 700 0 0 {name=Cs5
m=1
value=2f
footprint=none
device=wire_estimate
}
C {capa.sym} 1640 700 0 0 {name=Cs5_b
m=1
value=2f
footprint=none
device=wire_estimate
}
