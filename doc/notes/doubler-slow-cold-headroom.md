# Doubler headroom at a low pump rail

## Design

The input switch MI of each doubler side is turned on by its boosted gate. While the top plate is high,
the follower MF holds the gate at the top plate. After the plate falls, the reset switch MR connects the
gate to the stage input, and then the boost phase lowers it by one rail step. MR's gate is the strobe
node, which the follower MFR holds at the top plate while it is high and which the strobe capacitor CR
lowers by one rail step just before the boost. The gates of MF and MFR are at the stage input.

## Symptom

At slow_cold the output stops near 3.0 V during start-up while vpump is near 1.3 V. A probe with vpump
and vout held by sources and ideal phase pulses (one event every 50 ns, 4 ns phase steps) delivers no
charge at vout 3.0 V and vpump 1.3 V, and vmid settles at 2.11 V against the ideal 2.6 V.

## Cause

The reset chain cannot reach the stage input when one rail step is less than two thresholds. When the
top plate falls, MF and MFR stop conducting once the gate and the strobe node are a threshold above the
input, so both rest at vin + |Vt|. The strobe lowers the strobe node by about 0.85 of vpump, and MR can
pull the gate down only to a threshold above its own gate, that is to vin + 2|Vt| - 0.85 vpump. At
slow_cold (|Vt| about 0.85 to 1.0 V) and vpump 1.3 V that floor lies above the gate's starting level,
so the reset does nothing, the boost leaves the input switch about 0.5 V below threshold and the top
plate is never refilled. A larger boost capacitor cannot help, because the gate starts the boost a
threshold too high.

The probe run with all nodes of both stages saved (slow_cold, schematic, vpump 1.3 V, vout 3.0 V, 3 us,
25 s) shows it in both stages.

| Node, one event of side a | Stage 1 (vin 1.30 V) | Stage 2 (vin 2.11 V) |
|---|---|---|
| boosted gate gia and strobe node gra as the strobe starts | 2.06 V, 2.09 V | 2.95 V, 2.97 V |
| gra in the strobe | 0.95 V | 1.80 V |
| lowest gia in the strobe | 1.87 V | 2.73 V |
| gia boosted, and the source-gate voltage of MI | 0.77 V, 0.53 V | 1.62 V, 0.49 V |
| top plate ta, low and high | 0.82 V, 2.13 V | 1.72 V, 3.02 V |
| largest MI current while boosted | 0.06 uA | 0.003 uA |

The drivers reach their rails at 1.3 V (bottom plates, boost and strobe phases at 0 and 1.30 V), the
wells follow the higher node, and MTC and MD carry no current. The other candidates are therefore not
the limit.

## Fix tried

