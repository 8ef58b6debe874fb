terminal pairs of every transistor: start-up, regulation, 30 us off and a re-enable, 10 uA
.include $ROOT/spice/pump.spice
.include $ROOT/spice/ullboost.spice
.param iload=10u
.include $ROOT/benches/ullboost_tb.spice
ven en_s 0 pwl(0 0 1u 0 1.0005u {vdd_core} 12u {vdd_core} 12.0005u 0 42u 0 42.0005u {vdd_core})

.include $ROOT/build/saves/stress.spice

.control
set num_threads=1
save v(ready) v(xdut.en_sync)
tran 1n 45u
write stress.raw
.endc
.end
