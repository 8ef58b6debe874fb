# Rail under the pulsed load of the pump

The pump draws its charge from vpump in short events, about 10 pC in 10 ns, once every 50 ns at full rate. The rail is a PMOS pass device M6 driven by two long PMOS pairs with 2 uA tails, whose drain sums meet in the diode loads MNA and MNB and reach the gate through half-size mirrors (1 uA gate stage). The sections below up to the offset describe the rail with C1 (0.6 pF) from vpump to na alone. The last sections describe the present rail, in which the main compensation capacitor CC returns vpump to the gate through a cascode node, so that a dip of vpump pulls the gate down within the event.

## Why the gate is not tied to vpump

With C1 from the gate to vpump, a load step could only be met by a dip of vpump equal to the rise of M6's source-gate voltage (about 0.37 V at tt), after which vpump recovered as the amplifier recharged C1, with a time constant near 1.6 us. With C1 returned through na, the gate moves with only its own capacitance to charge, and the dip is smaller by about the ratio of C1's share at the gate (0.3 pF) to the gate capacitance. The feed-forward path through C1 is also gone.

The output pole rises from gm6/C2 to about (0.3 pF / Cgate) gm6/C2, so the unity gain can be set higher. At tt M6's gate capacitance is 42 fF at 1 uA of load and 70 fF at 600 uA, to which the 20 fF wiring estimate and the drains of MP2 and MNB2 add. The unity gain is gm/C1 in na current, twice that of the Miller connection for the same C1, because the mirror halves the signal and C1's current alike. The binding case is still 1 uA of load, where 2 uA through M6 sets the output pole. Above the buffer pole of na (gm of MNA over C1, near 6 MHz at tt) the loop gain flattens at the ratio of the pair transconductance to MNA's, so MNA and MNB are 8 um wide to hold that plateau near -10 dB.

C4 (0.15 pF) across R1 offsets the gate capacitance of MB and MD at vhalf, which with the 0.6 MOhm of the divider would otherwise cost phase near the unity gain, and gives some phase lead there. It raises the margin at 1 uA of load by 5 to 16 deg.

## Testbench

The rail testbench runs a transient after its ac sweep. The driver block is the static load, as in the ac sweep, with 1 uA of steady load. A switched current draws 10 pC in 10 ns every 100 ns from 0.1 us and every 50 ns from 1.05 us. The figure vpump_lag_v is the largest difference between vpump at its operating point with 1 uA of load and the mean of vpump over the last 0.4 us of each spacing (0.65 to 1.05 us and 1.6 to 2.0 us), at vfb = 0, 0.6 and 1.2 V. idd_rail_ua is the supply current at vfb = 1.2 V and 1 uA of load, less that load and the 1 uA bias source, so it contains the vpump divider.

Each transient is written to its own raw file (rail_0.raw, rail_0.6.raw, rail_1.2.raw). benches/rail_pairs.py reads them from the run folder and prints the largest voltage between any two terminals of any rail transistor (vpair_max_v) and the device and pair that set it.

## Results

Schematic, rail testbench, one `signoff sim` a corner, before the offset below. The lag was then read against vref + vfb. The earlier figures are those of the Miller-compensated rail with 2 uA tails and a 1.2 pF C1 from the gate to vpump.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| phase margin, worst of vfb and load (earlier) | 51.8 deg | 47.5 deg | 60.1 deg |
| phase margin, worst of vfb and load | 60.3 deg | 54.2 deg | 71.6 deg |
| unity gain at 1 uA of load | 290 to 331 kHz | 356 to 393 kHz | 178 to 230 kHz |
| unity gain at 40 to 600 uA of load | 383 to 415 kHz | 428 to 507 kHz | 301 to 322 kHz |
| gain margin, worst of vfb and load | 12.1 dB | 9.6 dB | 11.6 dB |
| vpump_lag_v (earlier) | 0.194 V | 0.159 V | 0.236 V |
| vpump_lag_v | 0.008 V | 0.010 V | 0.007 V |
| idd_rail_ua (earlier) | 8.07 uA | 6.43 uA | 8.83 uA |
| idd_rail_ua | 7.93 uA | 6.24 uA | 8.74 uA |
| vpump at vfb = 0 and 1.2 V, 600 uA | 1.191 and 2.393 V | 1.190 and 2.392 V | 1.189 and 2.389 V |
| largest rail pair at vdd = 3.6 V | 3.08 V | 2.94 V | 3.28 V |

