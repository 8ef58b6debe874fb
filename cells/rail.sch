v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rail: drawn by tools/schematic.py from cells/rail.py} 0 -140 0 0 0.4 0.4 {}
T {pump rail, vpump = vref + vfb + 0.3 V, so the pump starts weak and strengthens as the output rises} 0 -110 0 0 0.25 0.25 {}
T {two PMOS pairs share one output, so vpump/2 settles at the mean of vref and vfb} 0 -90 0 0 0.25 0.25 {}
T {CC returns vpump to the gate through the cascode node sx, a fast pull-down on a rail dip (indirect compensation)} 0 -70 0 0 0.25 0.25 {}
T {C1 adds a smaller share through the mirror node na} 0 -50 0 0 0.25 0.25 {}
T {vsense is tied to vpump at the level above and kept apart only to break the loop in its bench} 0 -30 0 0 0.25 0.25 {}
C {ipin.sym} -300 140 0 0 {name=p0 lab=vref}
C {ipin.sym} -300 170 0 0 {name=p1 lab=vfb}
C {ipin.sym} -300 200 0 0 {name=p2 lab=nbias}
C {iopin.sym} -300 230 0 0 {name=p3 lab=vpump}
C {ipin.sym} -300 260 0 0 {name=p4 lab=vsense}
C {iopin.sym} -300 290 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 320 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 220 0 0 {name=R1
w=0.5e-6
l=406e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 0 190 0 0 {name=l_R1_p lab=vsense}
C {lab_pin.sym} 0 250 0 0 {name=l_R1_m lab=vhalf}
T {w=0.5e-6 l=406e-6
1.2 MOhm, the divider is the 1 uA least load} -60 265 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 220 0 0 {name=R2
w=0.5e-6
l=406e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 420 190 0 0 {name=l_R2_p lab=vhalf}
C {lab_pin.sym} 420 250 0 0 {name=l_R2_m lab=vss}
T {w=0.5e-6 l=406e-6
equal half, ratio 0.5} 360 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 220 0 0 {name=MOF
l=16u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 190 0 1 {name=l_MOF_d lab=vhalf}
C {lab_pin.sym} 820 220 0 0 {name=l_MOF_g lab=nbias}
C {lab_pin.sym} 860 250 0 1 {name=l_MOF_s lab=vss}
C {lab_pin.sym} 860 220 0 1 {name=l_MOF_b lab=vss}
T {l=16u w=1u ng=1 m=1
a quarter unit, 0.25 uA through R1 and R2 in parallel lifts vpump 0.3 V, so the input switches' gate reset works from the first event at slow_cold} 780 265 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 220 0 0 {name=C4
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1260 190 0 0 {name=l_C4_c0 lab=vsense}
C {lab_pin.sym} 1260 250 0 0 {name=l_C4_c1 lab=vhalf}
T {w=10e-6 l=10e-6 m=1
0.15 pF across R1, offsets the pair gates at vhalf and leads the phase near the unity gain} 1200 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 220 0 0 {name=MB1
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 190 0 1 {name=l_MB1_d lab=pbias}
C {lab_pin.sym} 1660 220 0 0 {name=l_MB1_g lab=nbias}
C {lab_pin.sym} 1700 250 0 1 {name=l_MB1_s lab=vss}
C {lab_pin.sym} 1700 220 0 1 {name=l_MB1_b lab=vss}
T {l=4u w=1u ng=1 m=1
unit, 1 uA into the tail mirror} 1620 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 220 0 0 {name=MB2
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 250 0 1 {name=l_MB2_d lab=pbias}
C {lab_pin.sym} 2080 220 0 0 {name=l_MB2_g lab=pbias}
C {lab_pin.sym} 2120 190 0 1 {name=l_MB2_s lab=vdd}
C {lab_pin.sym} 2120 220 0 1 {name=l_MB2_b lab=vdd}
T {l=2u w=2u ng=1 m=1
tail mirror master} 2040 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MT1
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l_MT1_d lab=tail1}
C {lab_pin.sym} -20 480 0 0 {name=l_MT1_g lab=pbias}
C {lab_pin.sym} 20 450 0 1 {name=l_MT1_s lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l_MT1_b lab=vdd}
T {l=2u w=4u ng=1 m=1
twice the master, 2 uA tail for the loop gain bandwidth} -60 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 480 0 0 {name=MT2
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 510 0 1 {name=l_MT2_d lab=tail2}
C {lab_pin.sym} 400 480 0 0 {name=l_MT2_g lab=pbias}
C {lab_pin.sym} 440 450 0 1 {name=l_MT2_s lab=vdd}
C {lab_pin.sym} 440 480 0 1 {name=l_MT2_b lab=vdd}
T {l=2u w=4u ng=1 m=1
twice the master, 2 uA tail} 360 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 480 0 0 {name=MA
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 510 0 1 {name=l_MA_d lab=na}
C {lab_pin.sym} 820 480 0 0 {name=l_MA_g lab=vref}
C {lab_pin.sym} 860 450 0 1 {name=l_MA_s lab=tail1}
C {lab_pin.sym} 860 480 0 1 {name=l_MA_b lab=tail1}
T {l=20u w=1u ng=1 m=1
long PMOS pair, gm near 2 uS at 1 uA and a wide linear range, takes inputs down to 0 V} 780 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 480 0 0 {name=MB
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 510 0 1 {name=l_MB_d lab=nb}
C {lab_pin.sym} 1240 480 0 0 {name=l_MB_g lab=vhalf}
C {lab_pin.sym} 1280 450 0 1 {name=l_MB_s lab=tail1}
C {lab_pin.sym} 1280 480 0 1 {name=l_MB_b lab=tail1}
T {l=20u w=1u ng=1 m=1
pair with vref} 1200 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 480 0 0 {name=MC
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 510 0 1 {name=l_MC_d lab=na}
C {lab_pin.sym} 1660 480 0 0 {name=l_MC_g lab=vfb}
C {lab_pin.sym} 1700 450 0 1 {name=l_MC_s lab=tail2}
C {lab_pin.sym} 1700 480 0 1 {name=l_MC_b lab=tail2}
T {l=20u w=1u ng=1 m=1
pair with vfb, which starts at 0 V} 1620 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 480 0 0 {name=MD
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 510 0 1 {name=l_MD_d lab=nb}
C {lab_pin.sym} 2080 480 0 0 {name=l_MD_g lab=vhalf}
C {lab_pin.sym} 2120 450 0 1 {name=l_MD_s lab=tail2}
C {lab_pin.sym} 2120 480 0 1 {name=l_MD_b lab=tail2}
T {l=20u w=1u ng=1 m=1
pair with vfb} 2040 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 740 0 0 {name=MNA
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=l_MNA_d lab=na}
C {lab_pin.sym} -20 740 0 0 {name=l_MNA_g lab=na}
C {lab_pin.sym} 20 770 0 1 {name=l_MNA_s lab=vss}
C {lab_pin.sym} 20 740 0 1 {name=l_MNA_b lab=vss}
T {l=4u w=8u ng=1 m=1
sum of the reference sides, wide, so na is near 46 kOhm as C1's current buffer} -60 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 740 0 0 {name=MNB
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 710 0 1 {name=l_MNB_d lab=nb}
C {lab_pin.sym} 400 740 0 0 {name=l_MNB_g lab=nb}
C {lab_pin.sym} 440 770 0 1 {name=l_MNB_s lab=vss}
C {lab_pin.sym} 440 740 0 1 {name=l_MNB_b lab=vss}
T {l=4u w=8u ng=1 m=1
sum of the feedback sides, matches MNA} 360 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 740 0 0 {name=MNB2
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 710 0 1 {name=l_MNB2_d lab=sx}
C {lab_pin.sym} 820 740 0 0 {name=l_MNB2_g lab=nb}
C {lab_pin.sym} 860 770 0 1 {name=l_MNB2_s lab=vss}
C {lab_pin.sym} 860 740 0 1 {name=l_MNB2_b lab=vss}
T {l=4u w=4u ng=1 m=1
sinks half the feedback sum from the gate, so the gate stage draws 1 uA} 780 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 740 0 0 {name=MNX
l=0.5u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 710 0 1 {name=l_MNX_d lab=gate}
C {lab_pin.sym} 1240 740 0 0 {name=l_MNX_g lab=nb}
C {lab_pin.sym} 1280 770 0 1 {name=l_MNX_s lab=sx}
C {lab_pin.sym} 1280 740 0 1 {name=l_MNX_b lab=vss}
T {l=0.5u w=8u ng=1 m=1
self-cascode on MNB2, sixteen times its W/L, so sx sits near 0.1 V and takes CC's current at low impedance} 1200 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 740 0 0 {name=MNA2
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 710 0 1 {name=l_MNA2_d lab=sy}
C {lab_pin.sym} 1660 740 0 0 {name=l_MNA2_g lab=na}
C {lab_pin.sym} 1700 770 0 1 {name=l_MNA2_s lab=vss}
C {lab_pin.sym} 1700 740 0 1 {name=l_MNA2_b lab=vss}
T {l=4u w=4u ng=1 m=1
half the reference sum and of C1's current to the PMOS mirror} 1620 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 740 0 0 {name=MNY
l=0.5u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 710 0 1 {name=l_MNY_d lab=up}
C {lab_pin.sym} 2080 740 0 0 {name=l_MNY_g lab=na}
C {lab_pin.sym} 2120 770 0 1 {name=l_MNY_s lab=sy}
C {lab_pin.sym} 2120 740 0 1 {name=l_MNY_b lab=vss}
T {l=0.5u w=8u ng=1 m=1
matches MNX, so both halves of the gate stage sink at the same drain voltage and vpump keeps its set point} 2040 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MP1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l_MP1_d lab=up}
C {lab_pin.sym} -20 1000 0 0 {name=l_MP1_g lab=up}
C {lab_pin.sym} 20 970 0 1 {name=l_MP1_s lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l_MP1_b lab=vdd}
T {l=2u w=2u ng=1 m=1
mirror, long for gain} -60 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1000 0 0 {name=MP2
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 1030 0 1 {name=l_MP2_d lab=gate}
C {lab_pin.sym} 400 1000 0 0 {name=l_MP2_g lab=up}
C {lab_pin.sym} 440 970 0 1 {name=l_MP2_s lab=vdd}
C {lab_pin.sym} 440 1000 0 1 {name=l_MP2_b lab=vdd}
T {l=2u w=2u ng=1 m=1
sources the reference sum into the gate} 360 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1000 0 0 {name=M6
l=0.45u
w=60u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 1030 0 1 {name=l_M6_d lab=vpump}
C {lab_pin.sym} 820 1000 0 0 {name=l_M6_g lab=gate}
C {lab_pin.sym} 860 970 0 1 {name=l_M6_s lab=vdd}
C {lab_pin.sym} 860 1000 0 1 {name=l_M6_b lab=vdd}
T {l=0.45u w=60u ng=6 m=1
pass device, 600 uA of start-up current at 0.6 V dropout, slow_cold} 780 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1000 0 0 {name=CC
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1260 970 0 0 {name=l_CC_c0 lab=vpump}
C {lab_pin.sym} 1260 1030 0 0 {name=l_CC_c1 lab=sx}
T {w=14e-6 l=14e-6 m=1
0.29 pF, a rail dip lifts MNX's gate-source voltage and pulls the gate down within the event, unity gain 170 to 400 kHz} 1200 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1000 0 0 {name=C1
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1680 970 0 0 {name=l_C1_c0 lab=vpump}
C {lab_pin.sym} 1680 1030 0 0 {name=l_C1_c1 lab=na}
T {w=10e-6 l=10e-6 m=1
0.15 pF, half its current reaches the gate through the mirror, adds about 7 deg at tt} 1620 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1000 0 0 {name=C2
model=cap_cmim
w=163e-6
l=163e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2100 970 0 0 {name=l_C2_c0 lab=vpump}
C {lab_pin.sym} 2100 1030 0 0 {name=l_C2_c1 lab=vss}
T {w=163e-6 l=163e-6 m=1
40 pF reservoir, an event dips the rail by about 0.2 V} 2040 1045 0 0 0.2 0.2 {}
C {capa.sym} 0 1260 0 0 {name=C3
m=1
value=20f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 0 1230 0 0 {name=l_C3_p lab=gate}
C {lab_pin.sym} 0 1290 0 0 {name=l_C3_m lab=vss}
T {m=1 value=20f
estimated gate wiring} -60 1305 0 0 0.2 0.2 {}
