phase_gen measurement deck: two generator inverters and a load outside the generator
.subckt inv in out vdd vss
xp out in vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
xn out in vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
.ends inv
.subckt gen a b vdd vss
x1 a mid vdd vss inv
x2 mid b vdd vss inv
.ends gen
vdd vdd 0 3.6
xdut in out vdd 0 gen
xload far out load load sg13_hv_pmos w=2u l=0.45u ng=1 m=1
.control
tran 1n 10n
.endc
.end
