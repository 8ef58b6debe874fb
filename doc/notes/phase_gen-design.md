# phase_gen

phase_gen turns each change of the controller's toggles into one pumping event, a fixed sequence of the six phases that drive both doublers through the driver. It has no clock and no state of its own. All devices are sg13_hv on vdd, and the logic is built from transmission gates and inverters, so every node is driven at all times and no gate has a series stack. The cells are cells/phase_gen.sch, cells/delay_cell.sch and the small logic cells cells/pg_*.sch.

## Ports

| Port | Direction | Description |
|---|---|---|
| toggle0_hv | input | changes once for each event granted at a rising clock edge |
| toggle1_hv | input | changes once for each event granted at a falling clock edge |
| en_hv | input | synchronised enable |
| nbias | input | gate voltage of the 1 uA bias diode |
| p1 | output | bottom plate of side a |
| p2 | output | bottom plate of side b |
| p3 | output | boosted gate of the side a input switch, 1 is off |
| p4 | output | boosted gate of the side b input switch, 1 is off |
| p5 | output | gate reset strobe of side a into both doubler stages, idles at 1 |
| p6 | output | gate reset strobe of side b into both doubler stages, idles at 1 |
| vdd, vss | supply | 3.0 to 3.6 V |

## Side bit

The side bit is s0 = en_hv and (toggle0_hv xor toggle1_hv). A transmission-gate multiplexer forms the exclusive OR, a pass gate with a pull-down forces it to 0 while en_hv is low, and two inverters buffer it. Each toggle change moves the first phase 0.85 to 1.35 ns later, and an event that has started always completes, because the delay chain runs from s0 alone.

The controller changes toggle0 2 to 4 ns after a rising clock edge and toggle1 2 to 4 ns after a falling edge, never within 40 ns of each other, so one event ends before the next starts. Before it drops en_hv it restores toggle0 = toggle1, which returns s0 to 0 through an ordinary event, and it drops en_hv at least 100 ns after the last toggle. The toggles may then move freely, and nothing in phase_gen switches. An idle clock reaches nothing in phase_gen.

## Phases

Five delay cells give delayed copies s1 to s5 of s0, each one delay later. Each delay cell also returns the complement of its input (s0_b to s4_b), and one inverter gives s5_b. Every phase is a pass gate selected by one copy and passing another, driven out by an inverter.

| Phase | Function | Rest |
|---|---|---|
| p3 | s0 or s5 | 0 |
| p1 | s1 or s2 | 0 |
| p2 | not (s1 and s2) | 1 |
| p4 | not (s0 and s5) | 1 |
| p5 | not (not s3 and s4) | 1 |
| p6 | not (s3 and not s4) | 1 |

When s0 rises, p3 rises first, p1 rises one delay later and p2 falls one delay after that, so the rising plate leads by one delay. p6 pulses low for one delay starting at the third delay, and p4 falls at the fifth, one delay after the strobe has ended. A falling s0 gives the mirror sequence on the other side. The boosted gates are never both low. Each pass gate is selected by the copy that changes first and passes the copy that changes later, so each output moves once per event and cannot glitch.

p5 and p6 drive the reset capacitors of both doubler stages directly, at vdd swing, so that the reset switch pulls the input switch's gate to the stage input even where one vpump step is under two thresholds (doubler-slow-cold-headroom.md). Each top plate that rises drags its reset node, and through the 38 fF reset capacitor the idle strobe, upward. Through the 1.2 um pull-up of pg_drv this lifted p5 and p6 0.57 V above vdd (4.19 V from drain to source of the pull-down at tt and 3.6 V, stress bench), so p5 and p6 come from pg_strobe, whose 8 um pull-up holds them.

## Delay cell

delay_cell has two current-starved ramps in series. The first delays the falling input edge and the second the rising one. Each discharges a node that carries cap_cmim through a switch and one 1 uA bias unit (w=1u l=4u, source at vss), and a PMOS reads it a threshold below vdd. The reader's NMOS takes the signal that starts the ramp, so no current crosses the reader (see efficiency-fast-hot). There is no regenerative node, which the simulator needs (see phase_gen-delay-regeneration).

The second ramp is read by the cell output, which is loaded by the next cell and the phase logic, while the first is read by a lightly loaded inner node. The second ramp therefore carries the smallest MIM (1.14 by 1.14 um) and the first a larger one (1.2 by 1.3 um), which makes rise and fall delay equal inside phase_gen (phase_gen-delay-skew).

## Results

Schematic, benches/phase_gen.sp with benches/phase_gen_measure.py, each phase loaded by a driver input inverter on 2.4 V and 10 fF, with estimated wire loads in every cell. The toggles and en_hv come through 200 Ohm with 0.5 ns edges. The run starts from zero (uic), enables at 300 ns, holds the toggles still until 1 us, then gives eight events on rising-edge and falling-edge slots with idle clocks between them, restores the parity, disables at 1910 ns and moves both toggles while disabled.

Each column is one `signoff sim` of the final schematic at its corner. The last two rows come from a second run at each corner with the supply at 3.6 V (fast_hot is at 3.6 V already).

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| delay_ns (rise, fall) | 4.31 (4.23, 4.39) | 4.35 (4.27, 4.43) | 4.19 (4.14, 4.25) |
| launch_ns to launch_max_ns | 0.87 to 1.22 | 0.97 to 1.33 | 0.85 to 1.22 |
| event_ns | 20.98 | 21.35 | 20.47 |
| gate_gap_ns | 19.99 | 20.49 | 19.37 |
| plate_overlap_ns | 4.04 | 4.14 | 3.94 |
| strobe_ns to strobe_max_ns | 3.60 to 3.95 | 3.75 to 4.05 | 3.42 to 3.83 |
| events, rest_ok, quiet_edges | 8, 1, 0 | 8, 1, 0 | 8, 1, 0 |
| idd_ua | 0.0010 | 0.0009 | 0.0090 |
| charge_pc | 1.05 | 0.82 | 1.34 |
| vpair_max_v at the corner's supply | 3.397 | 3.097 | 3.691 |
| vpair_max_v at 3.6 V | 3.700 (xd1.xm13, drain to gate) | 3.701 (xd1.xm6, drain to gate) | 3.691 (xd1.xm6, drain to source) |

At tt and slow_cold the idle current is close to what the simulator's 1 TOhm shunt on every node draws, so the bias leakage itself is smaller. The largest pair at 3.6 V sits at the design target of 3.7 V, 0.1 V under the specification's 3.8 V, and comes from capacitive kicks of about 0.1 V past a rail on the ramp and reader nodes of the delay cells (phase_gen-delay-kicks).

delay_ns is the mean of the rising and falling delay of the first cell. launch_ns is the time from a toggle change to the first phase edge. charge_pc is the supply charge of phase_gen per event with the idle current taken out. idd_ua is the mean supply current with en_hv high and the toggles still, which is the leakage of the bias units alone. quiet_edges counts edges of s0 and the phases while disabled with the toggles moving. vpair_max_v is the largest voltage between any two terminals of any phase_gen transistor from 200 ns to the end of the run, read from the raw file, which holds the terminal nodes of every transistor.

phase_gen has 119 transistors: 17 for the side bit, 70 in the five delay cells, 2 for s5_b, 18 in the pass gates and 12 in the output inverters.
