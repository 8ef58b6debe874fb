whole circuit in regulation with no load, from just below the regulated output
* one event and the quiet time after it give the cycle, which is longer than the run
.include $ROOT/spice/pump.spice
.include $ROOT/spice/ullboost.spice
.param iload=0 vsupply={vdd}
.include $ROOT/benches/ullboost_tb.spice
vclk clk_s 0 pulse(0 {vdd_core} 50n 0.5n 0.5n 49.5n 100n)
ven en_s 0 {vdd_core}
* the pump and rail start from the settled state of the corner at 10 uA, and the output just below
* its threshold, so the one event comes early; the corners differ in vdd_core
.if (vdd_core < 1.14)
.include $ROOT/benches/state/slow_cold.spice
.elseif (vdd_core > 1.26)
.include $ROOT/benches/state/fast_hot.spice
.else
.include $ROOT/benches/state/tt.spice
.endif
.ic v(vout)=5.99

.control
set num_threads=1
save v(vout) i(vdd_src) i(vm_rail) i(vm_gen) i(vm_cmp) i(vm_ls) v(xdut.xpump.bp_a) v(xdut.xpump.bp_b) v(xdut.vmid) v(xdut.vpump)
tran 1n 4u 0 4n
let idd = -i(vdd_src)
let idd_rail = i(vm_rail)
let idd_gen = i(vm_gen)
let idd_cmp = i(vm_cmp)
let idd_ls = i(vm_ls)
let plate_a = v(xdut.xpump.bp_a)
let plate_b = v(xdut.xpump.bp_b)
let out = v(vout)
let mid = v(xdut.vmid)
let rail = v(xdut.vpump)
set wr_singlescale
set wr_vecnames
wrdata regulation.dat out idd idd_rail idd_gen idd_cmp idd_ls plate_a plate_b mid rail
.endc
.end
