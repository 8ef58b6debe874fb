v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider} -1060 -1000 0 0 0.6 0.6 {}
T {Ratio vfb/vout = (4 ru + k rs) / (20 ru + 40 rs) at code k, 0.2 at code 8, 0.08% of vout per code.
A higher code raises the ratio and so lowers the regulated output.
The string has five sections of 4 units and 8 steps, with taps string_0 to string_15 in the lowest two.
The compensation capacitors grow upwards by k times 0.13 pF, the parasitic of one section with its share of the tap tree.
Their 3 pF base keeps the comparator's input, which changes with the corner, a small share of vfb's node.
C1 is 0.33 pF smaller for that input, so under the start-up ramp vfb leads the output a little at every corner.
A lag would delay the hand-over to regulation and add to the overshoot, where a lead only advances it.
vdd is not used by the NMOS tap tree.} -1060 -940 0 0 0.25 0.25 {}
T {tap tree, bit 0 next to the string
all 30 switches w=1u l=0.5u,
1.8 V of gate drive at 1.2 V} 300 240 0 0 0.25 0.25 {}
N -1060 -600 -970 -600 {lab=vout}
N -1000 -600 -1000 -700 {lab=vout}
N -1000 -700 -530 -700 {lab=vout}
N -470 -700 -30 -700 {lab=upper3}
N -30 -700 -30 -600 {lab=upper3}
N -30 -600 -30 -400 {lab=upper3}
N -470 -500 -30 -500 {lab=upper3}
N -530 -500 -970 -500 {lab=upper2}
N -970 -500 -970 -400 {lab=upper2}
N -970 -400 -970 -200 {lab=upper2}
N -530 -300 -970 -300 {lab=upper2}
N -470 -300 0 -300 {lab=upper1}
N 0 -300 0 -200 {lab=upper1}
N -30 -200 0 -200 {lab=upper1}
N 0 -200 0 -30 {lab=upper1}
N -200 -100 0 -100 {lab=upper1}
N -200 -100 -200 610 {lab=upper1}
N -200 670 -200 1380 {lab=string_8}
N -200 1380 0 1380 {lab=string_8}
N -200 1380 -200 2070 {lab=string_8}
N -200 2130 -200 2840 {lab=vss}
N -260 2840 0 2840 {lab=vss}
N 0 2790 0 2840 {lab=vss}
N -90 -600 -110 -600 {lab=chain49}
N -170 -600 -190 -600 {lab=chain50}
N -250 -600 -270 -600 {lab=chain51}
N -330 -600 -350 -600 {lab=chain52}
N -410 -600 -430 -600 {lab=chain53}
N -490 -600 -510 -600 {lab=chain54}
N -570 -600 -590 -600 {lab=chain55}
N -650 -600 -670 -600 {lab=chain56}
N -730 -600 -750 -600 {lab=chain57}
N -810 -600 -830 -600 {lab=chain58}
N -890 -600 -910 -600 {lab=chain59}
N -90 -400 -110 -400 {lab=chain47}
N -170 -400 -190 -400 {lab=chain46}
N -250 -400 -270 -400 {lab=chain45}
N -330 -400 -350 -400 {lab=chain44}
N -410 -400 -430 -400 {lab=chain43}
N -490 -400 -510 -400 {lab=chain42}
N -570 -400 -590 -400 {lab=chain41}
N -650 -400 -670 -400 {lab=chain40}
N -730 -400 -750 -400 {lab=chain39}
N -810 -400 -830 -400 {lab=chain38}
N -890 -400 -910 -400 {lab=chain37}
N -90 -200 -110 -200 {lab=chain25}
N -170 -200 -190 -200 {lab=chain26}
N -250 -200 -270 -200 {lab=chain27}
N -330 -200 -350 -200 {lab=chain28}
N -410 -200 -430 -200 {lab=chain29}
N -490 -200 -510 -200 {lab=chain30}
N -570 -200 -590 -200 {lab=chain31}
N -650 -200 -670 -200 {lab=chain32}
N -730 -200 -750 -200 {lab=chain33}
N -810 -200 -830 -200 {lab=chain34}
N -890 -200 -910 -200 {lab=chain35}
N 0 90 0 30 {lab=chain23}
N 0 210 0 150 {lab=chain22}
N 0 330 0 270 {lab=chain21}
N 0 450 0 390 {lab=chain20}
N 0 570 0 510 {lab=string_15}
N 0 690 0 630 {lab=string_14}
N 0 810 0 750 {lab=string_13}
N 0 930 0 870 {lab=string_12}
N 0 1050 0 990 {lab=string_11}
N 0 1170 0 1110 {lab=string_10}
N 0 1290 0 1230 {lab=string_9}
N 0 1410 0 1350 {lab=string_8}
N 0 1530 0 1470 {lab=string_7}
N 0 1650 0 1590 {lab=string_6}
N 0 1770 0 1710 {lab=string_5}
N 0 1890 0 1830 {lab=string_4}
N 0 2010 0 1950 {lab=string_3}
N 0 2130 0 2070 {lab=string_2}
N 0 2250 0 2190 {lab=string_1}
N 0 2370 0 2310 {lab=string_0}
N 0 2490 0 2430 {lab=chain3}
N 0 2610 0 2550 {lab=chain2}
N 0 2730 0 2670 {lab=chain1}
N 0 540 170 540 {lab=string_15}
N 0 660 170 660 {lab=string_14}
N 0 780 170 780 {lab=string_13}
N 0 900 170 900 {lab=string_12}
N 0 1020 170 1020 {lab=string_11}
N 0 1140 170 1140 {lab=string_10}
N 0 1260 170 1260 {lab=string_9}
N 0 1380 170 1380 {lab=string_8}
N 0 1500 170 1500 {lab=string_7}
N 0 1620 170 1620 {lab=string_6}
N 0 1740 170 1740 {lab=string_5}
N 0 1860 170 1860 {lab=string_4}
N 0 1980 170 1980 {lab=string_3}
N 0 2100 170 2100 {lab=string_2}
N 0 2220 170 2220 {lab=string_1}
N 0 2340 170 2340 {lab=string_0}
N 200 540 200 520 {lab=vss}
N 200 660 200 640 {lab=vss}
N 200 780 200 760 {lab=vss}
N 200 900 200 880 {lab=vss}
N 200 1020 200 1000 {lab=vss}
N 200 1140 200 1120 {lab=vss}
N 200 1260 200 1240 {lab=vss}
N 200 1380 200 1360 {lab=vss}
N 200 1500 200 1480 {lab=vss}
N 200 1620 200 1600 {lab=vss}
N 200 1740 200 1720 {lab=vss}
N 200 1860 200 1840 {lab=vss}
N 200 1980 200 1960 {lab=vss}
N 200 2100 200 2080 {lab=vss}
N 200 2220 200 2200 {lab=vss}
N 200 2340 200 2320 {lab=vss}
N 230 540 260 540 {lab=select1_7}
N 230 660 260 660 {lab=select1_7}
N 260 540 260 660 {lab=select1_7}
N 230 780 260 780 {lab=select1_6}
N 230 900 260 900 {lab=select1_6}
N 260 780 260 900 {lab=select1_6}
N 230 1020 260 1020 {lab=select1_5}
N 230 1140 260 1140 {lab=select1_5}
N 260 1020 260 1140 {lab=select1_5}
N 230 1260 260 1260 {lab=select1_4}
N 230 1380 260 1380 {lab=select1_4}
N 260 1260 260 1380 {lab=select1_4}
N 230 1500 260 1500 {lab=select1_3}
N 230 1620 260 1620 {lab=select1_3}
N 260 1500 260 1620 {lab=select1_3}
N 230 1740 260 1740 {lab=select1_2}
N 230 1860 260 1860 {lab=select1_2}
N 260 1740 260 1860 {lab=select1_2}
N 230 1980 260 1980 {lab=select1_1}
N 230 2100 260 2100 {lab=select1_1}
N 260 1980 260 2100 {lab=select1_1}
N 230 2220 260 2220 {lab=select1_0}
N 230 2340 260 2340 {lab=select1_0}
N 260 2220 260 2340 {lab=select1_0}
N 260 600 370 600 {lab=select1_7}
N 260 840 370 840 {lab=select1_6}
N 260 1080 370 1080 {lab=select1_5}
N 260 1320 370 1320 {lab=select1_4}
N 260 1560 370 1560 {lab=select1_3}
N 260 1800 370 1800 {lab=select1_2}
N 260 2040 370 2040 {lab=select1_1}
N 260 2280 370 2280 {lab=select1_0}
N 400 600 400 580 {lab=vss}
N 400 840 400 820 {lab=vss}
N 400 1080 400 1060 {lab=vss}
N 400 1320 400 1300 {lab=vss}
N 400 1560 400 1540 {lab=vss}
N 400 1800 400 1780 {lab=vss}
N 400 2040 400 2020 {lab=vss}
N 400 2280 400 2260 {lab=vss}
N 430 600 460 600 {lab=select2_3}
N 430 840 460 840 {lab=select2_3}
N 460 600 460 840 {lab=select2_3}
N 430 1080 460 1080 {lab=select2_2}
N 430 1320 460 1320 {lab=select2_2}
N 460 1080 460 1320 {lab=select2_2}
N 430 1560 460 1560 {lab=select2_1}
N 430 1800 460 1800 {lab=select2_1}
N 460 1560 460 1800 {lab=select2_1}
N 430 2040 460 2040 {lab=select2_0}
N 430 2280 460 2280 {lab=select2_0}
N 460 2040 460 2280 {lab=select2_0}
N 460 720 570 720 {lab=select2_3}
N 460 1200 570 1200 {lab=select2_2}
N 460 1680 570 1680 {lab=select2_1}
N 460 2160 570 2160 {lab=select2_0}
N 600 720 600 700 {lab=vss}
N 600 1200 600 1180 {lab=vss}
N 600 1680 600 1660 {lab=vss}
N 600 2160 600 2140 {lab=vss}
N 630 720 660 720 {lab=select3_1}
N 630 1200 660 1200 {lab=select3_1}
N 660 720 660 1200 {lab=select3_1}
N 630 1680 660 1680 {lab=select3_0}
N 630 2160 660 2160 {lab=select3_0}
N 660 1680 660 2160 {lab=select3_0}
N 660 960 770 960 {lab=select3_1}
N 660 1920 770 1920 {lab=select3_0}
N 800 960 800 940 {lab=vss}
N 800 1920 800 1900 {lab=vss}
N 830 960 860 960 {lab=vfb}
N 830 1920 860 1920 {lab=vfb}
N 860 960 860 1920 {lab=vfb}
N 860 1440 940 1440 {lab=vfb}
C {iopin.sym} -1060 -600 0 1 {name=p1 lab=vout}
C {opin.sym} 940 1440 0 0 {name=p2 lab=vfb}
C {ipin.sym} 1100 2400 0 0 {name=p3 lab=tap0}
C {ipin.sym} 1100 2440 0 0 {name=p4 lab=tap1}
C {ipin.sym} 1100 2480 0 0 {name=p5 lab=tap2}
C {ipin.sym} 1100 2520 0 0 {name=p6 lab=tap3}
C {ipin.sym} 1100 2560 0 0 {name=p7 lab=tapb0}
C {ipin.sym} 1100 2600 0 0 {name=p8 lab=tapb1}
C {ipin.sym} 1100 2640 0 0 {name=p9 lab=tapb2}
C {ipin.sym} 1100 2680 0 0 {name=p10 lab=tapb3}
C {iopin.sym} 1100 2740 0 1 {name=p11 lab=vdd}
C {iopin.sym} -260 2840 0 1 {name=p12 lab=vss}
C {lab_wire.sym} -1000 -650 3 0 {name=l1 lab=vout}
C {lab_wire.sym} -30 -650 3 0 {name=l2 lab=upper3}
C {lab_wire.sym} -970 -250 3 0 {name=l3 lab=upper2}
C {lab_wire.sym} 0 -80 3 0 {name=l4 lab=upper1}
C {lab_wire.sym} -100 -600 1 0 {name=l5 lab=chain49}
C {lab_wire.sym} -180 -600 1 0 {name=l6 lab=chain50}
C {lab_wire.sym} -260 -600 1 0 {name=l7 lab=chain51}
C {lab_wire.sym} -340 -600 1 0 {name=l8 lab=chain52}
C {lab_wire.sym} -420 -600 1 0 {name=l9 lab=chain53}
C {lab_wire.sym} -500 -600 1 0 {name=l10 lab=chain54}
C {lab_wire.sym} -580 -600 1 0 {name=l11 lab=chain55}
C {lab_wire.sym} -660 -600 1 0 {name=l12 lab=chain56}
C {lab_wire.sym} -740 -600 1 0 {name=l13 lab=chain57}
C {lab_wire.sym} -820 -600 1 0 {name=l14 lab=chain58}
C {lab_wire.sym} -900 -600 1 0 {name=l15 lab=chain59}
C {lab_wire.sym} -100 -400 1 0 {name=l16 lab=chain47}
C {lab_wire.sym} -180 -400 1 0 {name=l17 lab=chain46}
C {lab_wire.sym} -260 -400 1 0 {name=l18 lab=chain45}
C {lab_wire.sym} -340 -400 1 0 {name=l19 lab=chain44}
C {lab_wire.sym} -420 -400 1 0 {name=l20 lab=chain43}
C {lab_wire.sym} -500 -400 1 0 {name=l21 lab=chain42}
C {lab_wire.sym} -580 -400 1 0 {name=l22 lab=chain41}
C {lab_wire.sym} -660 -400 1 0 {name=l23 lab=chain40}
C {lab_wire.sym} -740 -400 1 0 {name=l24 lab=chain39}
C {lab_wire.sym} -820 -400 1 0 {name=l25 lab=chain38}
C {lab_wire.sym} -900 -400 1 0 {name=l26 lab=chain37}
C {lab_wire.sym} -100 -200 1 0 {name=l27 lab=chain25}
C {lab_wire.sym} -180 -200 1 0 {name=l28 lab=chain26}
C {lab_wire.sym} -260 -200 1 0 {name=l29 lab=chain27}
C {lab_wire.sym} -340 -200 1 0 {name=l30 lab=chain28}
C {lab_wire.sym} -420 -200 1 0 {name=l31 lab=chain29}
C {lab_wire.sym} -500 -200 1 0 {name=l32 lab=chain30}
C {lab_wire.sym} -580 -200 1 0 {name=l33 lab=chain31}
C {lab_wire.sym} -660 -200 1 0 {name=l34 lab=chain32}
C {lab_wire.sym} -740 -200 1 0 {name=l35 lab=chain33}
C {lab_wire.sym} -820 -200 1 0 {name=l36 lab=chain34}
C {lab_wire.sym} -900 -200 1 0 {name=l37 lab=chain35}
C {lab_wire.sym} 0 60 0 0 {name=l38 lab=chain23}
C {lab_wire.sym} 0 180 0 0 {name=l39 lab=chain22}
C {lab_wire.sym} 0 300 0 0 {name=l40 lab=chain21}
C {lab_wire.sym} 0 420 0 0 {name=l41 lab=chain20}
C {lab_wire.sym} 0 2460 0 0 {name=l42 lab=chain3}
C {lab_wire.sym} 0 2580 0 0 {name=l43 lab=chain2}
C {lab_wire.sym} 0 2700 0 0 {name=l44 lab=chain1}
C {lab_wire.sym} 110 540 0 0 {name=l45 lab=string_15}
C {lab_wire.sym} 110 660 0 0 {name=l46 lab=string_14}
C {lab_wire.sym} 110 780 0 0 {name=l47 lab=string_13}
C {lab_wire.sym} 110 900 0 0 {name=l48 lab=string_12}
C {lab_wire.sym} 110 1020 0 0 {name=l49 lab=string_11}
C {lab_wire.sym} 110 1140 0 0 {name=l50 lab=string_10}
C {lab_wire.sym} 110 1260 0 0 {name=l51 lab=string_9}
C {lab_wire.sym} 110 1380 0 0 {name=l52 lab=string_8}
C {lab_wire.sym} 110 1500 0 0 {name=l53 lab=string_7}
C {lab_wire.sym} 110 1620 0 0 {name=l54 lab=string_6}
C {lab_wire.sym} 110 1740 0 0 {name=l55 lab=string_5}
C {lab_wire.sym} 110 1860 0 0 {name=l56 lab=string_4}
C {lab_wire.sym} 110 1980 0 0 {name=l57 lab=string_3}
C {lab_wire.sym} 110 2100 0 0 {name=l58 lab=string_2}
C {lab_wire.sym} 110 2220 0 0 {name=l59 lab=string_1}
C {lab_wire.sym} 110 2340 0 0 {name=l60 lab=string_0}
C {lab_wire.sym} 340 600 0 0 {name=l61 lab=select1_7}
C {lab_wire.sym} 340 840 0 0 {name=l62 lab=select1_6}
C {lab_wire.sym} 340 1080 0 0 {name=l63 lab=select1_5}
C {lab_wire.sym} 340 1320 0 0 {name=l64 lab=select1_4}
C {lab_wire.sym} 340 1560 0 0 {name=l65 lab=select1_3}
C {lab_wire.sym} 340 1800 0 0 {name=l66 lab=select1_2}
C {lab_wire.sym} 340 2040 0 0 {name=l67 lab=select1_1}
C {lab_wire.sym} 340 2280 0 0 {name=l68 lab=select1_0}
C {lab_wire.sym} 540 720 0 0 {name=l69 lab=select2_3}
C {lab_wire.sym} 540 1200 0 0 {name=l70 lab=select2_2}
C {lab_wire.sym} 540 1680 0 0 {name=l71 lab=select2_1}
C {lab_wire.sym} 540 2160 0 0 {name=l72 lab=select2_0}
C {lab_wire.sym} 740 960 0 0 {name=l73 lab=select3_1}
C {lab_wire.sym} 740 1920 0 0 {name=l74 lab=select3_0}
C {lab_pin.sym} 200 520 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 200 640 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 200 760 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 200 880 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 200 1000 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 200 1120 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 200 1240 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 200 1360 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 200 1480 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 200 1600 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 200 1720 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 200 1840 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 200 1960 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 200 2080 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 200 2200 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 200 2320 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 400 580 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 400 820 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 400 1060 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 400 1300 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 400 1540 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 400 1780 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 400 2020 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 400 2260 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 600 700 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 600 1180 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 600 1660 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 600 2140 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 800 940 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 800 1900 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 200 580 0 0 {name=l105 lab=tap0}
C {lab_pin.sym} 200 700 0 0 {name=l106 lab=tapb0}
C {lab_pin.sym} 200 820 0 0 {name=l107 lab=tap0}
C {lab_pin.sym} 200 940 0 0 {name=l108 lab=tapb0}
C {lab_pin.sym} 200 1060 0 0 {name=l109 lab=tap0}
C {lab_pin.sym} 200 1180 0 0 {name=l110 lab=tapb0}
C {lab_pin.sym} 200 1300 0 0 {name=l111 lab=tap0}
C {lab_pin.sym} 200 1420 0 0 {name=l112 lab=tapb0}
C {lab_pin.sym} 200 1540 0 0 {name=l113 lab=tap0}
C {lab_pin.sym} 200 1660 0 0 {name=l114 lab=tapb0}
C {lab_pin.sym} 200 1780 0 0 {name=l115 lab=tap0}
C {lab_pin.sym} 200 1900 0 0 {name=l116 lab=tapb0}
C {lab_pin.sym} 200 2020 0 0 {name=l117 lab=tap0}
C {lab_pin.sym} 200 2140 0 0 {name=l118 lab=tapb0}
C {lab_pin.sym} 200 2260 0 0 {name=l119 lab=tap0}
C {lab_pin.sym} 200 2380 0 0 {name=l120 lab=tapb0}
C {lab_pin.sym} 400 640 0 0 {name=l121 lab=tap1}
C {lab_pin.sym} 400 880 0 0 {name=l122 lab=tapb1}
C {lab_pin.sym} 400 1120 0 0 {name=l123 lab=tap1}
C {lab_pin.sym} 400 1360 0 0 {name=l124 lab=tapb1}
C {lab_pin.sym} 400 1600 0 0 {name=l125 lab=tap1}
C {lab_pin.sym} 400 1840 0 0 {name=l126 lab=tapb1}
C {lab_pin.sym} 400 2080 0 0 {name=l127 lab=tap1}
C {lab_pin.sym} 400 2320 0 0 {name=l128 lab=tapb1}
C {lab_pin.sym} 600 760 0 0 {name=l129 lab=tap2}
C {lab_pin.sym} 600 1240 0 0 {name=l130 lab=tapb2}
C {lab_pin.sym} 600 1720 0 0 {name=l131 lab=tap2}
C {lab_pin.sym} 600 2200 0 0 {name=l132 lab=tapb2}
C {lab_pin.sym} 800 1000 0 0 {name=l133 lab=tap3}
C {lab_pin.sym} 800 1960 0 0 {name=l134 lab=tapb3}
C {sg13g2_pr/rhigh.sym} -940 -600 3 0 {name=R60 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} -860 -600 3 0 {name=R59 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} -780 -600 3 0 {name=R58 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} -700 -600 3 0 {name=R57 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} -620 -600 3 0 {name=R56 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} -540 -600 3 0 {name=R55 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} -460 -600 3 0 {name=R54 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} -380 -600 3 0 {name=R53 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} -300 -600 3 0 {name=R52 w=1e-6 l=166.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} -220 -600 3 0 {name=R51 w=1e-6 l=166.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} -140 -600 3 0 {name=R50 w=1e-6 l=166.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} -60 -600 3 0 {name=R49 w=1e-6 l=166.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
T {R60 to R53, tap steps, 0.08% of the string each} -960 -580 0 0 0.2 0.2 {}
T {R52 to R49, matched units, about 247 kOhm each} -320 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -940 -400 1 0 {name=R37 w=1e-6 l=166.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} -860 -400 1 0 {name=R38 w=1e-6 l=166.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} -780 -400 1 0 {name=R39 w=1e-6 l=166.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} -700 -400 1 0 {name=R40 w=1e-6 l=166.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} -620 -400 1 0 {name=R41 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} -540 -400 1 0 {name=R42 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} -460 -400 1 0 {name=R43 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} -380 -400 1 0 {name=R44 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} -300 -400 1 0 {name=R45 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} -220 -400 1 0 {name=R46 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} -140 -400 1 0 {name=R47 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} -60 -400 1 0 {name=R48 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
T {R37 to R40, matched units} -960 -470 0 0 0.2 0.2 {}
T {R41 to R48, tap steps} -640 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -940 -200 3 0 {name=R36 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} -860 -200 3 0 {name=R35 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} -780 -200 3 0 {name=R34 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} -700 -200 3 0 {name=R33 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} -620 -200 3 0 {name=R32 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} -540 -200 3 0 {name=R31 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} -460 -200 3 0 {name=R30 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} -380 -200 3 0 {name=R29 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} -300 -200 3 0 {name=R28 w=1e-6 l=166.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} -220 -200 3 0 {name=R27 w=1e-6 l=166.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} -140 -200 3 0 {name=R26 w=1e-6 l=166.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} -60 -200 3 0 {name=R25 w=1e-6 l=166.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
T {R36 to R29, tap steps} -960 -180 0 0 0.2 0.2 {}
T {R28 to R25, matched units} -320 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R24 w=1e-6 l=166.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} 0 120 0 0 {name=R23 w=1e-6 l=166.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} 0 240 0 0 {name=R22 w=1e-6 l=166.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} 0 360 0 0 {name=R21 w=1e-6 l=166.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
T {R24 to R21,
matched units} -160 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 480 0 0 {name=R20 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=R19 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} 0 720 0 0 {name=R18 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} 0 840 0 0 {name=R17 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} 0 960 0 0 {name=R16 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} 0 1080 0 0 {name=R15 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} 0 1200 0 0 {name=R14 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} 0 1320 0 0 {name=R13 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} 0 1440 0 0 {name=R12 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} 0 1560 0 0 {name=R11 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} 0 1680 0 0 {name=R10 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} 0 1800 0 0 {name=R9 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} 0 1920 0 0 {name=R8 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} 0 2040 0 0 {name=R7 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} 0 2160 0 0 {name=R6 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} 0 2280 0 0 {name=R5 w=1e-6 l=2.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
T {R20 to R5,
tap steps,
0.08% of the
string each} -160 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 2400 0 0 {name=R4 w=1e-6 l=166.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} 0 2520 0 0 {name=R3 w=1e-6 l=166.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} 0 2640 0 0 {name=R2 w=1e-6 l=166.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {sg13g2_pr/rhigh.sym} 0 2760 0 0 {name=R1 w=1e-6 l=166.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
T {R4 to R1,
matched units,
about 247 kOhm
each} -160 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -500 -700 3 0 {name=C5 model=cap_cmim w=53.5e-6 l=53.5e-6 m=1 spiceprefix=X}
T {3 pF base plus ten parasitics} -560 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -500 -500 1 0 {name=C4 model=cap_cmim w=50.2e-6 l=50.2e-6 m=1 spiceprefix=X}
T {3 pF base plus six parasitics} -440 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -500 -300 3 0 {name=C3 model=cap_cmim w=47.5e-6 l=47.5e-6 m=1 spiceprefix=X}
T {3 pF base plus three parasitics} -440 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 640 0 0 {name=C2 model=cap_cmim w=45.7e-6 l=45.7e-6 m=1 spiceprefix=X}
T {3 pF base plus one
parasitic} -330 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 2100 0 0 {name=C1 model=cap_cmim w=42.2e-6 l=42.2e-6 m=1 spiceprefix=X}
T {3 pF base less
0.33 pF for the
comparator} -330 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 560 3 0 {name=M16 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 680 3 0 {name=M15 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 3 0 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 920 3 0 {name=M13 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1040 3 0 {name=M12 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1160 3 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1280 3 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1400 3 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1520 3 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1640 3 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1760 3 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1880 3 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2000 3 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2120 3 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2240 3 0 {name=M2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2360 3 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 620 3 0 {name=M24 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 860 3 0 {name=M23 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1100 3 0 {name=M22 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1340 3 0 {name=M21 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1580 3 0 {name=M20 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1820 3 0 {name=M19 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2060 3 0 {name=M18 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2300 3 0 {name=M17 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 740 3 0 {name=M28 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1220 3 0 {name=M27 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1700 3 0 {name=M26 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2180 3 0 {name=M25 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 980 3 0 {name=M30 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1940 3 0 {name=M29 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
