# ullboost

ullboost is a regulated 6.0 V bias charge pump for the capacitive MEMS gyroscope and accelerometer front ends of an automotive inertial sensor chip. It runs from a 3.0 to 3.6 V supply over -40 to 125 C on IHP SG13G2 sg13_hv devices and drives 100 pF with 10 uA. Two cascaded all-PMOS six-phase voltage doublers, after the all-PMOS cell in section 4.3.2 of Ismail, *High-Voltage Generation and Drive in Low-Voltage CMOS Technology* (doctoral dissertation, 2015), raise a pump rail of about 2.7 V to 6.0 V. Every gate of the doubler reaches its level in two steps of one supply, so no terminal pair sees much more than a supply.

```
 core domain (vdd_core)          |  pump domain (vdd)
                                 |
 clk ──────┬────────────────────►|─ level_up ─ clk_hv ───────────────────────────────► comparator strobe
           ▼                     |
 en ──► ullboost_ctrl ─toggle───►|─ level_up ──────► phase_gen ─► driver ─► doubler ─vmid─► doubler ─┬─► vout
           ▲    ├─ en_sync──────►|─ level_up ─ en_hv ──┘            │ vpump                 (stage 2) │  100 pF
           │    └─► ready        |                                 rail ◄── vref, vfb                │  10 uA
           └──── cmp_core ◄──────|─ level_down ◄─ comparator ◄─ vfb ◄─────── divider ◄──────────────┘
 trim[3:0] ─────────────────────►|─ level_static ───────────────────────────► divider taps
```

## Results

"CI check" marks the `.ci/run` of a clean clone of the present design (3,450 s on eight cores). Its whole-circuit benches simulate the doubler and the driver from their capacitance extraction and every other cell from its schematic; signoff labels such a row "met on the schematic", because not every cell is drawn. "sim" marks a single `signoff sim` run of one bench at one corner. Each sign-off run writes its own table (build/signoff/ullboost/spec/table.md).

| Figure | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| mean output at 10 uA, mid trim code | 5.88 to 6.12 V | 6.010 V | 6.013 V | 6.011 V | CI check, regulation, extracted core |
| ripple peak to peak at 10 uA | 150 mV | 55.1 mV | 55.5 mV | 50.4 mV | CI check, regulation, extracted core |
| efficiency at 10 uA | 20% (30% stretch) | 30.8% | 37.3% | 24.8%, stretch missed | CI check, regulation, extracted core |
| supply current at 10 uA | | 59.5 uA | 53.1 uA | 67.5 uA | CI check, regulation, extracted core |
| of which rail and pump, generator, comparator and divider, shifters | | 46.4, 2.7, 7.3, 2.0 uA | 42.0, 1.8, 6.4, 1.9 uA | 51.1, 4.1, 8.9, 2.4 uA | CI check, regulation, extracted core |
| largest event step | | 42.8 mV | 46.3 mV | 36.0 mV | CI check, regulation, extracted core |
| mean output under mismatch, 5 samples a corner | 5.88 to 6.12 V | 6.009 to 6.031 V | 6.010 to 6.033 V | 6.008 to 6.030 V | CI check, regulation, extracted core |
| efficiency under mismatch, samples with settled reservoirs | | 30.7 to 31.2% (3 of 5) | 37.1 to 38.1% (4 of 5) | 24.7 to 24.8% (3 of 5) | CI check, regulation, extracted core |
| start-up, enable to within 2% | 15 us | 7.71 us | 8.22 us | 6.92 us | CI check, startup, extracted core |
| overshoot after the hand-over | | 175 mV | 216 mV | 21 mV | CI check, startup, extracted core |
| largest terminal pair at 3.6 V | 3.8 V | 3.726 V | 3.754 V | 3.715 V | CI check, stress, extracted core |
| supply current with no load | 50 uA at tt | 22.4 uA | | | CI check, quiescent, extracted core |
| comparator offset sigma, 30 samples | 4 mV | 0.909 mV | 0.864 mV, row voided | 1.544 mV | CI check, comparator (sample sigma of the printed offsets) |
| rail phase margin, worst of vfb and load | 45 deg | 68.2 deg | 63.7 deg | 74.8 deg | CI check, rail |
| vpump at vfb = 0 and 1.2 V | | 1.50 and 2.70 V | 1.61 and 2.81 V | 1.38 and 2.58 V | CI check, rail |
| unregulated output over a Dickson pump | 1.5 V stretch | | 1.53 V | | CI check, dickson, extracted core |
| largest pair of a doubler or driver device, bench supply | | 3.32 V | 3.52 V | 3.62 V | sim, doubler, schematic |
| reverse charge of an output switch | 5% of an event | 3.85% | 4.44% | 3.50% | sim, doubler, schematic |
| controller bench failures | 0 | 0 | | | CI check, logic |
| controller setup and hold slack, 5% derate | 0 ns | 29.16 and 0.201 ns | | | CI check, flow |
| controller routing and DRC violations | 0 | 0 | | | CI check, flow |

