whole circuit from the disabled state, en rising at 1 us, 100 pF and 10 uA
.include $ROOT/spice/pump.spice
.include $ROOT/spice/ullboost.spice
.param iload=10u vsupply={vdd}
.include $ROOT/benches/ullboost_tb.spice
vclk clk_s 0 pulse(0 {vdd_core} 50n 0.5n 0.5n 49.5n 100n)
ven en_s 0 pwl(0 0 1u 0 1.0005u {vdd_core})

* 6 us, cut for CI's time: the output does not reach regulation within 12 us of the enable yet
* (signoff/pending), so the run covers the first events and the first three soft-start steps only
.control
set num_threads=1
save v(vout) v(ready) v(xdut.vmid) v(xdut.vpump)
tran 1n 6u 0 4n
let out = v(vout)
let ready_level = v(ready)
set wr_singlescale
set wr_vecnames
wrdata startup.dat out ready_level
.endc
.end
