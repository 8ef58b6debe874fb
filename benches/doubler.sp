two doubler stages with their drivers, rail and events at 10 MHz, near regulation
.include $ROOT/spice/pump.spice
.param d=4n per=200n tr=1n vh={vdd} iload=25u
vdd_src vdd 0 {vdd}
vref_src vref_s 0 1.2
rref vref_s vref 10k
ibias_src vdd nbias dc 1u
xbias nbias 0 bias
vfb_src vfbs 0 1.2
rfb vfbs vfb 800k
xrail vref vfb nbias vpump vpump vdd 0 rail

* phases of one event every 100 ns, in the order phase_gen makes them
vp1 s1 0 pulse(0 {vh} {d} {tr} {tr} {per/2+d-tr} {per})
vp2 s2 0 pulse({vh} 0 {2*d} {tr} {tr} {per/2-d-tr} {per})
vp3 s3 0 pulse(0 {vh} 0 {tr} {tr} {per/2+5*d-tr} {per})
vp4 s4 0 pulse({vh} 0 {5*d} {tr} {tr} {per/2-5*d-tr} {per})
vp5 s5 0 pulse({vh} 0 {per/2+3*d} {tr} {tr} {d-tr} {per})
vp6 s6 0 pulse({vh} 0 {3*d} {tr} {tr} {d-tr} {per})
r1 s1 p1 200
r2 s2 p2 200
r3 s3 p3 200
r4 s4 p4 200
r5 s5 p5 200
r6 s6 p6 200
xpump p1 p2 p3 p4 p5 p6 vpump vmid vout 0 pump
cload vout 0 100p
iload vout 0 {iload}
.include $ROOT/build/saves/doubler.spice
.ic v(vout)=6.0 v(vmid)=4.4

.control
set num_threads=1
save @n.xpump.xstage1.xmoa.nsg13_hv_pmos[ids] @n.xpump.xstage1.xmob.nsg13_hv_pmos[ids]
+ @n.xpump.xstage2.xmoa.nsg13_hv_pmos[ids] @n.xpump.xstage2.xmob.nsg13_hv_pmos[ids]
tran 1n 3u
write doubler.raw
.endc
.end