The corner supply is 3.3 V at tt, 3.0 V at slow_cold and 3.6 V at fast_hot. At 3.6 V the tt run gives 62.0 deg and 0.006 V, the slow_cold run 57.5 deg and 0.002 V. The largest pair is drain to source of MNB2 (the gate node to vss) at every corner. The margin binds at 1 uA of load and vfb = 0 or 0.6 V. The gain margin comes from a copy of the testbench that also measures the loop gain where its phase crosses -180 deg, in every case at 600 uA of load.

With the mean at its set point, the ripple of each event rides around the target, so at vfb = 1.2 V vpump peaks at 2.50 V (tt), 2.52 V (slow_cold) and 2.50 V (fast_hot) just before the spacing changes. Its mean is 2.39 to 2.40 V. A ramp of vfb at 0.12 V/us lags by about slope/(2π f_unity), 64 mV at fast_hot under load.

## Offset above vref + vfb

MOF draws a quarter of the bias unit (0.25 uA) from vhalf, so vhalf sits 0.25 uA times R1 and R2 in parallel below vpump/2 and vpump settles about 0.3 V above vref + vfb. The doublers' input switches need a rail near two PMOS thresholds for their gate reset and boost to work, and at slow_cold vref alone (1.2 V) is well under that (see the note Doubler headroom at a low pump rail). The offset follows rhigh, so it is largest where the thresholds are highest. The loop is unchanged apart from the current source's high impedance at vhalf.

| Figure, after the offset | tt | slow_cold | fast_hot |
|---|---|---|---|
| phase margin, worst of vfb and load | 61.9 deg | 56.1 deg | 71.8 deg |
| vpump at vfb = 0 and 1.2 V, 600 uA | 1.50 and 2.70 V | 1.62 and 2.82 V | 1.38 and 2.59 V |
| vpump_lag_v, against the rail's own operating point | 0.024 V | 0.017 V | 0.045 V |
| idd_rail_ua | 8.17 uA | 6.46 uA | 8.99 uA |
| largest rail pair at the corner supply | 2.77 V | 2.33 V | 3.27 V |

These come from the rail testbench, one `signoff sim` a corner (schematic), with the drivers' two strobe channels gone from the load. vpump now exceeds the plan's 2.5 V in regulation. No pair inside the pump depends on vpump alone, and the stress row is the limit that binds. At slow_cold and 3.0 V the pass device keeps 0.18 V of dropout in regulation, where the pump draws tens of uA.

## Other cuts tried

C1 of 1.2 pF to na gave 76 deg at tt with a unity gain near 200 kHz. C1 of 0.6 pF to na with the narrow mirrors of the earlier rail and no C4 gave 40.4 deg at slow_cold and 1 uA of load. Adding C4 of 0.3 pF raised that to 59.2 deg, but the loop gain at 600 uA then crossed -180 deg at only -4 dB, because the plateau above na's buffer pole was 6 dB higher. Widening MNA and MNB (8 um) and cutting C4 to 0.15 pF brought the gain margin back to 9.6 dB. Without C4 the final circuit gives 50.1, 38.5 and 66.4 deg at tt, slow_cold and fast_hot.

A half-unit tail master (0.5 uA, tails four times its width) saved only 0.07 uA of supply current at tt, so the unit master was kept. Adaptive tail bias from a sense copy of M6, equal capacitors across both divider halves and a nulling resistor in series with a Miller C1 were tried in the earlier round and were not taken up again.

## Holding vpump through an event

In the doubler testbench (two stages, the driver and the rail, one event every 100 ns near regulation, 25 uA of load) the output switches of stage 2 conducted backwards by 8.55% of an event's charge at tt with the rail above. The reverse charge flows 20 to 30 ns after the launch, when the input switch of stage 1 refills its top plate from vpump. That refill draws about 3 pC in a few ns, C2 meets it with a dip near 80 mV, and stage 2's bottom plate, driven from vpump, carries its top plate below vout while the output switch is still on. The reverse charge is close to the fly capacitor times that dip. With C1 returned through na the gate only moves through the mirror, whose output slews at 1 uA into the gate capacitance, so the gate had not moved when the dip ended.