The efficiency is read over at least four whole regulation cycles, from a start at the settled state of each corner (benches/state), and only where vmid's and the rail's reservoirs change by less than 0.5% of the output energy over that window. Five of the fifteen mismatch samples, which settle a little away from their corner's nominal state, were refused an efficiency on that ground. The comparator_offset row is open in signoff/pending: one of its 90 runs (slow_cold, sample 25) stopped with a time step too small after the divider's capacitors grew, so signoff voids the row. The sigmas in the table are computed from the offsets that the runs printed. The Dickson stretch figure fell from 2.62 V in the previous check to 1.53 V, and its operating point converged only through ngspice's transient fallback; the cause has not been traced. Start-up and stress at the disable and re-enable cases, and each block at the crossings of the corners, are in doc/design_review.rst and doc/crossings.rst.

![Output and bottom plates in regulation at tt](doc/plots/regulation_tt.png)

The output and the two bottom plates of the regulation bench at tt (CI check, extracted core), drawn by tools/plot_regulation.py from the run's table. The run starts from the settled state, with the output at 6.03 V after the last event of a regulation cycle. Each event raises it by about 45 mV, and the 10 uA load draws it down for about 0.5 us until the comparator grants the next. The bottom plates swing between 0 and vpump, about 2.75 V.

The output overshoots its final value after the hand-over by up to 216 mV at slow_cold. Part of it was vfb lagging the output under the comparator's load, which the divider's compensation now includes (doc/notes/startup-overshoot-divider-lag.md), and the rest is open in signoff/pending. The controller's own power, 7.4 uW at the slow and 11.2 uW at the fast corner from the flow's report with default activity, is not in these efficiencies.

## Layout

The doubler and the driver are drawn in Magic by layout/doubler.tcl and layout/driver.tcl (make layout), which place the kit's generated devices and wire them with explicit paint. Each half of the doubler and each channel of the driver is the mirror image of its partner about the cell's vertical axis, and every PMOS has its own well and guard ring tied to its bulk net. Each fly capacitor is nine 21 um MIM units, because the kit's MIM generator stops at 30 um. Each cell passes DRC, LVS and its own row on signoff/doubler.toml and signoff/driver.toml, extracted with capacitance only.

| Row | Limit | tt | slow_cold | fast_hot | Schematic, worst |
|---|---|---|---|---|---|
| driver: slowest bottom-plate rise into 12.5 pF, 10 to 90% | 3 to 8 ns | 5.66 ns | 6.03 ns | 5.77 ns | 6.22 ns |
| doubler: output charge per event, difference of the halves over their mean | at most 0.3% | 0.016% | 0.017% | 0.016% | 0% |

The planted fault in signoff/doubler.toml leads CFa's top plate round the cell on 300 um of Metal1. It still passes DRC and LVS, and the imbalance rises to 0.96 to 1.11% at the three corners.

![Doubler layout](doc/plots/doubler_layout.png)

![Driver layout](doc/plots/driver_layout.png)

## Operation

The controller (rtl/ullboost_ctrl.sv) grants pumping events clock by clock. The comparator compares a trimmed fifth of the output (vfb) with the 1.2 V reference on each falling clock edge, and the controller samples its decision on the next rising edge. After en rises the controller runs a soft-start that grants both events of a clock on 25, 50, 75 and then 100% of the clocks, four clocks a step, until the first decision that the output is high. From then on it grants at most one event a clock and asserts ready.

