terminal pairs of every transistor at a 3.6 V supply: regulation, 1 us off and a re-enable, no load
.include $ROOT/spice/pump.spice
.include $ROOT/spice/ullboost.spice
.param iload=0 vsupply=3.6
.include $ROOT/benches/ullboost_tb.spice

* the clock runs throughout, because the system stops it only from 1 us after en falls to 1 us before it rises
vclk clk_s 0 pulse(0 {vdd_core} 50n 0.5n 0.5n 49.5n 100n)
ven en_s 0 pwl(0 {vdd_core} 6.5u {vdd_core} 6.5005u 0 7.5u 0 7.5005u {vdd_core})

* the output starts just under its regulated level, so the first event comes at once
* the first events from the operating point lift vmid by about 0.4 V, so en falls only after 6.5 us of
* regulation, and vpump starts above the rail's level at every corner, because a start below it winds up
* the rail's amplifier and leaves vpump 0.5 V high at tt
.ic v(vout)=5.99 v(xdut.vmid)=4.4 v(xdut.vpump)=2.9
.include $ROOT/build/saves/reenable_short_noload.spice

.control
set num_threads=1
save v(ready) v(xdut.en_sync)
tran 1n 12u 0 4n
write stress.raw
.endc
.end
