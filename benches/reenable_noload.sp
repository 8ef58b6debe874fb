terminal pairs of every transistor at a 3.6 V supply: regulation, 30 us off and a re-enable, no load
.include $ROOT/spice/pump.spice
.include $ROOT/spice/ullboost.spice
.param iload=0 vsupply=3.6
.include $ROOT/benches/ullboost_tb.spice

* the system stops the clock of the disabled pump from 1 us after en falls to 1 us before it rises
vclk_free clk_free 0 pulse(0 1 50n 0.5n 0.5n 49.5n 100n)
vclk_gate clk_gate 0 pwl(0 1 2.52u 1 2.5201u 0 31.52u 0 31.5201u 1)
bclk clk_s 0 v = {vdd_core} * v(clk_free) * v(clk_gate)
ven en_s 0 pwl(0 {vdd_core} 1.5u {vdd_core} 1.5005u 0 32.5u 0 32.5005u {vdd_core})

* near-steady start in regulation
* vpump starts near its level too, because without it the operating point fails at tt
.ic v(vout)=6.05 v(xdut.vmid)=4.4 v(xdut.vpump)=2.7
.include $ROOT/build/saves/reenable_noload.spice

.control
set num_threads=1
save v(ready) v(xdut.en_sync)
tran 1n 37u 0 4n
write stress.raw
.endc
.end
