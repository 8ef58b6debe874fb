rail pairs deck: a rail of two transistors and a load transistor outside it
vdd vdd 0 3.6
xrail vpump gate vdd 0 rail
xload out vpump 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.control
tran 1n 10n
.endc
.end
