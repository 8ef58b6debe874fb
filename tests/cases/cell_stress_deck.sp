deck of the cell stress measurement, two inverters under test and one beside them
.subckt cell in out vdd vss
xp out in vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xn out in vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends cell
.subckt pair a b vdd vss
x1 a mid vdd vss cell
x2 mid b vdd vss cell
.ends pair
vdd vdd 0 3.6
xdut in out vdd 0 pair
xother in out vdd 0 pair
.control
tran 1n 5n
.endc
.end