MNB2, the device that sinks the feedback half of the gate stage, is now the lower half of a self-cascode with MNX (8 um by 0.5 um, sixteen times its W/L) on top, both gates at nb. The node sx between them sits near 0.1 V. CC (0.29 pF) runs from vpump to sx. A dip of vpump pulls sx down, MNX's gate-source voltage rises and MNX pulls the gate down at once, carrying CC's charge to the gate. No bias current is added. In the small signal CC's current enters the gate at the low impedance of MNX's source, which is indirect compensation at the gate node with no mirror in the path. C1 is cut to 0.15 pF and keeps a smaller share through na. MNA2 gets the same self-cascode (MNY) so that both halves of the gate stage sink at the same drain voltage. Without MNY vpump settled 0.18 V low at tt, because MNB2 at 0.1 V of drain voltage sinks less than MNA2 at about 2 V.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| reverse_pct, rail with C1 to na alone | 8.55% | 6.54% | 7.29% |
| reverse_pct | 3.83% | 4.37% | 3.44% |
| vpair_doubler_v | 3.32 V | 3.52 V | 3.62 V |
| phase margin, worst of vfb and load | 68.1 deg | 63.7 deg | 74.8 deg |
| unity gain at 1 uA of load | 242 to 271 kHz | 293 to 323 kHz | 166 to 198 kHz |
| unity gain at 600 uA of load | 300 to 320 kHz | 191 to 395 kHz | 240 to 253 kHz |
| gain margin, worst of vfb and load | 25.5 dB | 25.3 dB | 25.2 dB |
| vpump_lag_v, against the rail's own operating point | 0.027 V | 0.019 V | 0.051 V |
| idd_rail_ua | 7.89 uA | 6.19 uA | 8.74 uA |
| vpump at vfb = 1.2 V, 600 uA | 2.70 V | 2.81 V | 2.58 V |
| largest rail pair at the corner supply | 2.77 V | 2.34 V | 3.27 V |

These come from the doubler and rail testbenches, one `signoff sim` a corner each (schematic). The largest rail pair is now drain to bulk of MNX, the gate node to vss, as it was for MNB2. The margin binds at 1 uA of load and vfb = 0.6 V. The gain margin comes from a copy of the rail testbench that also reads the loop gain where its phase crosses -180 deg. In every run only stage 2's output switches conduct backwards, and at slow_cold the reverse charge per event falls from 246 fC to 193 fC as vout rises through the run.

## Cuts that were tried for the reverse charge

The cuts below were run at tt in copies of the two testbenches with the rail netlist edited, so their figures are from the same decks but not from `signoff sim`. At slow_cold those copies did not reach the same operating point (vout began near 1.7 V instead of 6 V), so their slow_cold figures were discarded.

| Cut | reverse_pct, tt | phase margin, tt | vpump_lag_v, tt |
|---|---|---|---|
| capacitor of 0.2 pF from vpump to the gate beside C1 of 0.6 pF | 5.47% | 55.9 deg | 0.067 V |
| the same with 0.6 pF | 4.94% | 60.2 deg | 0.124 V |
| 0.6 pF from vpump to the gate, M6 four times wider | 4.42% | 58.5 deg | 0.112 V |
| C2 of 60 pF instead of 40 pF, rail with C1 to na alone | 6.05% | | |
| C2 of 60 pF with CC of 0.29 pF and C1 of 0.29 pF | 3.94% | | |
| CC of 0.29 pF, C1 of 0.29 pF | 4.45% | 73.0 deg | 0.029 V |
| CC of 0.6 pF, C1 of 0.29 pF | 6.66% | 83.6 deg | -0.030 V |
| CC of 0.6 pF, no C1 | 5.45% | 80.8 deg | 0.024 V |
| CC of 1.2 pF, no C1 | 11.6% | 88.4 deg | -0.185 V |
| CC of 0.29 pF, no C1 | 3.83% | 61.3 deg | 0.024 V |
| CC of 0.22 pF, C1 of 0.15 pF | 3.98% | 60.2 deg | 0.026 V |
| CC of 0.15 pF, C1 of 0.15 pF | 4.59% | 51.3 deg | 0.026 V |

A capacitor from vpump to the gate moves the gate by at most the dip itself, and M6 near 100 uA gives only about 1 mA/V, so the refill still dips vpump by tens of mV and the slower loop raises the lag. A larger C2 scales the dip down only slowly for its area. A larger CC pulls the gate further than the event needs, vpump then overshoots and falls back while the output switch is on, so the reverse charge grows again. A self-cascode of 4 um by 1 um over 4 um by 3 um, and the self-cascode on MNB2 without MNY, shifted vpump down by 0.18 to 0.2 V. CC of 0.29 pF was the best cut, and C1 of 0.15 pF adds about 7 deg of margin at tt for the same reverse charge.

## Planted fault

CC drawn 4 um square (0.024 pF) gives 28.6 deg at tt, 24.0 deg at slow_cold and 41.1 deg at fast_hot on a patched copy, so the stability row fails at every corner.
