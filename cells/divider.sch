v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider: drawn by tools/schematic.py from cells/divider.py} 0 -140 0 0 0.4 0.4 {}
T {ratio vfb/vout = (4 ru + k rs) / (20 ru + 40 rs) at code k, 0.2 at code 8, 0.08% of vout per code} 0 -110 0 0 0.25 0.25 {}
T {a higher code raises the ratio and so lowers the regulated output} 0 -90 0 0 0.25 0.25 {}
T {vdd is not used by the nmos tap tree} 0 -70 0 0 0.25 0.25 {}
C {iopin.sym} -300 100 0 0 {name=p0 lab=vout}
C {opin.sym} -300 130 0 0 {name=p1 lab=vfb}
C {ipin.sym} -300 160 0 0 {name=p2 lab=tap0}
C {ipin.sym} -300 190 0 0 {name=p3 lab=tap1}
C {ipin.sym} -300 220 0 0 {name=p4 lab=tap2}
C {ipin.sym} -300 250 0 0 {name=p5 lab=tap3}
C {ipin.sym} -300 280 0 0 {name=p6 lab=tapb0}
C {ipin.sym} -300 310 0 0 {name=p7 lab=tapb1}
C {ipin.sym} -300 340 0 0 {name=p8 lab=tapb2}
C {ipin.sym} -300 370 0 0 {name=p9 lab=tapb3}
C {iopin.sym} -300 400 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 430 0 0 {name=p11 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 180 0 0 {name=R1
w=1e-6
l=166.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 0 150 0 0 {name=l_R1_p lab=chain1}
C {lab_pin.sym} 0 210 0 0 {name=l_R1_m lab=vss}
T {w=1e-6 l=166.8e-6
matched unit, about 247 kohm} -60 225 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 180 0 0 {name=R2
w=1e-6
l=166.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 420 150 0 0 {name=l_R2_p lab=chain2}
C {lab_pin.sym} 420 210 0 0 {name=l_R2_m lab=chain1}
T {w=1e-6 l=166.8e-6
matched unit, about 247 kohm} 360 225 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 180 0 0 {name=R3
w=1e-6
l=166.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 840 150 0 0 {name=l_R3_p lab=chain3}
C {lab_pin.sym} 840 210 0 0 {name=l_R3_m lab=chain2}
T {w=1e-6 l=166.8e-6
matched unit, about 247 kohm} 780 225 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 180 0 0 {name=R4
w=1e-6
l=166.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 1260 150 0 0 {name=l_R4_p lab=string_0}
C {lab_pin.sym} 1260 210 0 0 {name=l_R4_m lab=chain3}
T {w=1e-6 l=166.8e-6
matched unit, about 247 kohm} 1200 225 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1680 180 0 0 {name=R5
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 1680 150 0 0 {name=l_R5_p lab=string_1}
C {lab_pin.sym} 1680 210 0 0 {name=l_R5_m lab=string_0}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 1620 225 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 180 0 0 {name=R6
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 2100 150 0 0 {name=l_R6_p lab=string_2}
C {lab_pin.sym} 2100 210 0 0 {name=l_R6_m lab=string_1}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 2040 225 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 440 0 0 {name=R7
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 0 410 0 0 {name=l_R7_p lab=string_3}
C {lab_pin.sym} 0 470 0 0 {name=l_R7_m lab=string_2}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} -60 485 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 440 0 0 {name=R8
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 420 410 0 0 {name=l_R8_p lab=string_4}
C {lab_pin.sym} 420 470 0 0 {name=l_R8_m lab=string_3}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 360 485 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 440 0 0 {name=R9
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 840 410 0 0 {name=l_R9_p lab=string_5}
C {lab_pin.sym} 840 470 0 0 {name=l_R9_m lab=string_4}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 780 485 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 440 0 0 {name=R10
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 1260 410 0 0 {name=l_R10_p lab=string_6}
C {lab_pin.sym} 1260 470 0 0 {name=l_R10_m lab=string_5}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 1200 485 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1680 440 0 0 {name=R11
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 1680 410 0 0 {name=l_R11_p lab=string_7}
C {lab_pin.sym} 1680 470 0 0 {name=l_R11_m lab=string_6}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 1620 485 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 440 0 0 {name=R12
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 2100 410 0 0 {name=l_R12_p lab=string_8}
C {lab_pin.sym} 2100 470 0 0 {name=l_R12_m lab=string_7}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 2040 485 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 700 0 0 {name=R13
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 0 670 0 0 {name=l_R13_p lab=string_9}
C {lab_pin.sym} 0 730 0 0 {name=l_R13_m lab=string_8}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} -60 745 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 700 0 0 {name=R14
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 420 670 0 0 {name=l_R14_p lab=string_10}
C {lab_pin.sym} 420 730 0 0 {name=l_R14_m lab=string_9}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 360 745 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 700 0 0 {name=R15
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 840 670 0 0 {name=l_R15_p lab=string_11}
C {lab_pin.sym} 840 730 0 0 {name=l_R15_m lab=string_10}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 780 745 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 700 0 0 {name=R16
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 1260 670 0 0 {name=l_R16_p lab=string_12}
C {lab_pin.sym} 1260 730 0 0 {name=l_R16_m lab=string_11}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 1200 745 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1680 700 0 0 {name=R17
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 1680 670 0 0 {name=l_R17_p lab=string_13}
C {lab_pin.sym} 1680 730 0 0 {name=l_R17_m lab=string_12}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 1620 745 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 700 0 0 {name=R18
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 2100 670 0 0 {name=l_R18_p lab=string_14}
C {lab_pin.sym} 2100 730 0 0 {name=l_R18_m lab=string_13}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 2040 745 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 960 0 0 {name=R19
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 0 930 0 0 {name=l_R19_p lab=string_15}
C {lab_pin.sym} 0 990 0 0 {name=l_R19_m lab=string_14}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} -60 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 960 0 0 {name=R20
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 420 930 0 0 {name=l_R20_p lab=chain20}
C {lab_pin.sym} 420 990 0 0 {name=l_R20_m lab=string_15}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 360 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 960 0 0 {name=R21
w=1e-6
l=166.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 840 930 0 0 {name=l_R21_p lab=chain21}
C {lab_pin.sym} 840 990 0 0 {name=l_R21_m lab=chain20}
T {w=1e-6 l=166.8e-6
matched unit, about 247 kohm} 780 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 960 0 0 {name=R22
w=1e-6
l=166.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 1260 930 0 0 {name=l_R22_p lab=chain22}
C {lab_pin.sym} 1260 990 0 0 {name=l_R22_m lab=chain21}
T {w=1e-6 l=166.8e-6
matched unit, about 247 kohm} 1200 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1680 960 0 0 {name=R23
w=1e-6
l=166.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 1680 930 0 0 {name=l_R23_p lab=chain23}
C {lab_pin.sym} 1680 990 0 0 {name=l_R23_m lab=chain22}
T {w=1e-6 l=166.8e-6
matched unit, about 247 kohm} 1620 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 960 0 0 {name=R24
w=1e-6
l=166.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 2100 930 0 0 {name=l_R24_p lab=upper1}
C {lab_pin.sym} 2100 990 0 0 {name=l_R24_m lab=chain23}
T {w=1e-6 l=166.8e-6
matched unit, about 247 kohm} 2040 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1220 0 0 {name=R25
w=1e-6
l=166.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 0 1190 0 0 {name=l_R25_p lab=chain25}
C {lab_pin.sym} 0 1250 0 0 {name=l_R25_m lab=upper1}
T {w=1e-6 l=166.8e-6
matched unit, about 247 kohm} -60 1265 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 1220 0 0 {name=R26
w=1e-6
l=166.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 420 1190 0 0 {name=l_R26_p lab=chain26}
C {lab_pin.sym} 420 1250 0 0 {name=l_R26_m lab=chain25}
T {w=1e-6 l=166.8e-6
matched unit, about 247 kohm} 360 1265 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 1220 0 0 {name=R27
w=1e-6
l=166.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 840 1190 0 0 {name=l_R27_p lab=chain27}
C {lab_pin.sym} 840 1250 0 0 {name=l_R27_m lab=chain26}
T {w=1e-6 l=166.8e-6
matched unit, about 247 kohm} 780 1265 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 1220 0 0 {name=R28
w=1e-6
l=166.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 1260 1190 0 0 {name=l_R28_p lab=chain28}
C {lab_pin.sym} 1260 1250 0 0 {name=l_R28_m lab=chain27}
T {w=1e-6 l=166.8e-6
matched unit, about 247 kohm} 1200 1265 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1680 1220 0 0 {name=R29
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 1680 1190 0 0 {name=l_R29_p lab=chain29}
C {lab_pin.sym} 1680 1250 0 0 {name=l_R29_m lab=chain28}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 1620 1265 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 1220 0 0 {name=R30
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 2100 1190 0 0 {name=l_R30_p lab=chain30}
C {lab_pin.sym} 2100 1250 0 0 {name=l_R30_m lab=chain29}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 2040 1265 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1480 0 0 {name=R31
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 0 1450 0 0 {name=l_R31_p lab=chain31}
C {lab_pin.sym} 0 1510 0 0 {name=l_R31_m lab=chain30}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} -60 1525 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 1480 0 0 {name=R32
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 420 1450 0 0 {name=l_R32_p lab=chain32}
C {lab_pin.sym} 420 1510 0 0 {name=l_R32_m lab=chain31}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 360 1525 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 1480 0 0 {name=R33
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 840 1450 0 0 {name=l_R33_p lab=chain33}
C {lab_pin.sym} 840 1510 0 0 {name=l_R33_m lab=chain32}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 780 1525 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 1480 0 0 {name=R34
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 1260 1450 0 0 {name=l_R34_p lab=chain34}
C {lab_pin.sym} 1260 1510 0 0 {name=l_R34_m lab=chain33}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 1200 1525 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1680 1480 0 0 {name=R35
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 1680 1450 0 0 {name=l_R35_p lab=chain35}
C {lab_pin.sym} 1680 1510 0 0 {name=l_R35_m lab=chain34}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 1620 1525 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 1480 0 0 {name=R36
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 2100 1450 0 0 {name=l_R36_p lab=upper2}
C {lab_pin.sym} 2100 1510 0 0 {name=l_R36_m lab=chain35}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 2040 1525 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1740 0 0 {name=R37
w=1e-6
l=166.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 0 1710 0 0 {name=l_R37_p lab=chain37}
C {lab_pin.sym} 0 1770 0 0 {name=l_R37_m lab=upper2}
T {w=1e-6 l=166.8e-6
matched unit, about 247 kohm} -60 1785 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 1740 0 0 {name=R38
w=1e-6
l=166.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 420 1710 0 0 {name=l_R38_p lab=chain38}
C {lab_pin.sym} 420 1770 0 0 {name=l_R38_m lab=chain37}
T {w=1e-6 l=166.8e-6
matched unit, about 247 kohm} 360 1785 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 1740 0 0 {name=R39
w=1e-6
l=166.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 840 1710 0 0 {name=l_R39_p lab=chain39}
C {lab_pin.sym} 840 1770 0 0 {name=l_R39_m lab=chain38}
T {w=1e-6 l=166.8e-6
matched unit, about 247 kohm} 780 1785 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 1740 0 0 {name=R40
w=1e-6
l=166.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 1260 1710 0 0 {name=l_R40_p lab=chain40}
C {lab_pin.sym} 1260 1770 0 0 {name=l_R40_m lab=chain39}
T {w=1e-6 l=166.8e-6
matched unit, about 247 kohm} 1200 1785 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1680 1740 0 0 {name=R41
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 1680 1710 0 0 {name=l_R41_p lab=chain41}
C {lab_pin.sym} 1680 1770 0 0 {name=l_R41_m lab=chain40}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 1620 1785 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 1740 0 0 {name=R42
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 2100 1710 0 0 {name=l_R42_p lab=chain42}
C {lab_pin.sym} 2100 1770 0 0 {name=l_R42_m lab=chain41}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 2040 1785 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 2000 0 0 {name=R43
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 0 1970 0 0 {name=l_R43_p lab=chain43}
C {lab_pin.sym} 0 2030 0 0 {name=l_R43_m lab=chain42}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} -60 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 2000 0 0 {name=R44
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 420 1970 0 0 {name=l_R44_p lab=chain44}
C {lab_pin.sym} 420 2030 0 0 {name=l_R44_m lab=chain43}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 360 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 2000 0 0 {name=R45
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 840 1970 0 0 {name=l_R45_p lab=chain45}
C {lab_pin.sym} 840 2030 0 0 {name=l_R45_m lab=chain44}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 780 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 2000 0 0 {name=R46
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 1260 1970 0 0 {name=l_R46_p lab=chain46}
C {lab_pin.sym} 1260 2030 0 0 {name=l_R46_m lab=chain45}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 1200 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1680 2000 0 0 {name=R47
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 1680 1970 0 0 {name=l_R47_p lab=chain47}
C {lab_pin.sym} 1680 2030 0 0 {name=l_R47_m lab=chain46}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 1620 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 2000 0 0 {name=R48
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 2100 1970 0 0 {name=l_R48_p lab=upper3}
C {lab_pin.sym} 2100 2030 0 0 {name=l_R48_m lab=chain47}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 2040 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 2260 0 0 {name=R49
w=1e-6
l=166.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 0 2230 0 0 {name=l_R49_p lab=chain49}
C {lab_pin.sym} 0 2290 0 0 {name=l_R49_m lab=upper3}
T {w=1e-6 l=166.8e-6
matched unit, about 247 kohm} -60 2305 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 2260 0 0 {name=R50
w=1e-6
l=166.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 420 2230 0 0 {name=l_R50_p lab=chain50}
C {lab_pin.sym} 420 2290 0 0 {name=l_R50_m lab=chain49}
T {w=1e-6 l=166.8e-6
matched unit, about 247 kohm} 360 2305 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 2260 0 0 {name=R51
w=1e-6
l=166.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 840 2230 0 0 {name=l_R51_p lab=chain51}
C {lab_pin.sym} 840 2290 0 0 {name=l_R51_m lab=chain50}
T {w=1e-6 l=166.8e-6
matched unit, about 247 kohm} 780 2305 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 2260 0 0 {name=R52
w=1e-6
l=166.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 1260 2230 0 0 {name=l_R52_p lab=chain52}
C {lab_pin.sym} 1260 2290 0 0 {name=l_R52_m lab=chain51}
T {w=1e-6 l=166.8e-6
matched unit, about 247 kohm} 1200 2305 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1680 2260 0 0 {name=R53
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 1680 2230 0 0 {name=l_R53_p lab=chain53}
C {lab_pin.sym} 1680 2290 0 0 {name=l_R53_m lab=chain52}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 1620 2305 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 2260 0 0 {name=R54
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 2100 2230 0 0 {name=l_R54_p lab=chain54}
C {lab_pin.sym} 2100 2290 0 0 {name=l_R54_m lab=chain53}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 2040 2305 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 2520 0 0 {name=R55
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 0 2490 0 0 {name=l_R55_p lab=chain55}
C {lab_pin.sym} 0 2550 0 0 {name=l_R55_m lab=chain54}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} -60 2565 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 2520 0 0 {name=R56
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 420 2490 0 0 {name=l_R56_p lab=chain56}
C {lab_pin.sym} 420 2550 0 0 {name=l_R56_m lab=chain55}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 360 2565 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 2520 0 0 {name=R57
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 840 2490 0 0 {name=l_R57_p lab=chain57}
C {lab_pin.sym} 840 2550 0 0 {name=l_R57_m lab=chain56}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 780 2565 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 2520 0 0 {name=R58
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 1260 2490 0 0 {name=l_R58_p lab=chain58}
C {lab_pin.sym} 1260 2550 0 0 {name=l_R58_m lab=chain57}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 1200 2565 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1680 2520 0 0 {name=R59
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 1680 2490 0 0 {name=l_R59_p lab=chain59}
C {lab_pin.sym} 1680 2550 0 0 {name=l_R59_m lab=chain58}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 1620 2565 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 2520 0 0 {name=R60
w=1e-6
l=2.65e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
C {lab_pin.sym} 2100 2490 0 0 {name=l_R60_p lab=vout}
C {lab_pin.sym} 2100 2550 0 0 {name=l_R60_m lab=chain59}
T {w=1e-6 l=2.65e-6
tap step, 0.08% of the string} 2040 2565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2780 0 0 {name=C1
model=cap_cmim
w=19.9e-6
l=19.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 2750 0 0 {name=l_C1_c0 lab=string_8}
C {lab_pin.sym} 0 2810 0 0 {name=l_C1_c1 lab=vss}
T {w=19.9e-6 l=19.9e-6 m=1
base of the compensation ladder} -60 2825 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 2780 0 0 {name=C2
model=cap_cmim
w=22.0e-6
l=22.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 420 2750 0 0 {name=l_C2_c0 lab=upper1}
C {lab_pin.sym} 420 2810 0 0 {name=l_C2_c1 lab=string_8}
T {w=22.0e-6 l=22.0e-6 m=1
base plus 1 parasitics} 360 2825 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 2780 0 0 {name=C3
model=cap_cmim
w=25.6e-6
l=25.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 840 2750 0 0 {name=l_C3_c0 lab=upper2}
C {lab_pin.sym} 840 2810 0 0 {name=l_C3_c1 lab=upper1}
T {w=25.6e-6 l=25.6e-6 m=1
base plus 3 parasitics} 780 2825 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 2780 0 0 {name=C4
model=cap_cmim
w=30.3e-6
l=30.3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1260 2750 0 0 {name=l_C4_c0 lab=upper3}
C {lab_pin.sym} 1260 2810 0 0 {name=l_C4_c1 lab=upper2}
T {w=30.3e-6 l=30.3e-6 m=1
base plus 6 parasitics} 1200 2825 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 2780 0 0 {name=C5
model=cap_cmim
w=35.5e-6
l=35.5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1680 2750 0 0 {name=l_C5_c0 lab=vout}
C {lab_pin.sym} 1680 2810 0 0 {name=l_C5_c1 lab=upper3}
T {w=35.5e-6 l=35.5e-6 m=1
base plus 10 parasitics} 1620 2825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2780 0 0 {name=M1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 2750 0 1 {name=l_M1_d lab=string_0}
C {lab_pin.sym} 2080 2780 0 0 {name=l_M1_g lab=tapb0}
C {lab_pin.sym} 2120 2810 0 1 {name=l_M1_s lab=select1_0}
C {lab_pin.sym} 2120 2780 0 1 {name=l_M1_b lab=vss}
T {l=0.5u w=1u ng=1 m=1
tap switch, 1.8 v of gate drive at 1.2 v} 2040 2825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3040 0 0 {name=M2
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 3010 0 1 {name=l_M2_d lab=string_1}
C {lab_pin.sym} -20 3040 0 0 {name=l_M2_g lab=tap0}
C {lab_pin.sym} 20 3070 0 1 {name=l_M2_s lab=select1_0}
C {lab_pin.sym} 20 3040 0 1 {name=l_M2_b lab=vss}
T {l=0.5u w=1u ng=1 m=1
tap switch, 1.8 v of gate drive at 1.2 v} -60 3085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3040 0 0 {name=M3
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 3010 0 1 {name=l_M3_d lab=string_2}
C {lab_pin.sym} 400 3040 0 0 {name=l_M3_g lab=tapb0}
C {lab_pin.sym} 440 3070 0 1 {name=l_M3_s lab=select1_1}
C {lab_pin.sym} 440 3040 0 1 {name=l_M3_b lab=vss}
T {l=0.5u w=1u ng=1 m=1
tap switch, 1.8 v of gate drive at 1.2 v} 360 3085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3040 0 0 {name=M4
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 3010 0 1 {name=l_M4_d lab=string_3}
C {lab_pin.sym} 820 3040 0 0 {name=l_M4_g lab=tap0}
C {lab_pin.sym} 860 3070 0 1 {name=l_M4_s lab=select1_1}
C {lab_pin.sym} 860 3040 0 1 {name=l_M4_b lab=vss}
T {l=0.5u w=1u ng=1 m=1
tap switch, 1.8 v of gate drive at 1.2 v} 780 3085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3040 0 0 {name=M5
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 3010 0 1 {name=l_M5_d lab=string_4}
C {lab_pin.sym} 1240 3040 0 0 {name=l_M5_g lab=tapb0}
C {lab_pin.sym} 1280 3070 0 1 {name=l_M5_s lab=select1_2}
C {lab_pin.sym} 1280 3040 0 1 {name=l_M5_b lab=vss}
T {l=0.5u w=1u ng=1 m=1
tap switch, 1.8 v of gate drive at 1.2 v} 1200 3085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3040 0 0 {name=M6
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 3010 0 1 {name=l_M6_d lab=string_5}
C {lab_pin.sym} 1660 3040 0 0 {name=l_M6_g lab=tap0}
C {lab_pin.sym} 1700 3070 0 1 {name=l_M6_s lab=select1_2}
C {lab_pin.sym} 1700 3040 0 1 {name=l_M6_b lab=vss}
T {l=0.5u w=1u ng=1 m=1
tap switch, 1.8 v of gate drive at 1.2 v} 1620 3085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3040 0 0 {name=M7
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 3010 0 1 {name=l_M7_d lab=string_6}
C {lab_pin.sym} 2080 3040 0 0 {name=l_M7_g lab=tapb0}
C {lab_pin.sym} 2120 3070 0 1 {name=l_M7_s lab=select1_3}
C {lab_pin.sym} 2120 3040 0 1 {name=l_M7_b lab=vss}
T {l=0.5u w=1u ng=1 m=1
tap switch, 1.8 v of gate drive at 1.2 v} 2040 3085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3300 0 0 {name=M8
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 3270 0 1 {name=l_M8_d lab=string_7}
C {lab_pin.sym} -20 3300 0 0 {name=l_M8_g lab=tap0}
C {lab_pin.sym} 20 3330 0 1 {name=l_M8_s lab=select1_3}
C {lab_pin.sym} 20 3300 0 1 {name=l_M8_b lab=vss}
T {l=0.5u w=1u ng=1 m=1
tap switch, 1.8 v of gate drive at 1.2 v} -60 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3300 0 0 {name=M9
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 3270 0 1 {name=l_M9_d lab=string_8}
C {lab_pin.sym} 400 3300 0 0 {name=l_M9_g lab=tapb0}
C {lab_pin.sym} 440 3330 0 1 {name=l_M9_s lab=select1_4}
C {lab_pin.sym} 440 3300 0 1 {name=l_M9_b lab=vss}
T {l=0.5u w=1u ng=1 m=1
tap switch, 1.8 v of gate drive at 1.2 v} 360 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3300 0 0 {name=M10
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 3270 0 1 {name=l_M10_d lab=string_9}
C {lab_pin.sym} 820 3300 0 0 {name=l_M10_g lab=tap0}
C {lab_pin.sym} 860 3330 0 1 {name=l_M10_s lab=select1_4}
C {lab_pin.sym} 860 3300 0 1 {name=l_M10_b lab=vss}
T {l=0.5u w=1u ng=1 m=1
tap switch, 1.8 v of gate drive at 1.2 v} 780 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3300 0 0 {name=M11
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 3270 0 1 {name=l_M11_d lab=string_10}
C {lab_pin.sym} 1240 3300 0 0 {name=l_M11_g lab=tapb0}
C {lab_pin.sym} 1280 3330 0 1 {name=l_M11_s lab=select1_5}
C {lab_pin.sym} 1280 3300 0 1 {name=l_M11_b lab=vss}
T {l=0.5u w=1u ng=1 m=1
tap switch, 1.8 v of gate drive at 1.2 v} 1200 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3300 0 0 {name=M12
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 3270 0 1 {name=l_M12_d lab=string_11}
C {lab_pin.sym} 1660 3300 0 0 {name=l_M12_g lab=tap0}
C {lab_pin.sym} 1700 3330 0 1 {name=l_M12_s lab=select1_5}
C {lab_pin.sym} 1700 3300 0 1 {name=l_M12_b lab=vss}
T {l=0.5u w=1u ng=1 m=1
tap switch, 1.8 v of gate drive at 1.2 v} 1620 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3300 0 0 {name=M13
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 3270 0 1 {name=l_M13_d lab=string_12}
C {lab_pin.sym} 2080 3300 0 0 {name=l_M13_g lab=tapb0}
C {lab_pin.sym} 2120 3330 0 1 {name=l_M13_s lab=select1_6}
C {lab_pin.sym} 2120 3300 0 1 {name=l_M13_b lab=vss}
T {l=0.5u w=1u ng=1 m=1
tap switch, 1.8 v of gate drive at 1.2 v} 2040 3345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3560 0 0 {name=M14
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 3530 0 1 {name=l_M14_d lab=string_13}
C {lab_pin.sym} -20 3560 0 0 {name=l_M14_g lab=tap0}
C {lab_pin.sym} 20 3590 0 1 {name=l_M14_s lab=select1_6}
C {lab_pin.sym} 20 3560 0 1 {name=l_M14_b lab=vss}
T {l=0.5u w=1u ng=1 m=1
tap switch, 1.8 v of gate drive at 1.2 v} -60 3605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3560 0 0 {name=M15
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 3530 0 1 {name=l_M15_d lab=string_14}
C {lab_pin.sym} 400 3560 0 0 {name=l_M15_g lab=tapb0}
C {lab_pin.sym} 440 3590 0 1 {name=l_M15_s lab=select1_7}
C {lab_pin.sym} 440 3560 0 1 {name=l_M15_b lab=vss}
T {l=0.5u w=1u ng=1 m=1
tap switch, 1.8 v of gate drive at 1.2 v} 360 3605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3560 0 0 {name=M16
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 3530 0 1 {name=l_M16_d lab=string_15}
C {lab_pin.sym} 820 3560 0 0 {name=l_M16_g lab=tap0}
C {lab_pin.sym} 860 3590 0 1 {name=l_M16_s lab=select1_7}
C {lab_pin.sym} 860 3560 0 1 {name=l_M16_b lab=vss}
T {l=0.5u w=1u ng=1 m=1
tap switch, 1.8 v of gate drive at 1.2 v} 780 3605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3560 0 0 {name=M17
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 3530 0 1 {name=l_M17_d lab=select1_0}
C {lab_pin.sym} 1240 3560 0 0 {name=l_M17_g lab=tapb1}
C {lab_pin.sym} 1280 3590 0 1 {name=l_M17_s lab=select2_0}
C {lab_pin.sym} 1280 3560 0 1 {name=l_M17_b lab=vss}
T {l=0.5u w=1u ng=1 m=1
tap switch, 1.8 v of gate drive at 1.2 v} 1200 3605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3560 0 0 {name=M18
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 3530 0 1 {name=l_M18_d lab=select1_1}
C {lab_pin.sym} 1660 3560 0 0 {name=l_M18_g lab=tap1}
C {lab_pin.sym} 1700 3590 0 1 {name=l_M18_s lab=select2_0}
C {lab_pin.sym} 1700 3560 0 1 {name=l_M18_b lab=vss}
T {l=0.5u w=1u ng=1 m=1
tap switch, 1.8 v of gate drive at 1.2 v} 1620 3605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3560 0 0 {name=M19
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 3530 0 1 {name=l_M19_d lab=select1_2}
C {lab_pin.sym} 2080 3560 0 0 {name=l_M19_g lab=tapb1}
C {lab_pin.sym} 2120 3590 0 1 {name=l_M19_s lab=select2_1}
C {lab_pin.sym} 2120 3560 0 1 {name=l_M19_b lab=vss}
T {l=0.5u w=1u ng=1 m=1
tap switch, 1.8 v of gate drive at 1.2 v} 2040 3605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3820 0 0 {name=M20
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 3790 0 1 {name=l_M20_d lab=select1_3}
C {lab_pin.sym} -20 3820 0 0 {name=l_M20_g lab=tap1}
C {lab_pin.sym} 20 3850 0 1 {name=l_M20_s lab=select2_1}
C {lab_pin.sym} 20 3820 0 1 {name=l_M20_b lab=vss}
T {l=0.5u w=1u ng=1 m=1
tap switch, 1.8 v of gate drive at 1.2 v} -60 3865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3820 0 0 {name=M21
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 3790 0 1 {name=l_M21_d lab=select1_4}
C {lab_pin.sym} 400 3820 0 0 {name=l_M21_g lab=tapb1}
C {lab_pin.sym} 440 3850 0 1 {name=l_M21_s lab=select2_2}
C {lab_pin.sym} 440 3820 0 1 {name=l_M21_b lab=vss}
T {l=0.5u w=1u ng=1 m=1
tap switch, 1.8 v of gate drive at 1.2 v} 360 3865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3820 0 0 {name=M22
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 3790 0 1 {name=l_M22_d lab=select1_5}
C {lab_pin.sym} 820 3820 0 0 {name=l_M22_g lab=tap1}
C {lab_pin.sym} 860 3850 0 1 {name=l_M22_s lab=select2_2}
C {lab_pin.sym} 860 3820 0 1 {name=l_M22_b lab=vss}
T {l=0.5u w=1u ng=1 m=1
tap switch, 1.8 v of gate drive at 1.2 v} 780 3865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3820 0 0 {name=M23
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 3790 0 1 {name=l_M23_d lab=select1_6}
C {lab_pin.sym} 1240 3820 0 0 {name=l_M23_g lab=tapb1}
C {lab_pin.sym} 1280 3850 0 1 {name=l_M23_s lab=select2_3}
C {lab_pin.sym} 1280 3820 0 1 {name=l_M23_b lab=vss}
T {l=0.5u w=1u ng=1 m=1
tap switch, 1.8 v of gate drive at 1.2 v} 1200 3865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3820 0 0 {name=M24
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 3790 0 1 {name=l_M24_d lab=select1_7}
C {lab_pin.sym} 1660 3820 0 0 {name=l_M24_g lab=tap1}
C {lab_pin.sym} 1700 3850 0 1 {name=l_M24_s lab=select2_3}
C {lab_pin.sym} 1700 3820 0 1 {name=l_M24_b lab=vss}
T {l=0.5u w=1u ng=1 m=1
tap switch, 1.8 v of gate drive at 1.2 v} 1620 3865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3820 0 0 {name=M25
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 3790 0 1 {name=l_M25_d lab=select2_0}
C {lab_pin.sym} 2080 3820 0 0 {name=l_M25_g lab=tapb2}
C {lab_pin.sym} 2120 3850 0 1 {name=l_M25_s lab=select3_0}
C {lab_pin.sym} 2120 3820 0 1 {name=l_M25_b lab=vss}
T {l=0.5u w=1u ng=1 m=1
tap switch, 1.8 v of gate drive at 1.2 v} 2040 3865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4080 0 0 {name=M26
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 4050 0 1 {name=l_M26_d lab=select2_1}
C {lab_pin.sym} -20 4080 0 0 {name=l_M26_g lab=tap2}
C {lab_pin.sym} 20 4110 0 1 {name=l_M26_s lab=select3_0}
C {lab_pin.sym} 20 4080 0 1 {name=l_M26_b lab=vss}
T {l=0.5u w=1u ng=1 m=1
tap switch, 1.8 v of gate drive at 1.2 v} -60 4125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 4080 0 0 {name=M27
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 4050 0 1 {name=l_M27_d lab=select2_2}
C {lab_pin.sym} 400 4080 0 0 {name=l_M27_g lab=tapb2}
C {lab_pin.sym} 440 4110 0 1 {name=l_M27_s lab=select3_1}
C {lab_pin.sym} 440 4080 0 1 {name=l_M27_b lab=vss}
T {l=0.5u w=1u ng=1 m=1
tap switch, 1.8 v of gate drive at 1.2 v} 360 4125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 4080 0 0 {name=M28
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 4050 0 1 {name=l_M28_d lab=select2_3}
C {lab_pin.sym} 820 4080 0 0 {name=l_M28_g lab=tap2}
C {lab_pin.sym} 860 4110 0 1 {name=l_M28_s lab=select3_1}
C {lab_pin.sym} 860 4080 0 1 {name=l_M28_b lab=vss}
T {l=0.5u w=1u ng=1 m=1
tap switch, 1.8 v of gate drive at 1.2 v} 780 4125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 4080 0 0 {name=M29
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 4050 0 1 {name=l_M29_d lab=select3_0}
C {lab_pin.sym} 1240 4080 0 0 {name=l_M29_g lab=tapb3}
C {lab_pin.sym} 1280 4110 0 1 {name=l_M29_s lab=vfb}
C {lab_pin.sym} 1280 4080 0 1 {name=l_M29_b lab=vss}
T {l=0.5u w=1u ng=1 m=1
tap switch, 1.8 v of gate drive at 1.2 v} 1200 4125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 4080 0 0 {name=M30
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 4050 0 1 {name=l_M30_d lab=select3_1}
C {lab_pin.sym} 1660 4080 0 0 {name=l_M30_g lab=tap3}
C {lab_pin.sym} 1700 4110 0 1 {name=l_M30_s lab=vfb}
C {lab_pin.sym} 1700 4080 0 1 {name=l_M30_b lab=vss}
T {l=0.5u w=1u ng=1 m=1
tap switch, 1.8 v of gate drive at 1.2 v} 1620 4125 0 0 0.2 0.2 {}
