whole circuit in regulation with no load, from just below the regulated output
* one event and the quiet time after it give the cycle, which is longer than the run
.include $ROOT/spice/pump.spice
.include $ROOT/spice/ullboost.spice
.param iload=0 vsupply={vdd}
.include $ROOT/benches/ullboost_tb.spice
vclk clk_s 0 pulse(0 {vdd_core} 50n 0.5n 0.5n 49.5n 100n)
ven en_s 0 {vdd_core}
* vpump starts near its level in regulation, where the operating point converges
.ic v(vout)=5.99 v(xdut.vmid)=4.4 v(xdut.vpump)=2.7

.control
set num_threads=1
save v(vout) i(vdd_src) i(vm_rail) i(vm_gen) i(vm_cmp) i(vm_ls) v(xdut.xpump.bp_a) v(xdut.xpump.bp_b)
tran 1n 4u 0 4n
let idd = -i(vdd_src)
let idd_rail = i(vm_rail)
let idd_gen = i(vm_gen)
let idd_cmp = i(vm_cmp)
let idd_ls = i(vm_ls)
let plate_a = v(xdut.xpump.bp_a)
let plate_b = v(xdut.xpump.bp_b)
let out = v(vout)
set wr_singlescale
set wr_vecnames
wrdata regulation.dat out idd idd_rail idd_gen idd_cmp idd_ls plate_a plate_b
.endc
.end
