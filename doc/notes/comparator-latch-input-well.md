# Comparator latch inputs beyond the supply from gate to bulk

The bulks of the latch inputs (M16 and M17) are at vdd, because the body effect keeps their overdrive low (the note on latch offset at fast_hot). Their gate-to-bulk voltage is vdd less the preamplifier output, and in the first cell it exceeded the specification's 3.8 V on every clock while vfb was far from vref, also while the pump was disabled, because the comparator is clocked then too. Clamps on the preamplifier outputs fix it, below.

A preamplifier output that carries no current rests at 0 V on its 1.2 MOhm load. When the strobe resets the latch, the latch tail and the internal node fall from vdd to near 0 V while the input channel is on, and the gate charge of the input pulls that output to -0.41 V at tt and -0.56 V at fast_hot. The latch's own nodes also leave the rails by 0.10 to 0.17 V, so with the bulks at vdd every node of the latch must be held within 0.1 V of the rails for the largest pair to stay under 3.7 V at a 3.6 V supply.

The first cell gave:

| Corner at 3.6 V | vfb near vref | vfb 10% above vref | vfb at 0 V | Device and pair |
|---|---|---|---|---|
| tt | 3.732 V | 3.754 V | 4.011 V | M17 gate to bulk |
| slow_cold | 3.732 V | 3.742 V | 3.761 V | M17 drain to bulk |
| fast_hot | 3.731 V | 3.903 V | 4.157 V | M17 gate to bulk |

These come from the comparator_stress testbench, which clocks the comparator through a level_up, holds vfb 2 mV either side of vref, then 10% above it and then at 0 V for 15 clocks, and reads every terminal pair of the comparator's transistors.

## Preamplifier output clamps

Each preamplifier output gets an NMOS clamp (0.3/1 um) from vdd with its gate at vref and its bulk at vss. Near balance the outputs rest at 1.11 to 1.16 V at tt and 0.70 to 0.72 V at fast_hot, so the clamp is at or below 0.5 V from gate to source before its body effect, and it draws only leakage. With the input far off the kick turns the clamp on hard, and the low output stayed above -0.05 V in every span. At tt with vfb at 0 V the clamps added 0.05 uA to the supply current in reset (3.13 against 3.08 uA) and 0.03 uA averaged over a clock.

The clamps alone left the largest pair at 3.757 V at tt (M16 drain to bulk) and 3.733 V at fast_hot (M26 gate to source), on the latch's own nodes. Four more changes held those within 0.1 V of vss:

| Node | Undershoot | Cause | Change |
|---|---|---|---|
| node_fb, node_ref | -0.16 V | the strobe's fall through the reset switch, then the channel charge of the latch input as the tail turns on | 2 um MIM capacitors on both nodes, and the tail's pull-down 1 um long so that the tail turns on over about 0.2 ns |
| out_fb, out_ref | -0.13 V | the internal node, which is the regeneration PMOS's well, pulled to vss in 0.3 ns at reset | the strobe's pull-up 1.5 um long |
| set_stack, reset_stack | -0.12 V | a stack node floats once both devices are off | stack capacitors of 3 um instead of 2 um |

| Corner at 3.6 V | vfb near vref | vfb 10% above vref | vfb at 0 V | Device and pair |
|---|---|---|---|---|
| tt | 3.690 V | 3.686 V | 3.691 V | M28 gate to source |
| slow_cold | 3.685 V | 3.685 V | 3.690 V | M10 drain to source |
| fast_hot | 3.691 V | 3.689 V | 3.690 V | M28 gate to source |

Every decision at 2 mV was right. Under the configuration's options (reltol=3e-4, rshunt=1e12) the offset testbench then stopped with a time step too small at nbias, 3 to 5 ns after a falling edge of clk_hv while the latch regenerated slowly near the trip point, in 1 to 3 of 30 mismatch runs at each corner, and the stopping run moved with any change of the cell. A 36 um2 MIM capacitor on nbias and a time step held to 0.25 ns did not cure it. The offset testbench therefore sets reltol=1e-4 for itself, a tighter tolerance than the configuration's, with which none of 90 runs of the earlier cell had stopped. With it every run completed: the offset sigma over 30 fixed-seed samples is 0.926 mV at tt, 0.891 mV at slow_cold and 1.460 mV at fast_hot (schematic, `signoff sim` of the comparator bench with 30 samples a corner, about 4.5 minutes each on two cores).

## Other fixes tried

- Bulks of M16 and M17 at latch_tail, their sources. The gate-to-bulk voltage is then under 3.5 V, and with the strobe's pull-up 1.5 um long and 3 um stack capacitors the largest pair of the comparator was 3.69 to 3.70 V at every corner. But without body effect the latch inputs run with a larger overdrive, and the decision comes to depend on how long the latch was reset. At slow_cold, 9 of 30 mismatch samples did not decide at 1 mV from the trip point that the 100 ns clock gives, when the clock period was 300 ns. The offset sigma at tt was 0.93 mV.
- The same with the latch tail also reset to vss. Three of those samples then decided, in 6.9 to 8.1 ns, but the latch tail fell 0.12 V below vss at the reset edge.
- Without the reset switches of the internal nodes. The nodes then discharge slowly through the regeneration pair and keep a memory of the last decision at -40 C, and 12 of 30 samples at slow_cold did not decide at 1 mV.
- 60 fF on the preamplifier outputs damps the kick but slows the preamplifier so that it no longer decides at +2 mV.
