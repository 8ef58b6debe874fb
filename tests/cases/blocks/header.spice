* slow_cold
.lib LIBRARY mos_ss
.lib LIBRARY dio_ss
.option seed=1 reltol=3e-4 method=gear
.temp -40
.param vdd=3.0
.param vdd_core=1.08
