v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: drawn by tools/schematic.py from cells/comparator.py} 0 -140 0 0 0.4 0.4 {}
T {decides on the falling edge of clk_hv and resets while it is high, cmp = 1 when vfb > vref} 0 -110 0 0 0.25 0.25 {}
T {the sr latch holds cmp from one decision to the next} 0 -90 0 0 0.25 0.25 {}
C {ipin.sym} -300 80 0 0 {name=p0 lab=vfb}
C {ipin.sym} -300 110 0 0 {name=p1 lab=vref}
C {ipin.sym} -300 140 0 0 {name=p2 lab=clk_hv}
C {ipin.sym} -300 170 0 0 {name=p3 lab=nbias}
C {opin.sym} -300 200 0 0 {name=p4 lab=cmp}
C {iopin.sym} -300 230 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 260 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=M1
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l_M1_d lab=mirror}
C {lab_pin.sym} -20 160 0 0 {name=l_M1_g lab=nbias}
C {lab_pin.sym} 20 190 0 1 {name=l_M1_s lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l_M1_b lab=vss}
T {l=4u w=1u ng=1 m=1
bias unit, 1 ua} -60 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 160 0 0 {name=M2
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 190 0 1 {name=l_M2_d lab=mirror}
C {lab_pin.sym} 400 160 0 0 {name=l_M2_g lab=mirror}
C {lab_pin.sym} 440 130 0 1 {name=l_M2_s lab=vdd}
C {lab_pin.sym} 440 160 0 1 {name=l_M2_b lab=vdd}
T {l=4u w=2u ng=1 m=1
mirror diode, long for matching} 360 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 160 0 0 {name=M3
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 190 0 1 {name=l_M3_d lab=tail}
C {lab_pin.sym} 820 160 0 0 {name=l_M3_g lab=mirror}
C {lab_pin.sym} 860 130 0 1 {name=l_M3_s lab=vdd}
C {lab_pin.sym} 860 160 0 1 {name=l_M3_b lab=vdd}
T {l=4u w=2u ng=1 m=1
tail unit, 1 ua} 780 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 160 0 0 {name=M4
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 190 0 1 {name=l_M4_d lab=tail}
C {lab_pin.sym} 1240 160 0 0 {name=l_M4_g lab=mirror}
C {lab_pin.sym} 1280 130 0 1 {name=l_M4_s lab=vdd}
C {lab_pin.sym} 1280 160 0 1 {name=l_M4_b lab=vdd}
T {l=4u w=2u ng=1 m=1
tail unit, 1 ua} 1200 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 160 0 0 {name=M5
l=2u
w=30u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 190 0 1 {name=l_M5_d lab=amp_fb}
C {lab_pin.sym} 1660 160 0 0 {name=l_M5_g lab=vfb}
C {lab_pin.sym} 1700 130 0 1 {name=l_M5_s lab=tail}
C {lab_pin.sym} 1700 160 0 1 {name=l_M5_b lab=tail}
T {l=2u w=30u ng=1 m=1
input pair, 60 um2, 0.8 mv sigma, weak inversion} 1620 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 160 0 0 {name=M6
l=2u
w=30u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 190 0 1 {name=l_M6_d lab=amp_ref}
C {lab_pin.sym} 2080 160 0 0 {name=l_M6_g lab=vref}
C {lab_pin.sym} 2120 130 0 1 {name=l_M6_s lab=tail}
C {lab_pin.sym} 2120 160 0 1 {name=l_M6_b lab=tail}
T {l=2u w=30u ng=1 m=1
input pair, 60 um2, 0.8 mv sigma, weak inversion} 2040 205 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 420 0 0 {name=R1
w=0.5e-6
l=368e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 0 390 0 0 {name=l_R1_p lab=amp_fb}
C {lab_pin.sym} 0 450 0 0 {name=l_R1_m lab=vss}
T {w=0.5e-6 l=368e-6
load, 1.2 mohm, gain about 20 at tt} -60 465 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 420 0 0 {name=R2
w=0.5e-6
l=368e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 420 390 0 0 {name=l_R2_p lab=amp_ref}
C {lab_pin.sym} 420 450 0 0 {name=l_R2_m lab=vss}
T {w=0.5e-6 l=368e-6
load, 1.2 mohm, gain about 20 at tt} 360 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 420 0 0 {name=M40
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 390 0 1 {name=l_M40_d lab=vdd}
C {lab_pin.sym} 820 420 0 0 {name=l_M40_g lab=vref}
C {lab_pin.sym} 860 450 0 1 {name=l_M40_s lab=amp_fb}
C {lab_pin.sym} 860 420 0 1 {name=l_M40_b lab=vss}
T {l=1u w=0.3u ng=1 m=1
clamp, off near balance, holds a low output above vss} 780 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 420 0 0 {name=M41
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 390 0 1 {name=l_M41_d lab=vdd}
C {lab_pin.sym} 1240 420 0 0 {name=l_M41_g lab=vref}
C {lab_pin.sym} 1280 450 0 1 {name=l_M41_s lab=amp_ref}
C {lab_pin.sym} 1280 420 0 1 {name=l_M41_b lab=vss}
T {l=1u w=0.3u ng=1 m=1
clamp, off near balance, holds a low output above vss} 1200 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 420 0 0 {name=M7
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 450 0 1 {name=l_M7_d lab=clock_b}
C {lab_pin.sym} 1660 420 0 0 {name=l_M7_g lab=clk_hv}
C {lab_pin.sym} 1700 390 0 1 {name=l_M7_s lab=vdd}
C {lab_pin.sym} 1700 420 0 1 {name=l_M7_b lab=vdd}
T {l=0.4u w=0.6u ng=1 m=1
light load on clk_hv} 1620 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 420 0 0 {name=M8
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 390 0 1 {name=l_M8_d lab=clock_b}
C {lab_pin.sym} 2080 420 0 0 {name=l_M8_g lab=clk_hv}
C {lab_pin.sym} 2120 450 0 1 {name=l_M8_s lab=vss}
C {lab_pin.sym} 2120 420 0 1 {name=l_M8_b lab=vss}
T {l=0.45u w=0.3u ng=1 m=1
light load on clk_hv} 2040 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 680 0 0 {name=M9
l=1.5u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=l_M9_d lab=strobe}
C {lab_pin.sym} -20 680 0 0 {name=l_M9_g lab=clock_b}
C {lab_pin.sym} 20 650 0 1 {name=l_M9_s lab=vdd}
C {lab_pin.sym} 20 680 0 1 {name=l_M9_b lab=vdd}
T {l=1.5u w=0.6u ng=1 m=1
long, slow strobe rise keeps the latch outputs above -0.1 v} -60 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 680 0 0 {name=M10
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 650 0 1 {name=l_M10_d lab=strobe}
C {lab_pin.sym} 400 680 0 0 {name=l_M10_g lab=clock_b}
C {lab_pin.sym} 440 710 0 1 {name=l_M10_s lab=vss}
C {lab_pin.sym} 440 680 0 1 {name=l_M10_b lab=vss}
T {l=0.45u w=0.3u ng=1 m=1
with C1, edges of about 0.5 ns} 360 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 680 0 0 {name=M11
l=1u
w=0.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 710 0 1 {name=l_M11_d lab=strobe_b}
C {lab_pin.sym} 820 680 0 0 {name=l_M11_g lab=strobe}
C {lab_pin.sym} 860 650 0 1 {name=l_M11_s lab=vdd}
C {lab_pin.sym} 860 680 0 1 {name=l_M11_b lab=vdd}
T {l=1u w=0.4u ng=1 m=1
weak, rises once strobe is near zero} 780 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 680 0 0 {name=M12
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 650 0 1 {name=l_M12_d lab=strobe_b}
C {lab_pin.sym} 1240 680 0 0 {name=l_M12_g lab=strobe}
C {lab_pin.sym} 1280 710 0 1 {name=l_M12_s lab=vss}
C {lab_pin.sym} 1280 680 0 1 {name=l_M12_b lab=vss}
T {l=0.45u w=0.6u ng=1 m=1
stronger, threshold near the nmos threshold} 1200 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 680 0 0 {name=M13
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 710 0 1 {name=l_M13_d lab=tail_gate}
C {lab_pin.sym} 1660 680 0 0 {name=l_M13_g lab=strobe_b}
C {lab_pin.sym} 1700 650 0 1 {name=l_M13_s lab=vdd}
C {lab_pin.sym} 1700 680 0 1 {name=l_M13_b lab=vdd}
T {l=0.4u w=2u ng=1 m=1
drives the latch tail, loads strobe_b} 1620 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 680 0 0 {name=M14
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 650 0 1 {name=l_M14_d lab=tail_gate}
C {lab_pin.sym} 2080 680 0 0 {name=l_M14_g lab=strobe_b}
C {lab_pin.sym} 2120 710 0 1 {name=l_M14_s lab=vss}
C {lab_pin.sym} 2120 680 0 1 {name=l_M14_b lab=vss}
T {l=1u w=1u ng=1 m=1
long, the tail turns on over about 0.2 ns} 2040 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 940 0 0 {name=M15
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l_M15_d lab=latch_tail}
C {lab_pin.sym} -20 940 0 0 {name=l_M15_g lab=tail_gate}
C {lab_pin.sym} 20 910 0 1 {name=l_M15_s lab=vdd}
C {lab_pin.sym} 20 940 0 1 {name=l_M15_b lab=vdd}
T {l=1u w=1u ng=1 m=1
weak tail, low input overdrive, low latch offset} -60 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 940 0 0 {name=M16
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 970 0 1 {name=l_M16_d lab=node_fb}
C {lab_pin.sym} 400 940 0 0 {name=l_M16_g lab=amp_fb}
C {lab_pin.sym} 440 910 0 1 {name=l_M16_s lab=latch_tail}
C {lab_pin.sym} 440 940 0 1 {name=l_M16_b lab=vdd}
T {l=0.5u w=4u ng=1 m=1
latch input, 2 um2, body effect lowers its overdrive} 360 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 940 0 0 {name=M17
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 970 0 1 {name=l_M17_d lab=node_ref}
C {lab_pin.sym} 820 940 0 0 {name=l_M17_g lab=amp_ref}
C {lab_pin.sym} 860 910 0 1 {name=l_M17_s lab=latch_tail}
C {lab_pin.sym} 860 940 0 1 {name=l_M17_b lab=vdd}
T {l=0.5u w=4u ng=1 m=1
latch input, 2 um2, body effect lowers its overdrive} 780 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 940 0 0 {name=M18
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 970 0 1 {name=l_M18_d lab=out_fb}
C {lab_pin.sym} 1240 940 0 0 {name=l_M18_g lab=out_ref}
C {lab_pin.sym} 1280 910 0 1 {name=l_M18_s lab=node_fb}
C {lab_pin.sym} 1280 940 0 1 {name=l_M18_b lab=node_fb}
T {l=0.5u w=1u ng=1 m=1
regeneration pair, small coupling, own well} 1200 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 940 0 0 {name=M19
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 970 0 1 {name=l_M19_d lab=out_ref}
C {lab_pin.sym} 1660 940 0 0 {name=l_M19_g lab=out_fb}
C {lab_pin.sym} 1700 910 0 1 {name=l_M19_s lab=node_ref}
C {lab_pin.sym} 1700 940 0 1 {name=l_M19_b lab=node_ref}
T {l=0.5u w=1u ng=1 m=1
regeneration pair, small coupling, own well} 1620 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 940 0 0 {name=M20
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 910 0 1 {name=l_M20_d lab=out_fb}
C {lab_pin.sym} 2080 940 0 0 {name=l_M20_g lab=out_ref}
C {lab_pin.sym} 2120 970 0 1 {name=l_M20_s lab=vss}
C {lab_pin.sym} 2120 940 0 1 {name=l_M20_b lab=vss}
T {l=0.5u w=1u ng=1 m=1
regeneration pair, small coupling} 2040 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=M21
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l_M21_d lab=out_ref}
C {lab_pin.sym} -20 1200 0 0 {name=l_M21_g lab=out_fb}
C {lab_pin.sym} 20 1230 0 1 {name=l_M21_s lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l_M21_b lab=vss}
T {l=0.5u w=1u ng=1 m=1
regeneration pair, small coupling} -60 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1200 0 0 {name=M22
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 1170 0 1 {name=l_M22_d lab=out_fb}
C {lab_pin.sym} 400 1200 0 0 {name=l_M22_g lab=strobe}
C {lab_pin.sym} 440 1230 0 1 {name=l_M22_s lab=vss}
C {lab_pin.sym} 440 1200 0 1 {name=l_M22_b lab=vss}
T {l=0.45u w=0.3u ng=1 m=1
reset switch, minimum, little charge injection} 360 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1200 0 0 {name=M23
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 1170 0 1 {name=l_M23_d lab=out_ref}
C {lab_pin.sym} 820 1200 0 0 {name=l_M23_g lab=strobe}
C {lab_pin.sym} 860 1230 0 1 {name=l_M23_s lab=vss}
C {lab_pin.sym} 860 1200 0 1 {name=l_M23_b lab=vss}
T {l=0.45u w=0.3u ng=1 m=1
reset switch, minimum, little charge injection} 780 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1200 0 0 {name=M24
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 1 {name=l_M24_d lab=node_fb}
C {lab_pin.sym} 1240 1200 0 0 {name=l_M24_g lab=strobe}
C {lab_pin.sym} 1280 1230 0 1 {name=l_M24_s lab=vss}
C {lab_pin.sym} 1280 1200 0 1 {name=l_M24_b lab=vss}
T {l=0.45u w=0.3u ng=1 m=1
reset switch, minimum, little charge injection} 1200 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1200 0 0 {name=M25
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 1 {name=l_M25_d lab=node_ref}
C {lab_pin.sym} 1660 1200 0 0 {name=l_M25_g lab=strobe}
C {lab_pin.sym} 1700 1230 0 1 {name=l_M25_s lab=vss}
C {lab_pin.sym} 1700 1200 0 1 {name=l_M25_b lab=vss}
T {l=0.45u w=0.3u ng=1 m=1
reset switch, minimum, little charge injection} 1620 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1200 0 0 {name=M26
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 1230 0 1 {name=l_M26_d lab=set_b}
C {lab_pin.sym} 2080 1200 0 0 {name=l_M26_g lab=out_fb}
C {lab_pin.sym} 2120 1170 0 1 {name=l_M26_s lab=vdd}
C {lab_pin.sym} 2120 1200 0 1 {name=l_M26_b lab=vdd}
T {l=0.4u w=0.6u ng=1 m=1
buffer, light latch load} 2040 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1460 0 0 {name=M27
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l_M27_d lab=set_b}
C {lab_pin.sym} -20 1460 0 0 {name=l_M27_g lab=out_fb}
C {lab_pin.sym} 20 1490 0 1 {name=l_M27_s lab=vss}
C {lab_pin.sym} 20 1460 0 1 {name=l_M27_b lab=vss}
T {l=0.45u w=0.3u ng=1 m=1
buffer, light latch load} -60 1505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1460 0 0 {name=M28
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 1490 0 1 {name=l_M28_d lab=reset_b}
C {lab_pin.sym} 400 1460 0 0 {name=l_M28_g lab=out_ref}
C {lab_pin.sym} 440 1430 0 1 {name=l_M28_s lab=vdd}
C {lab_pin.sym} 440 1460 0 1 {name=l_M28_b lab=vdd}
T {l=0.4u w=0.6u ng=1 m=1
buffer, light latch load} 360 1505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1460 0 0 {name=M29
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 1430 0 1 {name=l_M29_d lab=reset_b}
C {lab_pin.sym} 820 1460 0 0 {name=l_M29_g lab=out_ref}
C {lab_pin.sym} 860 1490 0 1 {name=l_M29_s lab=vss}
C {lab_pin.sym} 860 1460 0 1 {name=l_M29_b lab=vss}
T {l=0.45u w=0.3u ng=1 m=1
buffer, light latch load} 780 1505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1460 0 0 {name=M30
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 1490 0 1 {name=l_M30_d lab=state}
C {lab_pin.sym} 1240 1460 0 0 {name=l_M30_g lab=set_b}
C {lab_pin.sym} 1280 1430 0 1 {name=l_M30_s lab=vdd}
C {lab_pin.sym} 1280 1460 0 1 {name=l_M30_b lab=vdd}
T {l=0.4u w=0.6u ng=1 m=1
nand pull-up, minimum length} 1200 1505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1460 0 0 {name=M31
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 1490 0 1 {name=l_M31_d lab=state}
C {lab_pin.sym} 1660 1460 0 0 {name=l_M31_g lab=state_b}
C {lab_pin.sym} 1700 1430 0 1 {name=l_M31_s lab=vdd}
C {lab_pin.sym} 1700 1460 0 1 {name=l_M31_b lab=vdd}
T {l=0.4u w=0.6u ng=1 m=1
nand pull-up, minimum length} 1620 1505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1460 0 0 {name=M32
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 1430 0 1 {name=l_M32_d lab=set_stack}
C {lab_pin.sym} 2080 1460 0 0 {name=l_M32_g lab=set_b}
C {lab_pin.sym} 2120 1490 0 1 {name=l_M32_s lab=vss}
C {lab_pin.sym} 2120 1460 0 1 {name=l_M32_b lab=vss}
T {l=0.45u w=0.6u ng=1 m=1
nand pull-down, stacked} 2040 1505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1720 0 0 {name=M33
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 1690 0 1 {name=l_M33_d lab=state}
C {lab_pin.sym} -20 1720 0 0 {name=l_M33_g lab=state_b}
C {lab_pin.sym} 20 1750 0 1 {name=l_M33_s lab=set_stack}
C {lab_pin.sym} 20 1720 0 1 {name=l_M33_b lab=vss}
T {l=0.45u w=0.6u ng=1 m=1
nand pull-down, stacked} -60 1765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1720 0 0 {name=M34
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 1750 0 1 {name=l_M34_d lab=state_b}
C {lab_pin.sym} 400 1720 0 0 {name=l_M34_g lab=reset_b}
C {lab_pin.sym} 440 1690 0 1 {name=l_M34_s lab=vdd}
C {lab_pin.sym} 440 1720 0 1 {name=l_M34_b lab=vdd}
T {l=0.4u w=0.6u ng=1 m=1
nand pull-up, minimum length} 360 1765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1720 0 0 {name=M35
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 1750 0 1 {name=l_M35_d lab=state_b}
C {lab_pin.sym} 820 1720 0 0 {name=l_M35_g lab=state}
C {lab_pin.sym} 860 1690 0 1 {name=l_M35_s lab=vdd}
C {lab_pin.sym} 860 1720 0 1 {name=l_M35_b lab=vdd}
T {l=0.4u w=0.6u ng=1 m=1
nand pull-up, minimum length} 780 1765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1720 0 0 {name=M36
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 1690 0 1 {name=l_M36_d lab=reset_stack}
C {lab_pin.sym} 1240 1720 0 0 {name=l_M36_g lab=reset_b}
C {lab_pin.sym} 1280 1750 0 1 {name=l_M36_s lab=vss}
C {lab_pin.sym} 1280 1720 0 1 {name=l_M36_b lab=vss}
T {l=0.45u w=0.6u ng=1 m=1
nand pull-down, stacked} 1200 1765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1720 0 0 {name=M37
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 1690 0 1 {name=l_M37_d lab=state_b}
C {lab_pin.sym} 1660 1720 0 0 {name=l_M37_g lab=state}
C {lab_pin.sym} 1700 1750 0 1 {name=l_M37_s lab=reset_stack}
C {lab_pin.sym} 1700 1720 0 1 {name=l_M37_b lab=vss}
T {l=0.45u w=0.6u ng=1 m=1
nand pull-down, stacked} 1620 1765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1720 0 0 {name=M38
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 1750 0 1 {name=l_M38_d lab=cmp}
C {lab_pin.sym} 2080 1720 0 0 {name=l_M38_g lab=state_b}
C {lab_pin.sym} 2120 1690 0 1 {name=l_M38_s lab=vdd}
C {lab_pin.sym} 2120 1720 0 1 {name=l_M38_b lab=vdd}
T {l=0.4u w=1u ng=1 m=1
drives level_down and wire} 2040 1765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1980 0 0 {name=M39
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l_M39_d lab=cmp}
C {lab_pin.sym} -20 1980 0 0 {name=l_M39_g lab=state_b}
C {lab_pin.sym} 20 2010 0 1 {name=l_M39_s lab=vss}
C {lab_pin.sym} 20 1980 0 1 {name=l_M39_b lab=vss}
T {l=0.45u w=0.5u ng=1 m=1
drives level_down and wire} -60 2025 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1980 0 0 {name=C1
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 420 1950 0 0 {name=l_C1_c0 lab=strobe}
C {lab_pin.sym} 420 2010 0 0 {name=l_C1_c1 lab=vss}
T {w=3.6e-6 l=3.6e-6 m=1
slows strobe, less injection and coupling} 360 2025 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1980 0 0 {name=C2
model=cap_cmim
w=2.2e-6
l=2.2e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 840 1950 0 0 {name=l_C2_c0 lab=out_fb}
C {lab_pin.sym} 840 2010 0 0 {name=l_C2_c1 lab=vss}
T {w=2.2e-6 l=2.2e-6 m=1
holds out_fb against coupling at reset, matched} 780 2025 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1980 0 0 {name=C3
model=cap_cmim
w=2.2e-6
l=2.2e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1260 1950 0 0 {name=l_C3_c0 lab=out_ref}
C {lab_pin.sym} 1260 2010 0 0 {name=l_C3_c1 lab=vss}
T {w=2.2e-6 l=2.2e-6 m=1
holds out_ref against coupling at reset, matched} 1200 2025 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1980 0 0 {name=C11
model=cap_cmim
w=2e-6
l=2e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1680 1950 0 0 {name=l_C11_c0 lab=node_fb}
C {lab_pin.sym} 1680 2010 0 0 {name=l_C11_c1 lab=vss}
T {w=2e-6 l=2e-6 m=1
holds node_fb above -0.1 v as the tail turns on, matched} 1620 2025 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1980 0 0 {name=C12
model=cap_cmim
w=2e-6
l=2e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2100 1950 0 0 {name=l_C12_c0 lab=node_ref}
C {lab_pin.sym} 2100 2010 0 0 {name=l_C12_c1 lab=vss}
T {w=2e-6 l=2e-6 m=1
holds node_ref above -0.1 v as the tail turns on, matched} 2040 2025 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2240 0 0 {name=C4
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 2210 0 0 {name=l_C4_c0 lab=state}
C {lab_pin.sym} 0 2270 0 0 {name=l_C4_c1 lab=vss}
T {w=2.5e-6 l=2.5e-6 m=1
holds state against coupling} -60 2285 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 2240 0 0 {name=C5
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 420 2210 0 0 {name=l_C5_c0 lab=state_b}
C {lab_pin.sym} 420 2270 0 0 {name=l_C5_c1 lab=vss}
T {w=2.5e-6 l=2.5e-6 m=1
holds state_b against coupling} 360 2285 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 2240 0 0 {name=C6
model=cap_cmim
w=3e-6
l=3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 840 2210 0 0 {name=l_C6_c0 lab=set_stack}
C {lab_pin.sym} 840 2270 0 0 {name=l_C6_c1 lab=vss}
T {w=3e-6 l=3e-6 m=1
holds the stack node within 0.1 v of vss once both devices are off} 780 2285 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 2240 0 0 {name=C7
model=cap_cmim
w=3e-6
l=3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1260 2210 0 0 {name=l_C7_c0 lab=reset_stack}
C {lab_pin.sym} 1260 2270 0 0 {name=l_C7_c1 lab=vss}
T {w=3e-6 l=3e-6 m=1
holds the stack node within 0.1 v of vss once both devices are off} 1200 2285 0 0 0.2 0.2 {}
C {capa.sym} 1680 2240 0 0 {name=C8
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 1680 2210 0 0 {name=l_C8_p lab=amp_fb}
C {lab_pin.sym} 1680 2270 0 0 {name=l_C8_m lab=vss}
T {m=1 value=2f
estimated wire load} 1620 2285 0 0 0.2 0.2 {}
C {capa.sym} 2100 2240 0 0 {name=C9
m=1
value=2f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 2100 2210 0 0 {name=l_C9_p lab=amp_ref}
C {lab_pin.sym} 2100 2270 0 0 {name=l_C9_m lab=vss}
T {m=1 value=2f
estimated wire load} 2040 2285 0 0 0.2 0.2 {}
C {capa.sym} 0 2500 0 0 {name=C10
m=1
value=5f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 0 2470 0 0 {name=l_C10_p lab=cmp}
C {lab_pin.sym} 0 2530 0 0 {name=l_C10_m lab=vss}
T {m=1 value=5f
estimated wire load} -60 2545 0 0 0.2 0.2 {}
