whole circuit from the disabled state, en rising at 1 us, 100 pF and 10 uA
.include $ROOT/spice/pump.spice
.include $ROOT/spice/ullboost.spice
.param iload=10u vsupply={vdd}
.include $ROOT/benches/ullboost_tb.spice
vclk clk_s 0 pulse(0 {vdd_core} 50n 0.5n 0.5n 49.5n 100n)
ven en_s 0 pwl(0 0 1u 0 1.0005u {vdd_core})

.control
set num_threads=1
save v(vout) v(ready) v(xdut.vmid) v(xdut.vpump)
tran 1n 14u 0 4n
let out = v(vout)
let ready_level = v(ready)
let mid = v(xdut.vmid)
let rail = v(xdut.vpump)
set wr_singlescale
set wr_vecnames
wrdata startup.dat out ready_level mid rail
.endc
.end
