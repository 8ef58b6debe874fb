v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rail: drawn by tools/schematic.py from cells/rail.py} 0 -140 0 0 0.4 0.4 {}
T {pump rail, vpump = vref + vfb, so the pump starts weak and strengthens as the output rises} 0 -110 0 0 0.25 0.25 {}
T {two PMOS pairs share one output, so vpump/2 settles at the mean of vref and vfb} 0 -90 0 0 0.25 0.25 {}
T {vsense is tied to vpump at the level above and kept apart only to break the loop in its bench} 0 -70 0 0 0.25 0.25 {}
C {ipin.sym} -300 100 0 0 {name=p0 lab=vref}
C {ipin.sym} -300 130 0 0 {name=p1 lab=vfb}
C {ipin.sym} -300 160 0 0 {name=p2 lab=nbias}
C {iopin.sym} -300 190 0 0 {name=p3 lab=vpump}
C {ipin.sym} -300 220 0 0 {name=p4 lab=vsense}
C {iopin.sym} -300 250 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 280 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 180 0 0 {name=R1
w=0.5e-6
l=406e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 0 150 0 0 {name=l_R1_p lab=vsense}
C {lab_pin.sym} 0 210 0 0 {name=l_R1_m lab=vhalf}
T {w=0.5e-6 l=406e-6
1.2 MOhm, the divider is the 1 uA least load} -60 225 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 180 0 0 {name=R2
w=0.5e-6
l=406e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 420 150 0 0 {name=l_R2_p lab=vhalf}
C {lab_pin.sym} 420 210 0 0 {name=l_R2_m lab=vss}
T {w=0.5e-6 l=406e-6
equal half, ratio 0.5} 360 225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 180 0 0 {name=MB1
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 150 0 1 {name=l_MB1_d lab=pbias}
C {lab_pin.sym} 820 180 0 0 {name=l_MB1_g lab=nbias}
C {lab_pin.sym} 860 210 0 1 {name=l_MB1_s lab=vss}
C {lab_pin.sym} 860 180 0 1 {name=l_MB1_b lab=vss}
T {l=4u w=1u ng=1 m=1
unit, 1 uA into the tail mirror} 780 225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 180 0 0 {name=MB2
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 210 0 1 {name=l_MB2_d lab=pbias}
C {lab_pin.sym} 1240 180 0 0 {name=l_MB2_g lab=pbias}
C {lab_pin.sym} 1280 150 0 1 {name=l_MB2_s lab=vdd}
C {lab_pin.sym} 1280 180 0 1 {name=l_MB2_b lab=vdd}
T {l=2u w=2u ng=1 m=1
tail mirror master} 1200 225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 180 0 0 {name=MT1
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 210 0 1 {name=l_MT1_d lab=tail1}
C {lab_pin.sym} 1660 180 0 0 {name=l_MT1_g lab=pbias}
C {lab_pin.sym} 1700 150 0 1 {name=l_MT1_s lab=vdd}
C {lab_pin.sym} 1700 180 0 1 {name=l_MT1_b lab=vdd}
T {l=2u w=4u ng=1 m=1
twice the master, 2 uA tail for the loop gain bandwidth under the pump load} 1620 225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 180 0 0 {name=MT2
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 210 0 1 {name=l_MT2_d lab=tail2}
C {lab_pin.sym} 2080 180 0 0 {name=l_MT2_g lab=pbias}
C {lab_pin.sym} 2120 150 0 1 {name=l_MT2_s lab=vdd}
C {lab_pin.sym} 2120 180 0 1 {name=l_MT2_b lab=vdd}
T {l=2u w=4u ng=1 m=1
twice the master, 2 uA tail} 2040 225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=MA
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l_MA_d lab=na}
C {lab_pin.sym} -20 440 0 0 {name=l_MA_g lab=vref}
C {lab_pin.sym} 20 410 0 1 {name=l_MA_s lab=tail1}
C {lab_pin.sym} 20 440 0 1 {name=l_MA_b lab=tail1}
T {l=20u w=1u ng=1 m=1
long PMOS pair, gm near 2 uS at 1 uA and a wide linear range, takes inputs down to 0 V} -60 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 440 0 0 {name=MB
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 470 0 1 {name=l_MB_d lab=nb}
C {lab_pin.sym} 400 440 0 0 {name=l_MB_g lab=vhalf}
C {lab_pin.sym} 440 410 0 1 {name=l_MB_s lab=tail1}
C {lab_pin.sym} 440 440 0 1 {name=l_MB_b lab=tail1}
T {l=20u w=1u ng=1 m=1
pair with vref} 360 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 440 0 0 {name=MC
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 470 0 1 {name=l_MC_d lab=na}
C {lab_pin.sym} 820 440 0 0 {name=l_MC_g lab=vfb}
C {lab_pin.sym} 860 410 0 1 {name=l_MC_s lab=tail2}
C {lab_pin.sym} 860 440 0 1 {name=l_MC_b lab=tail2}
T {l=20u w=1u ng=1 m=1
pair with vfb, which starts at 0 V} 780 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 440 0 0 {name=MD
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 470 0 1 {name=l_MD_d lab=nb}
C {lab_pin.sym} 1240 440 0 0 {name=l_MD_g lab=vhalf}
C {lab_pin.sym} 1280 410 0 1 {name=l_MD_s lab=tail2}
C {lab_pin.sym} 1280 440 0 1 {name=l_MD_b lab=tail2}
T {l=20u w=1u ng=1 m=1
pair with vfb} 1200 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 440 0 0 {name=MNA
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 410 0 1 {name=l_MNA_d lab=na}
C {lab_pin.sym} 1660 440 0 0 {name=l_MNA_g lab=na}
C {lab_pin.sym} 1700 470 0 1 {name=l_MNA_s lab=vss}
C {lab_pin.sym} 1700 440 0 1 {name=l_MNA_b lab=vss}
T {l=4u w=1u ng=1 m=1
sum of the reference sides} 1620 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 440 0 0 {name=MNB
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 410 0 1 {name=l_MNB_d lab=nb}
C {lab_pin.sym} 2080 440 0 0 {name=l_MNB_g lab=nb}
C {lab_pin.sym} 2120 470 0 1 {name=l_MNB_s lab=vss}
C {lab_pin.sym} 2120 440 0 1 {name=l_MNB_b lab=vss}
T {l=4u w=1u ng=1 m=1
sum of the feedback sides} 2040 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=MNB2
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l_MNB2_d lab=gate}
C {lab_pin.sym} -20 700 0 0 {name=l_MNB2_g lab=nb}
C {lab_pin.sym} 20 730 0 1 {name=l_MNB2_s lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l_MNB2_b lab=vss}
T {l=4u w=0.5u ng=1 m=1
sinks half the feedback sum from the gate, so the gate stage draws 1 uA and C1 halves with it} -60 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 700 0 0 {name=MNA2
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 670 0 1 {name=l_MNA2_d lab=up}
C {lab_pin.sym} 400 700 0 0 {name=l_MNA2_g lab=na}
C {lab_pin.sym} 440 730 0 1 {name=l_MNA2_s lab=vss}
C {lab_pin.sym} 440 700 0 1 {name=l_MNA2_b lab=vss}
T {l=4u w=0.5u ng=1 m=1
half the reference sum to the PMOS mirror} 360 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 700 0 0 {name=MP1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 730 0 1 {name=l_MP1_d lab=up}
C {lab_pin.sym} 820 700 0 0 {name=l_MP1_g lab=up}
C {lab_pin.sym} 860 670 0 1 {name=l_MP1_s lab=vdd}
C {lab_pin.sym} 860 700 0 1 {name=l_MP1_b lab=vdd}
T {l=2u w=2u ng=1 m=1
mirror, long for gain} 780 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 700 0 0 {name=MP2
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 730 0 1 {name=l_MP2_d lab=gate}
C {lab_pin.sym} 1240 700 0 0 {name=l_MP2_g lab=up}
C {lab_pin.sym} 1280 670 0 1 {name=l_MP2_s lab=vdd}
C {lab_pin.sym} 1280 700 0 1 {name=l_MP2_b lab=vdd}
T {l=2u w=2u ng=1 m=1
sources the reference sum into the gate} 1200 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 700 0 0 {name=M6
l=0.45u
w=60u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 730 0 1 {name=l_M6_d lab=vpump}
C {lab_pin.sym} 1660 700 0 0 {name=l_M6_g lab=gate}
C {lab_pin.sym} 1700 670 0 1 {name=l_M6_s lab=vdd}
C {lab_pin.sym} 1700 700 0 1 {name=l_M6_b lab=vdd}
T {l=0.45u w=60u ng=6 m=1
pass device, 600 uA of start-up current at 0.6 V dropout, slow_cold} 1620 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 700 0 0 {name=C1
model=cap_cmim
w=28e-6
l=28e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2100 670 0 0 {name=l_C1_c0 lab=gate}
C {lab_pin.sym} 2100 730 0 0 {name=l_C1_c1 lab=vpump}
T {w=28e-6 l=28e-6 m=1
1.2 pF Miller capacitor, unity gain 60 to 140 kHz, the same as 2.3 pF with the full gate current} 2040 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=C2
model=cap_cmim
w=163e-6
l=163e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l_C2_c0 lab=vpump}
C {lab_pin.sym} 0 990 0 0 {name=l_C2_c1 lab=vss}
T {w=163e-6 l=163e-6 m=1
40 pF reservoir, an event dips the rail by about 0.2 V} -60 1005 0 0 0.2 0.2 {}
C {capa.sym} 420 960 0 0 {name=C3
m=1
value=20f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 420 930 0 0 {name=l_C3_p lab=gate}
C {lab_pin.sym} 420 990 0 0 {name=l_C3_m lab=vss}
T {m=1 value=20f
estimated gate wiring} 360 1005 0 0 0.2 0.2 {}
