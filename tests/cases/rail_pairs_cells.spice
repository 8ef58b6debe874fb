.subckt rail vpump gate vdd vss
xm6 vpump gate vdd vdd sg13_hv_pmos w=60u l=0.45u ng=6 m=1
xmn gate bias vss vss sg13_hv_nmos w=4u l=4u ng=1 m=1
.ends rail
