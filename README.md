# ullboost

ullboost is a regulated 6.0 V bias charge pump for the capacitive MEMS gyroscope and accelerometer front ends of an automotive inertial sensor chip. It runs from a 3.0 to 3.6 V supply over -40 to 125 C on IHP SG13G2 sg13_hv devices and drives 100 pF with 10 uA. Two cascaded all-PMOS six-phase voltage doublers, after the all-PMOS cell in section 4.3.2 of Ismail, *High-Voltage Generation and Drive in Low-Voltage CMOS Technology* (doctoral dissertation, 2015), raise a pump rail of about 2.4 V to 6.0 V. Every gate of the doubler reaches its level in two steps of one rail swing, so no terminal pair sees more than the rail plus a stage drop.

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

Every figure below comes from the schematic with estimated wire loads. None comes from an extracted layout yet, because the doubler stages and drivers are not drawn, so the rows that the specification states as extracted are shown on the schematic. "CI check" marks the `.ci/run` of a clean clone of the present circuit, with the regulation bench of 4 us and start-up and stress benches of 13 us, which took 121 minutes and failed on the start-up and stress rows (the benches are now 6 us); "sim" marks a single `signoff sim` of the same circuit, and "helper config" a `signoff sim` of the comparator's own configuration with reltol=1e-4. Each sign-off run writes its own table (build/signoff/ullboost/spec/table.md).

| Figure | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| mean output at 10 uA, mid trim code | 5.88 to 6.12 V | 6.005 V | 6.002 V | 6.004 V | CI check, regulation |
| ripple peak to peak at 10 uA | 150 mV | 49.0 mV | 47.7 mV | 51.3 mV | CI check, regulation |
| efficiency at 10 uA | 20% (30% stretch) | 31.4% | 33.4% | 25.1% | CI check, regulation |
| supply current at 10 uA | | 60.9 uA | 62.9 uA | 70.3 uA | CI check, regulation |
| largest event step | | 47.5 mV | 45.8 mV | 49.7 mV | CI check, regulation |
| mean output under mismatch, 5 samples a corner | 5.88 to 6.12 V | 5.977 to 6.003 V | 5.966 to 6.004 V | 5.970 to 6.002 V | CI check, regulation |
| efficiency under mismatch, 5 samples a corner | 20% | 22.9 to 25.7% | 23.6 to 34.1% | 15.3 to 21.2%, unmet | CI check, regulation |
| start-up, enable to within 2% | 15 us | not reached in 13 us, unmet | not reached in 13 us, unmet | not reached in 13 us (4.85 V at 13 us), unmet | CI check, start-up |
| largest terminal pair at 3.6 V | 3.8 V | no hand-over in 13 us; 4.49 V over the run, unmet | no hand-over in 13 us; 4.42 V over the run, unmet | no hand-over in 13 us; 4.27 V over the run, unmet | CI check, stress; the pairs read from its raw files by a script of the session |
| supply current with no load | 50 uA at tt | 22.3 uA | | | CI check, quiescent |
| comparator offset sigma, 30 samples | 4 mV | 0.91 mV | 0.90 mV | 1.28 mV | CI check, comparator |
| rail phase margin, worst of vfb and load | 45 deg | 63.5 deg | 60.6 deg | 67.3 deg | CI check, rail |
| vpump at vfb = 0 and 1.2 V | at most 2.5 V | 1.19 and 2.40 V | 1.19 and 2.40 V | 1.19 and 2.39 V | CI check, rail |
| unregulated output over a Dickson pump | 1.5 V stretch | | 1.43 V | | CI check, dickson |
| largest pair of a doubler device | 3.8 V | 2.40 V | 2.47 V | 2.33 V | sim, doubler |
| reverse charge of an output switch | 5% of an event | 3.30% | 3.78% | 1.93% | sim, doubler |
| controller bench failures | 0 | 0 | | | CI check, logic |
| controller setup and hold slack, 5% derate | 0 ns | 78.97 and 0.198 ns | | | CI check, flow |
| controller routing and DRC violations | 0 | 0 | | | CI check, flow |

