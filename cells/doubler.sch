v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {doubler} 100 -1700 0 0 0.4 0.4 {}
T {All-PMOS six-phase doubler, after the all-PMOS cell of Ismail (2015), section 4.3.2.
Every well is switched to the higher of its device's two channel nodes.} 100 -1650 0 0 0.25 0.25 {}
T {side a} 100 -1520 0 0 0.3 0.3 {}
T {side b} 4900 -1520 0 1 0.3 0.3 {}
T {precharge diode} 2320 -1520 0 0 0.3 0.3 {}
T {well to output} 100 -1085 0 0 0.2 0.2 {}
T {well to top plate} 100 -945 0 0 0.2 0.2 {}
T {output switch, 1 kOhm so
an event settles in 10 ns} 720 -1060 0 0 0.2 0.2 {}
T {well to input} 880 -1015 0 0 0.2 0.2 {}
T {well to top plate} 880 -875 0 0 0.2 0.2 {}
T {input switch, refills
a drop of 0.5 V in 10 ns} 1440 -1060 0 0 0.2 0.2 {}
T {resets the gate to the stage
input before the boost step} 1500 -1190 0 0 0.2 0.2 {}
T {38 fF strobe, ten times the reset gate.
The strobe swings vdd, because one vpump
step cannot pull the gate below two
thresholds at 1.2 V} 1760 -1235 0 0 0.2 0.2 {}
T {0.22 pF boost, four times
the switch gate} 1380 -680 0 0 0.2 0.2 {}
T {follower holds the gate at the
top plate while it is high} 1600 -680 0 0 0.2 0.2 {}
T {follower keeps the reset switch
off while the top is high} 1850 -680 0 0 0.2 0.2 {}
T {clamps the top a threshold below
the input, so a top left low
refills and its reset node recovers} 2160 -1000 0 0 0.2 0.2 {}
T {6 pF fly capacitor, 28 mV
event step on 100 pF, in nine
21 um units, since the kit
draws a MIM up to 30 um} 740 -540 0 0 0.2 0.2 {}
T {well to output} 4900 -1085 0 1 0.2 0.2 {}
T {well to top plate} 4900 -945 0 1 0.2 0.2 {}
T {output switch, 1 kOhm so
an event settles in 10 ns} 4280 -1060 0 1 0.2 0.2 {}
T {well to input} 4120 -1015 0 1 0.2 0.2 {}
T {well to top plate} 4120 -875 0 1 0.2 0.2 {}
T {input switch, refills
a drop of 0.5 V in 10 ns} 3560 -1060 0 1 0.2 0.2 {}
T {resets the gate to the stage
input before the boost step} 3500 -1190 0 1 0.2 0.2 {}
T {38 fF strobe, ten times the reset gate.
The strobe swings vdd, because one vpump
step cannot pull the gate below two
thresholds at 1.2 V} 3240 -1235 0 1 0.2 0.2 {}
T {0.22 pF boost, four times
the switch gate} 3620 -680 0 1 0.2 0.2 {}
T {follower holds the gate at the
top plate while it is high} 3400 -680 0 1 0.2 0.2 {}
T {follower keeps the reset switch
off while the top is high} 3150 -680 0 1 0.2 0.2 {}
T {clamps the top a threshold below
the input, so a top left low
refills and its reset node recovers} 2840 -1000 0 1 0.2 0.2 {}
T {6 pF fly capacitor, 28 mV
event step on 100 pF, in nine
21 um units, since the kit
draws a MIM up to 30 um} 4260 -540 0 1 0.2 0.2 {}
T {well to output} 2120 -1335 0 0 0.2 0.2 {}
T {well to input while the
input is higher} 2120 -1200 0 0 0.2 0.2 {}
T {precharge diode keeps vout
within a threshold of vin} 2680 -1340 0 0 0.2 0.2 {}
T {weak keeper lifts the reset
node to the input while the top
sits a threshold below it} 2150 -1160 0 0 0.2 0.2 {}
T {weak keeper lifts the reset
node to the input while the top
sits a threshold below it} 2850 -1160 0 1 0.2 0.2 {}
N 1980 -1250 1980 -1110 {lab=vin}
N 1980 -1050 1980 -1000 {lab=gra}
N 1880 -1000 1980 -1000 {lab=gra}
N 2020 -1080 2040 -1080 {lab=ta}
N 1960 -1080 1980 -1080 {lab=nwia}
N 3020 -1250 3020 -1110 {lab=vin}
N 3020 -1050 3020 -1000 {lab=grb}
N 3020 -1000 3120 -1000 {lab=grb}
N 2960 -1080 2980 -1080 {lab=tb}
N 3020 -1080 3040 -1080 {lab=nwib}
N 100 -1400 4740 -1400 {lab=vout}
N 1000 -1250 2300 -1250 {lab=vin}
N 2300 -1250 2300 -1150 {lab=vin}
N 2300 -1150 2700 -1150 {lab=vin}
N 2700 -1250 2700 -1150 {lab=vin}
N 2700 -1250 4000 -1250 {lab=vin}
N 240 -700 2080 -700 {lab=ta}
N 2920 -700 4760 -700 {lab=tb}
N 320 -1400 320 -1100 {lab=vout}
N 320 -900 320 -700 {lab=ta}
N 320 -1040 320 -960 {lab=nwoa}
N 320 -1070 330 -1070 {lab=nwoa}
N 330 -1070 330 -930 {lab=nwoa}
N 320 -930 330 -930 {lab=nwoa}
N 320 -1000 330 -1000 {lab=nwoa}
N 240 -1070 280 -1070 {lab=ta}
N 240 -1070 240 -700 {lab=ta}
N 260 -930 280 -930 {lab=vout}
N 260 -1400 260 -930 {lab=vout}
N 540 -1000 580 -1000 {lab=tb}
N 620 -1400 620 -1030 {lab=vout}
N 620 -970 620 -700 {lab=ta}
N 620 -1000 630 -1000 {lab=nwoa}
N 630 -1050 630 -1000 {lab=nwoa}
N 1120 -1250 1120 -1030 {lab=vin}
N 1120 -830 1120 -700 {lab=ta}
N 1120 -970 1120 -890 {lab=nwia}
N 1120 -1000 1130 -1000 {lab=nwia}
N 1130 -1000 1130 -860 {lab=nwia}
N 1120 -860 1130 -860 {lab=nwia}
N 1120 -930 1130 -930 {lab=nwia}
N 1040 -1000 1080 -1000 {lab=ta}
N 1040 -1000 1040 -700 {lab=ta}
N 1060 -860 1080 -860 {lab=vin}
N 1060 -1250 1060 -860 {lab=vin}
N 1380 -1250 1380 -960 {lab=vin}
N 1380 -900 1380 -700 {lab=ta}
N 1370 -930 1380 -930 {lab=nwia}
N 1370 -980 1370 -930 {lab=nwia}
N 1420 -930 1680 -930 {lab=gia}
N 1680 -1250 1680 -1030 {lab=vin}
N 1680 -970 1680 -890 {lab=gia}
N 1680 -830 1680 -700 {lab=ta}
N 1670 -1000 1680 -1000 {lab=nwia}
N 1670 -1050 1670 -1000 {lab=nwia}
N 1670 -860 1680 -860 {lab=nwia}
N 1670 -860 1670 -810 {lab=nwia}
N 1720 -860 1740 -860 {lab=vin}
N 1720 -1000 1880 -1000 {lab=gra}
N 1880 -1000 1880 -890 {lab=gra}
N 1880 -1040 1880 -1000 {lab=gra}
N 1880 -1140 1880 -1100 {lab=g5}
N 1820 -1140 1880 -1140 {lab=g5}
N 1880 -830 1880 -700 {lab=ta}
N 1870 -860 1880 -860 {lab=nwia}
N 1870 -860 1870 -810 {lab=nwia}
N 1920 -860 1940 -860 {lab=vin}
N 1480 -930 1480 -900 {lab=gia}
N 1480 -840 1480 -780 {lab=g3}
N 1440 -780 1480 -780 {lab=g3}
N 2080 -1250 2080 -960 {lab=vin}
N 2080 -900 2080 -700 {lab=ta}
N 2120 -930 2140 -930 {lab=ta}
N 2140 -930 2140 -800 {lab=ta}
N 2080 -800 2140 -800 {lab=ta}
N 2070 -930 2080 -930 {lab=nwia}
N 2070 -980 2070 -930 {lab=nwia}
N 700 -700 700 -630 {lab=ta}
N 700 -570 700 -500 {lab=bp_a}
N 640 -500 700 -500 {lab=bp_a}
N 4680 -1400 4680 -1100 {lab=vout}
N 4680 -900 4680 -700 {lab=tb}
N 4680 -1040 4680 -960 {lab=nwob}
N 4670 -1070 4680 -1070 {lab=nwob}
N 4670 -1070 4670 -930 {lab=nwob}
N 4670 -930 4680 -930 {lab=nwob}
N 4670 -1000 4680 -1000 {lab=nwob}
N 4720 -1070 4760 -1070 {lab=tb}
N 4760 -1070 4760 -700 {lab=tb}
N 4720 -930 4740 -930 {lab=vout}
N 4740 -1400 4740 -930 {lab=vout}
N 4420 -1000 4460 -1000 {lab=ta}
N 4380 -1400 4380 -1030 {lab=vout}
N 4380 -970 4380 -700 {lab=tb}
N 4370 -1000 4380 -1000 {lab=nwob}
N 4370 -1050 4370 -1000 {lab=nwob}
N 3880 -1250 3880 -1030 {lab=vin}
N 3880 -830 3880 -700 {lab=tb}
N 3880 -970 3880 -890 {lab=nwib}
N 3870 -1000 3880 -1000 {lab=nwib}
N 3870 -1000 3870 -860 {lab=nwib}
N 3870 -860 3880 -860 {lab=nwib}
N 3870 -930 3880 -930 {lab=nwib}
N 3920 -1000 3960 -1000 {lab=tb}
N 3960 -1000 3960 -700 {lab=tb}
N 3920 -860 3940 -860 {lab=vin}
N 3940 -1250 3940 -860 {lab=vin}
N 3620 -1250 3620 -960 {lab=vin}
N 3620 -900 3620 -700 {lab=tb}
N 3620 -930 3630 -930 {lab=nwib}
N 3630 -980 3630 -930 {lab=nwib}
N 3320 -930 3580 -930 {lab=gib}
N 3320 -1250 3320 -1030 {lab=vin}
N 3320 -970 3320 -890 {lab=gib}
N 3320 -830 3320 -700 {lab=tb}
N 3320 -1000 3330 -1000 {lab=nwib}
N 3330 -1050 3330 -1000 {lab=nwib}
N 3320 -860 3330 -860 {lab=nwib}
N 3330 -860 3330 -810 {lab=nwib}
N 3260 -860 3280 -860 {lab=vin}
N 3120 -1000 3280 -1000 {lab=grb}
N 3120 -1000 3120 -890 {lab=grb}
N 3120 -1040 3120 -1000 {lab=grb}
N 3120 -1140 3120 -1100 {lab=g6}
N 3120 -1140 3180 -1140 {lab=g6}
N 3120 -830 3120 -700 {lab=tb}
N 3120 -860 3130 -860 {lab=nwib}
N 3130 -860 3130 -810 {lab=nwib}
N 3060 -860 3080 -860 {lab=vin}
N 3520 -930 3520 -900 {lab=gib}
N 3520 -840 3520 -780 {lab=g4}
N 3520 -780 3560 -780 {lab=g4}
N 2920 -1250 2920 -960 {lab=vin}
N 2920 -900 2920 -700 {lab=tb}
N 2860 -930 2880 -930 {lab=tb}
N 2860 -930 2860 -800 {lab=tb}
N 2860 -800 2920 -800 {lab=tb}
N 2920 -930 2930 -930 {lab=nwib}
N 2930 -980 2930 -930 {lab=nwib}
N 4300 -700 4300 -630 {lab=tb}
N 4300 -570 4300 -500 {lab=bp_b}
N 4300 -500 4360 -500 {lab=bp_b}
N 2400 -1400 2400 -1350 {lab=vout}
N 2400 -1290 2400 -1210 {lab=nwd}
N 2400 -1320 2410 -1320 {lab=nwd}
N 2410 -1320 2410 -1180 {lab=nwd}
N 2400 -1180 2410 -1180 {lab=nwd}
N 2400 -1250 2410 -1250 {lab=nwd}
N 2320 -1320 2360 -1320 {lab=vin}
N 2320 -1320 2320 -1150 {lab=vin}
N 2340 -1180 2360 -1180 {lab=vout}
N 2340 -1400 2340 -1180 {lab=vout}
N 2600 -1400 2600 -1280 {lab=vout}
N 2600 -1220 2600 -1150 {lab=vin}
N 2640 -1250 2660 -1250 {lab=vout}
N 2660 -1400 2660 -1250 {lab=vout}
N 2590 -1250 2600 -1250 {lab=nwd}
N 2590 -1300 2590 -1250 {lab=nwd}
C {iopin.sym} 1000 -1250 0 1 {name=p0 lab=vin}
C {iopin.sym} 100 -1400 0 1 {name=p1 lab=vout}
C {ipin.sym} 640 -500 0 0 {name=p2 lab=bp_a}
C {ipin.sym} 4360 -500 0 1 {name=p3 lab=bp_b}
C {ipin.sym} 1440 -780 0 0 {name=p4 lab=g3}
C {ipin.sym} 3560 -780 0 1 {name=p5 lab=g4}
C {ipin.sym} 1820 -1140 0 0 {name=p6 lab=g5}
C {ipin.sym} 3180 -1140 0 1 {name=p7 lab=g6}
C {iopin.sym} 1640 -160 0 1 {name=p8 lab=vss}
C {lab_pin.sym} 330 -1000 0 1 {name=l1 lab=nwoa}
C {lab_pin.sym} 630 -1050 0 1 {name=l2 lab=nwoa}
C {lab_pin.sym} 540 -1000 0 0 {name=l3 lab=tb}
C {lab_pin.sym} 1130 -930 0 1 {name=l4 lab=nwia}
C {lab_pin.sym} 1370 -980 0 0 {name=l5 lab=nwia}
C {lab_pin.sym} 1600 -930 0 1 {name=l6 lab=gia}
C {lab_pin.sym} 1670 -1050 0 0 {name=l7 lab=nwia}
C {lab_pin.sym} 1670 -810 0 0 {name=l8 lab=nwia}
C {lab_pin.sym} 1740 -860 0 1 {name=l9 lab=vin}
C {lab_pin.sym} 1780 -1000 0 1 {name=l10 lab=gra}
C {lab_pin.sym} 1870 -810 0 0 {name=l11 lab=nwia}
C {lab_pin.sym} 1940 -860 0 1 {name=l12 lab=vin}
C {lab_pin.sym} 2070 -980 0 0 {name=l13 lab=nwia}
C {lab_pin.sym} 900 -700 0 1 {name=l14 lab=ta}
C {lab_pin.sym} 4670 -1000 0 0 {name=l15 lab=nwob}
C {lab_pin.sym} 4370 -1050 0 0 {name=l16 lab=nwob}
C {lab_pin.sym} 4460 -1000 0 1 {name=l17 lab=ta}
C {lab_pin.sym} 3870 -930 0 0 {name=l18 lab=nwib}
C {lab_pin.sym} 3630 -980 0 1 {name=l19 lab=nwib}
C {lab_pin.sym} 3400 -930 0 0 {name=l20 lab=gib}
C {lab_pin.sym} 3330 -1050 0 1 {name=l21 lab=nwib}
C {lab_pin.sym} 3330 -810 0 1 {name=l22 lab=nwib}
C {lab_pin.sym} 3260 -860 0 0 {name=l23 lab=vin}
C {lab_pin.sym} 3220 -1000 0 0 {name=l24 lab=grb}
C {lab_pin.sym} 3130 -810 0 1 {name=l25 lab=nwib}
C {lab_pin.sym} 3060 -860 0 0 {name=l26 lab=vin}
C {lab_pin.sym} 2930 -980 0 1 {name=l27 lab=nwib}
C {lab_pin.sym} 4100 -700 0 0 {name=l28 lab=tb}
C {lab_pin.sym} 2410 -1250 0 1 {name=l29 lab=nwd}
C {lab_pin.sym} 2590 -1300 0 0 {name=l30 lab=nwd}
C {sg13g2_pr/cap_cmim.sym} 700 -600 0 0 {name=CFa
model=cap_cmim
w=21e-6
l=21e-6
m=9
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -1000 0 0 {name=MOa
l=0.45u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -930 2 1 {name=MOWa
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -1070 0 0 {name=MOVa
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -930 0 1 {name=MIa
l=0.45u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -860 2 1 {name=MIWa
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -1000 0 0 {name=MIVa
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1480 -870 0 0 {name=CBa
model=cap_cmim
w=12e-6
l=12e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -860 2 0 {name=MFa
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -1000 0 1 {name=MRa
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1880 -1070 2 0 {name=CRa
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -860 2 0 {name=MFRa
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -930 0 1 {name=MTCa
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 4300 -600 0 1 {name=CFb
model=cap_cmim
w=21e-6
l=21e-6
m=9
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -1000 0 1 {name=MOb
l=0.45u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 4700 -930 2 0 {name=MOWb
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 4700 -1070 0 1 {name=MOVb
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -930 0 0 {name=MIb
l=0.45u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -860 2 0 {name=MIWb
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -1000 0 1 {name=MIVb
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 3520 -870 0 1 {name=CBb
model=cap_cmim
w=12e-6
l=12e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -860 2 1 {name=MFb
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -1000 0 0 {name=MRb
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 3120 -1070 2 1 {name=CRb
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -860 2 1 {name=MFRb
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -930 0 0 {name=MTCb
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 -1250 2 0 {name=MD
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 -1180 2 1 {name=MDI
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 -1320 0 0 {name=MDO
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -1080 0 1 {name=MKa
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2040 -1080 0 1 {name=l41 lab=ta}
C {lab_pin.sym} 1960 -1080 0 0 {name=l42 lab=nwia}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -1080 0 0 {name=MKb
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2960 -1080 0 0 {name=l43 lab=tb}
C {lab_pin.sym} 3040 -1080 0 1 {name=l44 lab=nwib}
