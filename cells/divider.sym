v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 120 {}
T {divider} -55 -40 0 0 0.3 0.3 {}
T {@name} -55 -60 0 0 0.25 0.25 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vout dir=inout}
T {vout} -55 -10 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vfb dir=out}
T {vfb} -55 10 0 0 0.2 0.2 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=tap0 dir=in}
T {tap0} -55 30 0 0 0.2 0.2 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=tap1 dir=in}
T {tap1} -55 50 0 0 0.2 0.2 {}
L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=tap2 dir=in}
T {tap2} -55 70 0 0 0.2 0.2 {}
L 7 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=tap3 dir=in}
T {tap3} -55 90 0 0 0.2 0.2 {}
L 7 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=tapb0 dir=in}
T {tapb0} 55 -10 0 1 0.2 0.2 {}
L 7 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=tapb1 dir=in}
T {tapb1} 55 10 0 1 0.2 0.2 {}
L 7 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=tapb2 dir=in}
T {tapb2} 55 30 0 1 0.2 0.2 {}
L 7 80 60 60 60 {}
B 5 77.5 57.5 82.5 62.5 {name=tapb3 dir=in}
T {tapb3} 55 50 0 1 0.2 0.2 {}
L 7 80 80 60 80 {}
B 5 77.5 77.5 82.5 82.5 {name=vdd dir=inout}
T {vdd} 55 70 0 1 0.2 0.2 {}
L 7 80 100 60 100 {}
B 5 77.5 97.5 82.5 102.5 {name=vss dir=inout}
T {vss} 55 90 0 1 0.2 0.2 {}
