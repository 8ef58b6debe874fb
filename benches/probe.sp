probe of tmp_parent
.param vc={vdd_core}
vcore vdd_core 0 {vc}
vin in 0 pulse(0 {vdd} 1n 1n 1n 10n 20n)
x1 in out vdd_core 0 tmp_parent
.control
set num_threads=1
tran 0.1n 40n
meas tran vmax max v(out)
print vmax
.endc
.end
