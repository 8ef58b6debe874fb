v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rail: drawn by tools/schematic.py from cells/rail.py} 0 -140 0 0 0.4 0.4 {}
T {pump rail, vpump = vref + vfb + 0.3 V, so the pump starts weak and strengthens as the output rises} 0 -110 0 0 0.25 0.25 {}
T {two PMOS pairs share one output, so vpump/2 settles at the mean of vref and vfb} 0 -90 0 0 0.25 0.25 {}
T {C1 returns vpump through the low impedance of the mirror node na, not to the gate (indirect compensation)} 0 -70 0 0 0.25 0.25 {}
T {vsense is tied to vpump at the level above and kept apart only to break the loop in its bench} 0 -50 0 0 0.25 0.25 {}
C {ipin.sym} -300 120 0 0 {name=p0 lab=vref}
C {ipin.sym} -300 150 0 0 {name=p1 lab=vfb}
C {ipin.sym} -300 180 0 0 {name=p2 lab=nbias}
C {iopin.sym} -300 210 0 0 {name=p3 lab=vpump}
C {ipin.sym} -300 240 0 0 {name=p4 lab=vsense}
C {iopin.sym} -300 270 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 300 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=R1
w=0.5e-6
l=406e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 0 170 0 0 {name=l_R1_p lab=vsense}
C {lab_pin.sym} 0 230 0 0 {name=l_R1_m lab=vhalf}
T {w=0.5e-6 l=406e-6
1.2 MOhm, the divider is the 1 uA least load} -60 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 200 0 0 {name=R2
w=0.5e-6
l=406e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 420 170 0 0 {name=l_R2_p lab=vhalf}
C {lab_pin.sym} 420 230 0 0 {name=l_R2_m lab=vss}
T {w=0.5e-6 l=406e-6
equal half, ratio 0.5} 360 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 200 0 0 {name=MOF
l=16u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l_MOF_d lab=vhalf}
C {lab_pin.sym} 820 200 0 0 {name=l_MOF_g lab=nbias}
C {lab_pin.sym} 860 230 0 1 {name=l_MOF_s lab=vss}
C {lab_pin.sym} 860 200 0 1 {name=l_MOF_b lab=vss}
T {l=16u w=1u ng=1 m=1
a quarter unit, 0.25 uA through R1 and R2 in parallel lifts vpump 0.3 V, so the input switches' gate reset works from the first event at slow_cold} 780 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 200 0 0 {name=C4
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1260 170 0 0 {name=l_C4_c0 lab=vsense}
C {lab_pin.sym} 1260 230 0 0 {name=l_C4_c1 lab=vhalf}
T {w=10e-6 l=10e-6 m=1
0.15 pF across R1, offsets the pair gates at vhalf and leads the phase near the unity gain} 1200 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 200 0 0 {name=MB1
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l_MB1_d lab=pbias}
C {lab_pin.sym} 1660 200 0 0 {name=l_MB1_g lab=nbias}
C {lab_pin.sym} 1700 230 0 1 {name=l_MB1_s lab=vss}
C {lab_pin.sym} 1700 200 0 1 {name=l_MB1_b lab=vss}
T {l=4u w=1u ng=1 m=1
unit, 1 uA into the tail mirror} 1620 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 200 0 0 {name=MB2
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l_MB2_d lab=pbias}
C {lab_pin.sym} 2080 200 0 0 {name=l_MB2_g lab=pbias}
C {lab_pin.sym} 2120 170 0 1 {name=l_MB2_s lab=vdd}
C {lab_pin.sym} 2120 200 0 1 {name=l_MB2_b lab=vdd}
T {l=2u w=2u ng=1 m=1
tail mirror master} 2040 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 460 0 0 {name=MT1
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l_MT1_d lab=tail1}
C {lab_pin.sym} -20 460 0 0 {name=l_MT1_g lab=pbias}
C {lab_pin.sym} 20 430 0 1 {name=l_MT1_s lab=vdd}
C {lab_pin.sym} 20 460 0 1 {name=l_MT1_b lab=vdd}
T {l=2u w=4u ng=1 m=1
twice the master, 2 uA tail for the loop gain bandwidth} -60 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 460 0 0 {name=MT2
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l_MT2_d lab=tail2}
C {lab_pin.sym} 400 460 0 0 {name=l_MT2_g lab=pbias}
C {lab_pin.sym} 440 430 0 1 {name=l_MT2_s lab=vdd}
C {lab_pin.sym} 440 460 0 1 {name=l_MT2_b lab=vdd}
T {l=2u w=4u ng=1 m=1
twice the master, 2 uA tail} 360 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 460 0 0 {name=MA
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l_MA_d lab=na}
C {lab_pin.sym} 820 460 0 0 {name=l_MA_g lab=vref}
C {lab_pin.sym} 860 430 0 1 {name=l_MA_s lab=tail1}
C {lab_pin.sym} 860 460 0 1 {name=l_MA_b lab=tail1}
T {l=20u w=1u ng=1 m=1
long PMOS pair, gm near 2 uS at 1 uA and a wide linear range, takes inputs down to 0 V} 780 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 460 0 0 {name=MB
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l_MB_d lab=nb}
C {lab_pin.sym} 1240 460 0 0 {name=l_MB_g lab=vhalf}
C {lab_pin.sym} 1280 430 0 1 {name=l_MB_s lab=tail1}
C {lab_pin.sym} 1280 460 0 1 {name=l_MB_b lab=tail1}
T {l=20u w=1u ng=1 m=1
pair with vref} 1200 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 460 0 0 {name=MC
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l_MC_d lab=na}
C {lab_pin.sym} 1660 460 0 0 {name=l_MC_g lab=vfb}
C {lab_pin.sym} 1700 430 0 1 {name=l_MC_s lab=tail2}
C {lab_pin.sym} 1700 460 0 1 {name=l_MC_b lab=tail2}
T {l=20u w=1u ng=1 m=1
pair with vfb, which starts at 0 V} 1620 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 460 0 0 {name=MD
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 490 0 1 {name=l_MD_d lab=nb}
C {lab_pin.sym} 2080 460 0 0 {name=l_MD_g lab=vhalf}
C {lab_pin.sym} 2120 430 0 1 {name=l_MD_s lab=tail2}
C {lab_pin.sym} 2120 460 0 1 {name=l_MD_b lab=tail2}
T {l=20u w=1u ng=1 m=1
pair with vfb} 2040 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=MNA
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l_MNA_d lab=na}
C {lab_pin.sym} -20 720 0 0 {name=l_MNA_g lab=na}
C {lab_pin.sym} 20 750 0 1 {name=l_MNA_s lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l_MNA_b lab=vss}
T {l=4u w=8u ng=1 m=1
sum of the reference sides, wide, so na is near 46 kOhm as C1's current buffer} -60 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 720 0 0 {name=MNB
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 690 0 1 {name=l_MNB_d lab=nb}
C {lab_pin.sym} 400 720 0 0 {name=l_MNB_g lab=nb}
C {lab_pin.sym} 440 750 0 1 {name=l_MNB_s lab=vss}
C {lab_pin.sym} 440 720 0 1 {name=l_MNB_b lab=vss}
T {l=4u w=8u ng=1 m=1
sum of the feedback sides, matches MNA} 360 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 720 0 0 {name=MNB2
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 690 0 1 {name=l_MNB2_d lab=gate}
C {lab_pin.sym} 820 720 0 0 {name=l_MNB2_g lab=nb}
C {lab_pin.sym} 860 750 0 1 {name=l_MNB2_s lab=vss}
C {lab_pin.sym} 860 720 0 1 {name=l_MNB2_b lab=vss}
T {l=4u w=4u ng=1 m=1
sinks half the feedback sum from the gate, so the gate stage draws 1 uA} 780 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 720 0 0 {name=MNA2
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 690 0 1 {name=l_MNA2_d lab=up}
C {lab_pin.sym} 1240 720 0 0 {name=l_MNA2_g lab=na}
C {lab_pin.sym} 1280 750 0 1 {name=l_MNA2_s lab=vss}
C {lab_pin.sym} 1280 720 0 1 {name=l_MNA2_b lab=vss}
T {l=4u w=4u ng=1 m=1
half the reference sum and of C1's current to the PMOS mirror} 1200 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 720 0 0 {name=MP1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 750 0 1 {name=l_MP1_d lab=up}
C {lab_pin.sym} 1660 720 0 0 {name=l_MP1_g lab=up}
C {lab_pin.sym} 1700 690 0 1 {name=l_MP1_s lab=vdd}
C {lab_pin.sym} 1700 720 0 1 {name=l_MP1_b lab=vdd}
T {l=2u w=2u ng=1 m=1
mirror, long for gain} 1620 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 720 0 0 {name=MP2
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=l_MP2_d lab=gate}
C {lab_pin.sym} 2080 720 0 0 {name=l_MP2_g lab=up}
C {lab_pin.sym} 2120 690 0 1 {name=l_MP2_s lab=vdd}
C {lab_pin.sym} 2120 720 0 1 {name=l_MP2_b lab=vdd}
T {l=2u w=2u ng=1 m=1
sources the reference sum into the gate} 2040 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 980 0 0 {name=M6
l=0.45u
w=60u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l_M6_d lab=vpump}
C {lab_pin.sym} -20 980 0 0 {name=l_M6_g lab=gate}
C {lab_pin.sym} 20 950 0 1 {name=l_M6_s lab=vdd}
C {lab_pin.sym} 20 980 0 1 {name=l_M6_b lab=vdd}
T {l=0.45u w=60u ng=6 m=1
pass device, 600 uA of start-up current at 0.6 V dropout, slow_cold} -60 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 980 0 0 {name=C1
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 420 950 0 0 {name=l_C1_c0 lab=vpump}
C {lab_pin.sym} 420 1010 0 0 {name=l_C1_c1 lab=na}
T {w=20e-6 l=20e-6 m=1
0.6 pF compensation capacitor, half its current reaches the gate, unity gain 180 to 500 kHz} 360 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 980 0 0 {name=C2
model=cap_cmim
w=163e-6
l=163e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 840 950 0 0 {name=l_C2_c0 lab=vpump}
C {lab_pin.sym} 840 1010 0 0 {name=l_C2_c1 lab=vss}
T {w=163e-6 l=163e-6 m=1
40 pF reservoir, an event dips the rail by about 0.2 V} 780 1025 0 0 0.2 0.2 {}
C {capa.sym} 1260 980 0 0 {name=C3
m=1
value=20f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 1260 950 0 0 {name=l_C3_p lab=gate}
C {lab_pin.sym} 1260 1010 0 0 {name=l_C3_m lab=vss}
T {m=1 value=20f
estimated gate wiring} 1200 1025 0 0 0.2 0.2 {}