![Output and bottom plates in regulation at tt](doc/plots/regulation_tt.png)

The output and the two bottom plates of the regulation bench at tt (CI check, schematic), drawn by tools/plot_regulation.py from the run's table. The run starts at 6.0 V; the first decision reports low, so one event at 0.11 us lifts the output to 6.10 V, and from 1.5 us on each event raises it by 15 to 40 mV while the 10 uA load draws it down between events.

Three figures are open in signoff/pending. The output does not reach regulation within the 13 us of the start-up bench at any corner, because the rail holds vpump near vref + vfb, about 1.1 to 1.9 V, while the output is low; so the start-up and stress rows have no figure, and the CI benches are cut to 6 us. Over those runs the comparator's latch input sees 4.27 V from gate to bulk at fast_hot, and a PMOS of phase_gen's rising-edge flop 4.49 V from gate to source at tt, both over the 3.8 V limit. In some mismatch samples the first event draws on vmid and the pump spends the window recovering, which lowers their efficiency to 15.3% at fast_hot (doc/notes/regulation-bench-start.md). The controller's own power, 6.9 uW at the slow and 10.5 uW at the fast corner from the flow's report with default activity, is not in these efficiencies.

## Operation

The controller (rtl/ullboost_ctrl.sv) grants pumping events clock by clock. The comparator compares a trimmed fifth of the output (vfb) with the 1.2 V reference on each falling clock edge, and the controller samples its decision on the next rising edge. After en rises the controller runs a soft-start that grants both events of a clock on 25, 50, 75 and then 100% of the clocks, four clocks a step, until the first decision that the output is high. From then on it grants at most one event a clock and asserts ready.

Each granted event flips one of two toggles, toggle[0] on a rising and toggle[1] on a falling clock edge, and phase_gen pumps one event on every change of their exclusive OR. An event moves both doublers by half a cycle. phase_gen derives the six phases from five successively delayed copies of the side bit. The input switch of the rising side turns off first, then its bottom plate rises, then the other bottom plate falls, so the plates overlap and the output switches cannot conduct backwards. The falling side's input-switch gate is then reset to the stage input by a narrow strobe and boosted one rail step below it. An event starts about 2 ns after the toggle reaches phase_gen and takes about 21 ns. phase_gen has no clock, so a clock that grants nothing moves only the comparator and the clock's level shifter.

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
| cells | leaf cells as xschem schematics and symbols, drawn by tools/schematic.py from the device list in cells/NAME.py with the reason for each size |
| spice | the pump level (two stages, vmid reservoir, drivers) and the top level with the controller in d_cosim |
| rtl | the controller and its d_cosim wrapper |
| benches | ngspice testbenches and the measurement scripts that read their waveforms |
| flow | OpenROAD flow script of the controller |
| signoff | the sign-off configuration, the locked limits and the list of open items |
| tests | pytest cases of the measurement scripts, with their inputs in tests/cases |
| doc | design review table and design notes |

## Set-up and use

The machine needs the IHP SG13G2 kit under $PDK_ROOT, the OpenROAD flow under $FLOW_HOME, and ngspice, xschem, Icarus Verilog, Yosys, OpenROAD and KLayout on the PATH. The project also needs `signoff`, the sign-off command of this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off.

The whole circuit at tt, printing the regulated output and the other regulation figures:

    make regulate

The tests of the measurement scripts:

    make test

`.ci/run` installs the Python packages, builds every netlist and the controller from source, runs `make test` and then `signoff run` on every configuration in signoff/, and prints the open items and each bench's time. With eight runs at a time a whole-circuit run costs about 240 to 400 s a simulated microsecond, so CI takes well over its aim of 30 minutes (doc/notes/sim-speed.md). The doubler checks of the design review run with `make doubler-check`, and the re-enable case after 30 us off, which is too long for CI, with `make reenable`.

## Open items

signoff/pending lists every row of the specification that is not met yet, each with its best figure and the reason, and every part that is not built yet.