A reset after the cell of section 4.3.2 of Ismail (2015), in which M5 joins the switch gate to the top
plate of its fly capacitor under a pulsed gate, was tried. MR was moved to join the gate to its own top
plate, with its gate on the strobe node, and MF and MFR were removed. The strobe node then rests at the input, held by a
cross-coupled pair from the input (each pair device is turned on by the other side's strobe). MR now
also holds the gate at the top plate while it is high.

Charge per event in the probe at slow_cold, vpump 1.3 V, schematic, about 60 s a run:

| Circuit | vout 0.5 V | vout 1.5 V | vout 3.0 V | vmid at 3.0 V |
|---|---|---|---|---|
| present cell | | | -0.03 pC | 2.11 V |
| present cell, stronger boost drivers | 2.70 pC | 2.80 pC | -0.03 pC | 2.14 V |
| reset to the top plate, MR 4 um | 3.09 pC | 2.89 pC | 0.42 pC | 2.16 V |
| same, MR 8 um | 3.00 pC | 2.81 pC | 0.63 pC | 2.16 V |
| reset to the top plate, MR 4 um, stronger boost drivers | 2.93 pC | 2.91 pC | 1.69 pC | 2.17 V |
| same, CR of 7 um by 7 um | 2.78 pC | 2.80 pC | 1.77 pC | 2.17 V |

With the reset to the top plate alone, the gate reaches the input in the strobe but the boost phase,
which carries the gate's charge through CB, sags from 1.30 to 0.89 V under the 4 um pull-up of its
driver and lifts the gate back to vin + 0.36 V when it recovers. The stronger boost drivers have a
12 um pull-up and a first stage twice as wide. The phase then sags only to 1.04 V, the input switch
sees 1.0 V and the top plate is refilled to within 0.05 V of the input.

The change was not kept, because it costs charge in regulation. The probe with vpump 2.4 V and vout
6.0 V held and one event every 250 ns (tt, schematic, 6 us, about 16 s) gives:

| Figure, tt | Present cell | Reset to the top plate |
|---|---|---|
| charge to vout per event | 2.71 pC | 2.08 pC |
| charge from vpump per event | 11.79 pC | 11.27 pC |
| reverse charge of the input switches, stage 1 and stage 2 | 0.27 pC, 0.17 pC | 0.64 pC, 0.92 pC |

Resetting the gate to the low top plate leaves it a stage drop (about 0.5 V in regulation) below the
input after the boost is released, while the follower's gate rests at the input. When the plate rises,
the input switch therefore conducts backwards until the follower turns on, and the charge delivered per
event falls by 23%.

## Fix

Two changes were made, one in the pump and one in the rail.

The strobes that lower the strobe node come straight from phase_gen at vdd swing instead of through a driver on vpump. The strobe node then falls by about 0.85 of vdd, 2.6 V or more, so MR pulls the gate to the stage input at every corner and any rail level, and the gate still moves in two steps of one supply. The driver has lost its two strobe channels. The probe with vpump at 1.3 V (schematic, about 90 s a run) gives:

| Circuit | Corner | vout 0.5 V | vout 1.5 V | vout 3.0 V |
|---|---|---|---|---|
| strobe on vpump | slow_cold | 2.73 pC | 2.80 pC | -0.03 pC |
| strobe at vdd | slow_cold | 3.01 pC | 2.89 pC | 0.44 pC |
| strobe on vpump | tt | 3.84 pC | 3.22 pC | 0.32 pC |
| strobe at vdd | tt | 4.03 pC | 3.54 pC | 1.60 pC |

The boosted gate then sits 0.8 of vpump below the input, which is still a weak drive at slow_cold with vpump near 1.2 V. The rail therefore holds vpump about 0.3 V above vref + vfb (see rail-pulsed-load.md). The probe at slow_cold with vpump held at 1.5 V gave 4.04, 3.27 and 1.54 pC at the three outputs, and with 1.7 V 6.27, 5.00 and 2.80 pC. The offset comes from a current through the rail's rhigh divider, so it is largest at slow_cold (0.42 V) and smallest at fast_hot (0.19 V), where the stress is highest. In the stress run at fast_hot and 3.6 V before these changes, the largest pair of any doubler transistor was 1.79 V over the first 3 us after the enable and 2.62 V in regulation, so the higher rail leaves a wide margin.

## Open: the strobe at vdd overstresses a reset switch at slow_cold

The stress bench at slow_cold and 3.6 V (schematic, one `signoff sim` run) gives 4.94 V from gate to bulk of stage 2's reset switch xpump.xstage2.xmrb at 4.27 us, 3.3 us into the start-up, and 4.16 V already in the first events. There the top plate tb sits at 0.68 V, 1.76 V under the stage input vmid (2.44 V), because at slow_cold the first events leave a top unrefilled for a while. The strobe node rests near that low top and the full vdd step takes it to -2.50 V, while the switch's well sits at the input. At tt and fast_hot the same bench gives 3.72 and 3.71 V for the whole circuit. A floor on the strobe node (a clamp from the stage input), or the strobe back on vpump now that the rail starts higher, are the candidates. Neither has been run yet.
