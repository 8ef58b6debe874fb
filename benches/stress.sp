terminal pairs of every transistor at a 3.6 V supply: first events, soft-start and regulation, 10 uA
.include $ROOT/spice/pump.spice
.include $ROOT/spice/ullboost.spice
.param iload=10u vsupply={vdd}
.include $ROOT/benches/ullboost_tb.spice
vclk clk_s 0 pulse(0 {vdd_core} 50n 0.5n 0.5n 49.5n 100n)
ven en_s 0 pwl(0 0 1u 0 1.0005u {vdd_core})
.include $ROOT/build/saves/stress.spice

.control
set num_threads=1
save v(ready) v(xdut.en_sync)
tran 1n 14u 0 4n
write stress.raw
.endc
.end