Each granted event flips one of two toggles, toggle[0] on a rising and toggle[1] on a falling clock edge, and phase_gen pumps one event on every change of their exclusive OR. An event moves both doublers by half a cycle. phase_gen derives the six phases from five successively delayed copies of the side bit. The input switch of the rising side turns off first, then its bottom plate rises, then the other bottom plate falls, so the plates overlap and the output switches cannot conduct backwards. The falling side's input-switch gate is then reset to the stage input by a narrow strobe and boosted one rail step below it. An event starts about 1 ns after the toggle reaches phase_gen and takes about 21 ns. phase_gen has no clock, so a clock that grants nothing moves only the comparator and the clock's level shifter.

The rail cell regulates vpump to vref + vfb plus about 0.3 V. It is about 1.5 V while the output is low and 2.7 V in regulation at tt, so the first events of a start-up move little charge and stress nothing, while the doublers' gate reset still works at slow_cold. The drivers and the input of stage 1 run from vpump, and the open-circuit output is about three times vpump. The reset strobes reach the doublers at vdd swing.

When en falls the controller grants nothing more, squares the toggles with one last event if they differ, and then drops en_sync, so phase_gen ends in its rest state and the doublers hold their charge. A diode-connected PMOS from each stage's input to its output keeps vmid within a threshold of vout while the output discharges.

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | pump supply and ground |
| vdd_core | supply | 1.08 to 1.32 V | controller and level shifter low side |
| clk | input | core | 10 MHz clock |
| en | input | core | enable, asynchronous |
| trim[3:0] | input | core | static trim code, 8 is mid code |
| vref | input | analog | 1.2 V reference, 10 kOhm source |
| ibias | input | analog | 1 uA bias current drawn from vdd by the source |
| vout | output | 6.0 V | regulated output, 100 pF and 10 uA load |
| ready | output | core | soft-start done, output in regulation |

spice/ullboost.spice holds `ullboost` with these ports and `ullboost_core`, which brings out one supply pin for each group of blocks (rail and pump, phase generator, comparator and divider, level shifters) so that a testbench can meter them apart.

## Repository

| Folder | Contents |
|---|---|
| cells | leaf cells as drawn xschem schematics and their symbols, with the reason for each size beside its device |
| layout | Magic scripts of the drawn doubler and driver, and the script of their pictures |
| spice | the pump level (two stages, vmid reservoir, drivers) and the top level with the controller in d_cosim |
| rtl | the controller and its d_cosim wrapper |
| benches | ngspice testbenches and the measurement scripts that read their waveforms |
| flow | OpenROAD flow script of the controller |
| signoff | the sign-off configuration, the locked limits and the list of open items |
| tests | pytest cases of the measurement scripts, with their inputs in tests/cases |
| doc | design review table and design notes |

## Set-up and use

The machine needs the IHP SG13G2 kit under $PDK_ROOT, the OpenROAD flow under $FLOW_HOME, and ngspice, xschem, Magic, Icarus Verilog, Yosys, OpenROAD and KLayout on the PATH. The project also needs `signoff`, the sign-off command of this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off.

The whole circuit at tt, printing the regulated output and the other regulation figures:

    make regulate

The tests of the measurement scripts:

    make test

`.ci/run` installs the Python packages, builds every netlist, the controller and the drawn layouts from source, runs `make test` and then `signoff run` on every configuration in signoff/, and prints the open items and each bench's time with its seconds per simulated microsecond. With eight runs at once a whole-circuit microsecond costs 82 to 89 s of one thread in regulation and 160 to 183 s in start-up and stress, so CI takes about 58 minutes on eight cores (doc/notes/sim-speed.md). The doubler checks of the design review run with `make doubler-check`, the disable and re-enable cases with `make disable-cases`, the block benches at the crossings of the corners with `make crossings`, and the settled states that the regulation bench starts from are written by `make settled-state`.

## Open items

signoff/pending lists every row of the specification that is not met yet, each with its best figure and the reason, and every part that is not built yet.
