v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 100 {}
T {driver} -55 -40 0 0 0.3 0.3 {}
T {@name} -55 -60 0 0 0.25 0.25 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=p1 dir=in}
T {p1} -55 -10 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=p2 dir=in}
T {p2} -55 10 0 0 0.2 0.2 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=p3 dir=in}
T {p3} -55 30 0 0 0.2 0.2 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=p4 dir=in}
T {p4} -55 50 0 0 0.2 0.2 {}
L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=bp_a dir=out}
T {bp_a} -55 70 0 0 0.2 0.2 {}
L 7 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=bp_b dir=out}
T {bp_b} 55 -10 0 1 0.2 0.2 {}
L 7 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=g3 dir=out}
T {g3} 55 10 0 1 0.2 0.2 {}
L 7 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=g4 dir=out}
T {g4} 55 30 0 1 0.2 0.2 {}
L 7 80 60 60 60 {}
B 5 77.5 57.5 82.5 62.5 {name=vpump dir=inout}
T {vpump} 55 50 0 1 0.2 0.2 {}
L 7 80 80 60 80 {}
B 5 77.5 77.5 82.5 82.5 {name=vss dir=inout}
T {vss} 55 70 0 1 0.2 0.2 {}
