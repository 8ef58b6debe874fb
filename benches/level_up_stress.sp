level_up terminal pairs over clock edges at a 3.6 V supply, with the light load of a clock input

* the stress row's supply at every corner
vsupply vdd 0 3.6
vcore vdd_core 0 {vdd_core}

* 10 mhz core clock through a logic source impedance
vinput input_drive 0 pulse(0 {vdd_core} 20n 0.5n 0.5n 49.5n 100n)
rinput input_drive in 200

xdut in out out_b vdd_core vdd 0 level_up
cout out 0 5f

.control
set num_threads=1
save in out out_b vdd vdd_core xdut.in_b xdut.node xdut.node_b vsupply#branch vcore#branch
tran 0.01n 400n 0 0.2n
write level_up_stress.raw

* charge drawn from each supply over one whole clock period, the load's included
meas tran supply_charge integ i(vsupply) from=200n to=300n
meas tran core_charge integ i(vcore) from=200n to=300n
let supply_fc = -supply_charge * 1e15
let core_fc = -core_charge * 1e15
echo "supply_fc = $&supply_fc"
echo "core_fc = $&core_fc"
.endc
.end
