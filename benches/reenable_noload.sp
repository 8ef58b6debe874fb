terminal pairs of every transistor at a 3.6 V supply: regulation, 30 us off and a re-enable, no load
.include $ROOT/spice/pump.spice
.include $ROOT/spice/ullboost.spice
.param iload=0 vsupply=3.6
.include $ROOT/benches/ullboost_tb.spice

* the system stops the clock of the disabled pump from 1 us after en falls to 1 us before it rises
vclk_free clk_free 0 pulse(0 1 50n 0.5n 0.5n 49.5n 100n)
vclk_gate clk_gate 0 pwl(0 1 7.52u 1 7.5201u 0 35.52u 0 35.5201u 1)
bclk clk_s 0 v = {vdd_core} * v(clk_free) * v(clk_gate)
ven en_s 0 pwl(0 {vdd_core} 6.5u {vdd_core} 6.5005u 0 36.5u 0 36.5005u {vdd_core})

* the output starts just under its regulated level, so the first event comes at once
* the first events from the operating point lift vmid by about 0.4 V, so en falls only after 6.5 us of
* regulation, and vpump starts above the rail's level at every corner, because a start below it winds up
* the rail's amplifier and leaves vpump 0.5 V high at tt
.ic v(vout)=5.99 v(xdut.vmid)=4.4 v(xdut.vpump)=2.9
.include $ROOT/build/saves/reenable_noload.spice

.control
set num_threads=1
save v(ready) v(xdut.en_sync)
tran 1n 41u 0 4n
write stress.raw
.endc
.end
