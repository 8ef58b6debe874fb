v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {doubler: drawn by tools/schematic.py from cells/doubler.py} 0 -140 0 0 0.4 0.4 {}
T {all-PMOS six-phase doubler, after the all-PMOS cell of Ismail (2015), section 4.3.2} 0 -110 0 0 0.25 0.25 {}
T {every well is switched to the higher of its device's two channel nodes} 0 -90 0 0 0.25 0.25 {}
C {iopin.sym} -300 80 0 0 {name=p0 lab=vin}
C {iopin.sym} -300 110 0 0 {name=p1 lab=vout}
C {ipin.sym} -300 140 0 0 {name=p2 lab=bp_a}
C {ipin.sym} -300 170 0 0 {name=p3 lab=bp_b}
C {ipin.sym} -300 200 0 0 {name=p4 lab=g3}
C {ipin.sym} -300 230 0 0 {name=p5 lab=g4}
C {ipin.sym} -300 260 0 0 {name=p6 lab=g5}
C {ipin.sym} -300 290 0 0 {name=p7 lab=g6}
C {iopin.sym} -300 320 0 0 {name=p8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=CFa
model=cap_cmim
w=21e-6
l=21e-6
m=9
spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l_CFa_c0 lab=ta}
C {lab_pin.sym} 0 190 0 0 {name=l_CFa_c1 lab=bp_a}
T {w=21e-6 l=21e-6 m=9
6 pF fly capacitor, 28 mV event step on 100 pF; nine 21 um units, as the kit's MIM generator stops at 30 um} -60 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 160 0 0 {name=MOa
l=0.45u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 190 0 1 {name=l_MOa_d lab=ta}
C {lab_pin.sym} 400 160 0 0 {name=l_MOa_g lab=tb}
C {lab_pin.sym} 440 130 0 1 {name=l_MOa_s lab=vout}
C {lab_pin.sym} 440 160 0 1 {name=l_MOa_b lab=nwoa}
T {l=0.45u w=20u ng=1 m=1
output switch, 1 kOhm so an event settles in 10 ns} 360 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 160 0 0 {name=MOWa
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 190 0 1 {name=l_MOWa_d lab=nwoa}
C {lab_pin.sym} 820 160 0 0 {name=l_MOWa_g lab=vout}
C {lab_pin.sym} 860 130 0 1 {name=l_MOWa_s lab=ta}
C {lab_pin.sym} 860 160 0 1 {name=l_MOWa_b lab=nwoa}
T {l=0.45u w=1u ng=1 m=1
well to top plate} 780 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 160 0 0 {name=MOVa
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 190 0 1 {name=l_MOVa_d lab=nwoa}
C {lab_pin.sym} 1240 160 0 0 {name=l_MOVa_g lab=ta}
C {lab_pin.sym} 1280 130 0 1 {name=l_MOVa_s lab=vout}
C {lab_pin.sym} 1280 160 0 1 {name=l_MOVa_b lab=nwoa}
T {l=0.45u w=1u ng=1 m=1
well to output} 1200 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 160 0 0 {name=MIa
l=0.45u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 190 0 1 {name=l_MIa_d lab=ta}
C {lab_pin.sym} 1660 160 0 0 {name=l_MIa_g lab=gia}
C {lab_pin.sym} 1700 130 0 1 {name=l_MIa_s lab=vin}
C {lab_pin.sym} 1700 160 0 1 {name=l_MIa_b lab=nwia}
T {l=0.45u w=20u ng=1 m=1
input switch, refills a drop of 0.5 V in 10 ns} 1620 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 160 0 0 {name=MIWa
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 190 0 1 {name=l_MIWa_d lab=nwia}
C {lab_pin.sym} 2080 160 0 0 {name=l_MIWa_g lab=vin}
C {lab_pin.sym} 2120 130 0 1 {name=l_MIWa_s lab=ta}
C {lab_pin.sym} 2120 160 0 1 {name=l_MIWa_b lab=nwia}
T {l=0.45u w=1u ng=1 m=1
well to top plate} 2040 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 420 0 0 {name=MIVa
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l_MIVa_d lab=nwia}
C {lab_pin.sym} -20 420 0 0 {name=l_MIVa_g lab=ta}
C {lab_pin.sym} 20 390 0 1 {name=l_MIVa_s lab=vin}
C {lab_pin.sym} 20 420 0 1 {name=l_MIVa_b lab=nwia}
T {l=0.45u w=1u ng=1 m=1
well to input} -60 465 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 420 0 0 {name=CBa
model=cap_cmim
w=12e-6
l=12e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 420 390 0 0 {name=l_CBa_c0 lab=gia}
C {lab_pin.sym} 420 450 0 0 {name=l_CBa_c1 lab=g3}
T {w=12e-6 l=12e-6 m=1
0.22 pF boost, four times the switch gate} 360 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 420 0 0 {name=MFa
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 450 0 1 {name=l_MFa_d lab=gia}
C {lab_pin.sym} 820 420 0 0 {name=l_MFa_g lab=vin}
C {lab_pin.sym} 860 390 0 1 {name=l_MFa_s lab=ta}
C {lab_pin.sym} 860 420 0 1 {name=l_MFa_b lab=nwia}
T {l=0.45u w=2u ng=1 m=1
follower holds the gate at the top plate while it is high} 780 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 420 0 0 {name=MRa
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 450 0 1 {name=l_MRa_d lab=gia}
C {lab_pin.sym} 1240 420 0 0 {name=l_MRa_g lab=gra}
C {lab_pin.sym} 1280 390 0 1 {name=l_MRa_s lab=vin}
C {lab_pin.sym} 1280 420 0 1 {name=l_MRa_b lab=nwia}
T {l=0.45u w=2u ng=1 m=1
resets the gate to the stage input before the boost step} 1200 465 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 420 0 0 {name=CRa
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1680 390 0 0 {name=l_CRa_c0 lab=gra}
C {lab_pin.sym} 1680 450 0 0 {name=l_CRa_c1 lab=g5}
T {w=5e-6 l=5e-6 m=1
38 fF strobe, ten times the reset gate; the strobe swings vdd, because one vpump step cannot pull the gate below two thresholds at 1.2 V} 1620 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 420 0 0 {name=MFRa
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 450 0 1 {name=l_MFRa_d lab=gra}
C {lab_pin.sym} 2080 420 0 0 {name=l_MFRa_g lab=vin}
C {lab_pin.sym} 2120 390 0 1 {name=l_MFRa_s lab=ta}
C {lab_pin.sym} 2120 420 0 1 {name=l_MFRa_b lab=nwia}
T {l=0.45u w=1u ng=1 m=1
follower keeps the reset switch off while the top is high} 2040 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 680 0 0 {name=MKa
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=l_MKa_d lab=gra}
C {lab_pin.sym} -20 680 0 0 {name=l_MKa_g lab=ta}
C {lab_pin.sym} 20 650 0 1 {name=l_MKa_s lab=vin}
C {lab_pin.sym} 20 680 0 1 {name=l_MKa_b lab=nwia}
T {l=1u w=0.3u ng=1 m=1
weak keeper lifts the reset node to the input while the top is a threshold below it, so a reset node left low from power-up cannot hold the reset switch on} -60 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 680 0 0 {name=MTCa
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 710 0 1 {name=l_MTCa_d lab=ta}
C {lab_pin.sym} 400 680 0 0 {name=l_MTCa_g lab=ta}
C {lab_pin.sym} 440 650 0 1 {name=l_MTCa_s lab=vin}
C {lab_pin.sym} 440 680 0 1 {name=l_MTCa_b lab=nwia}
T {l=0.45u w=1u ng=1 m=1
clamps the top a threshold below the input, so a top left low refills and its reset node recovers} 360 725 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 680 0 0 {name=CFb
model=cap_cmim
w=21e-6
l=21e-6
m=9
spiceprefix=X}
C {lab_pin.sym} 840 650 0 0 {name=l_CFb_c0 lab=tb}
C {lab_pin.sym} 840 710 0 0 {name=l_CFb_c1 lab=bp_b}
T {w=21e-6 l=21e-6 m=9
6 pF fly capacitor, 28 mV event step on 100 pF; nine 21 um units, as the kit's MIM generator stops at 30 um} 780 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 680 0 0 {name=MOb
l=0.45u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 710 0 1 {name=l_MOb_d lab=tb}
C {lab_pin.sym} 1240 680 0 0 {name=l_MOb_g lab=ta}
C {lab_pin.sym} 1280 650 0 1 {name=l_MOb_s lab=vout}
C {lab_pin.sym} 1280 680 0 1 {name=l_MOb_b lab=nwob}
T {l=0.45u w=20u ng=1 m=1
output switch, 1 kOhm so an event settles in 10 ns} 1200 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 680 0 0 {name=MOWb
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 710 0 1 {name=l_MOWb_d lab=nwob}
C {lab_pin.sym} 1660 680 0 0 {name=l_MOWb_g lab=vout}
C {lab_pin.sym} 1700 650 0 1 {name=l_MOWb_s lab=tb}
C {lab_pin.sym} 1700 680 0 1 {name=l_MOWb_b lab=nwob}
T {l=0.45u w=1u ng=1 m=1
well to top plate} 1620 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 680 0 0 {name=MOVb
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 710 0 1 {name=l_MOVb_d lab=nwob}
C {lab_pin.sym} 2080 680 0 0 {name=l_MOVb_g lab=tb}
C {lab_pin.sym} 2120 650 0 1 {name=l_MOVb_s lab=vout}
C {lab_pin.sym} 2120 680 0 1 {name=l_MOVb_b lab=nwob}
T {l=0.45u w=1u ng=1 m=1
well to output} 2040 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 940 0 0 {name=MIb
l=0.45u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l_MIb_d lab=tb}
C {lab_pin.sym} -20 940 0 0 {name=l_MIb_g lab=gib}
C {lab_pin.sym} 20 910 0 1 {name=l_MIb_s lab=vin}
C {lab_pin.sym} 20 940 0 1 {name=l_MIb_b lab=nwib}
T {l=0.45u w=20u ng=1 m=1
input switch, refills a drop of 0.5 V in 10 ns} -60 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 940 0 0 {name=MIWb
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 970 0 1 {name=l_MIWb_d lab=nwib}
C {lab_pin.sym} 400 940 0 0 {name=l_MIWb_g lab=vin}
C {lab_pin.sym} 440 910 0 1 {name=l_MIWb_s lab=tb}
C {lab_pin.sym} 440 940 0 1 {name=l_MIWb_b lab=nwib}
T {l=0.45u w=1u ng=1 m=1
well to top plate} 360 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 940 0 0 {name=MIVb
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 970 0 1 {name=l_MIVb_d lab=nwib}
C {lab_pin.sym} 820 940 0 0 {name=l_MIVb_g lab=tb}
C {lab_pin.sym} 860 910 0 1 {name=l_MIVb_s lab=vin}
C {lab_pin.sym} 860 940 0 1 {name=l_MIVb_b lab=nwib}
T {l=0.45u w=1u ng=1 m=1
well to input} 780 985 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 940 0 0 {name=CBb
model=cap_cmim
w=12e-6
l=12e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1260 910 0 0 {name=l_CBb_c0 lab=gib}
C {lab_pin.sym} 1260 970 0 0 {name=l_CBb_c1 lab=g4}
T {w=12e-6 l=12e-6 m=1
0.22 pF boost, four times the switch gate} 1200 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 940 0 0 {name=MFb
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 970 0 1 {name=l_MFb_d lab=gib}
C {lab_pin.sym} 1660 940 0 0 {name=l_MFb_g lab=vin}
C {lab_pin.sym} 1700 910 0 1 {name=l_MFb_s lab=tb}
C {lab_pin.sym} 1700 940 0 1 {name=l_MFb_b lab=nwib}
T {l=0.45u w=2u ng=1 m=1
follower holds the gate at the top plate while it is high} 1620 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 940 0 0 {name=MRb
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l_MRb_d lab=gib}
C {lab_pin.sym} 2080 940 0 0 {name=l_MRb_g lab=grb}
C {lab_pin.sym} 2120 910 0 1 {name=l_MRb_s lab=vin}
C {lab_pin.sym} 2120 940 0 1 {name=l_MRb_b lab=nwib}
T {l=0.45u w=2u ng=1 m=1
resets the gate to the stage input before the boost step} 2040 985 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CRb
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l_CRb_c0 lab=grb}
C {lab_pin.sym} 0 1230 0 0 {name=l_CRb_c1 lab=g6}
T {w=5e-6 l=5e-6 m=1
38 fF strobe, ten times the reset gate; the strobe swings vdd, because one vpump step cannot pull the gate below two thresholds at 1.2 V} -60 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1200 0 0 {name=MFRb
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 1230 0 1 {name=l_MFRb_d lab=grb}
C {lab_pin.sym} 400 1200 0 0 {name=l_MFRb_g lab=vin}
C {lab_pin.sym} 440 1170 0 1 {name=l_MFRb_s lab=tb}
C {lab_pin.sym} 440 1200 0 1 {name=l_MFRb_b lab=nwib}
T {l=0.45u w=1u ng=1 m=1
follower keeps the reset switch off while the top is high} 360 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1200 0 0 {name=MKb
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 1230 0 1 {name=l_MKb_d lab=grb}
C {lab_pin.sym} 820 1200 0 0 {name=l_MKb_g lab=tb}
C {lab_pin.sym} 860 1170 0 1 {name=l_MKb_s lab=vin}
C {lab_pin.sym} 860 1200 0 1 {name=l_MKb_b lab=nwib}
T {l=1u w=0.3u ng=1 m=1
weak keeper lifts the reset node to the input while the top is a threshold below it, so a reset node left low from power-up cannot hold the reset switch on} 780 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1200 0 0 {name=MTCb
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 1230 0 1 {name=l_MTCb_d lab=tb}
C {lab_pin.sym} 1240 1200 0 0 {name=l_MTCb_g lab=tb}
C {lab_pin.sym} 1280 1170 0 1 {name=l_MTCb_s lab=vin}
C {lab_pin.sym} 1280 1200 0 1 {name=l_MTCb_b lab=nwib}
T {l=0.45u w=1u ng=1 m=1
clamps the top a threshold below the input, so a top left low refills and its reset node recovers} 1200 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1200 0 0 {name=MD
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 1230 0 1 {name=l_MD_d lab=vout}
C {lab_pin.sym} 1660 1200 0 0 {name=l_MD_g lab=vout}
C {lab_pin.sym} 1700 1170 0 1 {name=l_MD_s lab=vin}
C {lab_pin.sym} 1700 1200 0 1 {name=l_MD_b lab=nwd}
T {l=0.45u w=4u ng=1 m=1
precharge diode keeps vout within a threshold of vin} 1620 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1200 0 0 {name=MDI
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 1230 0 1 {name=l_MDI_d lab=nwd}
C {lab_pin.sym} 2080 1200 0 0 {name=l_MDI_g lab=vout}
C {lab_pin.sym} 2120 1170 0 1 {name=l_MDI_s lab=vin}
C {lab_pin.sym} 2120 1200 0 1 {name=l_MDI_b lab=nwd}
T {l=0.45u w=1u ng=1 m=1
well to input while the input is higher} 2040 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1460 0 0 {name=MDO
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 1490 0 1 {name=l_MDO_d lab=nwd}
C {lab_pin.sym} -20 1460 0 0 {name=l_MDO_g lab=vin}
C {lab_pin.sym} 20 1430 0 1 {name=l_MDO_s lab=vout}
C {lab_pin.sym} 20 1460 0 1 {name=l_MDO_b lab=nwd}
T {l=0.45u w=1u ng=1 m=1
well to output} -60 1505 0 0 0.2 0.2 {}
