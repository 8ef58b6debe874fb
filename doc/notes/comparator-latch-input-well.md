# Comparator latch inputs beyond the supply from gate to bulk

The bulks of the latch inputs (M16 and M17) are at vdd, and their gate-to-bulk voltage exceeds the specification's 3.8 V on every clock while vfb is far from vref, also while the pump is disabled, because the comparator is clocked then too. The problem is open.

A preamplifier output that carries no current rests at 0 V on its 1.2 MOhm load. When the strobe resets the latch, the latch tail and the internal node fall from vdd to near 0 V while the input channel is on, and the gate charge of the input pulls that output to -0.6 V for a few nanoseconds. With vfb near vref both outputs rest near 0.7 V at fast_hot and are still pulled close to 0 V.

| Corner at 3.6 V | vfb near vref | vfb 10% above vref | vfb at 0 V | Device and pair |
|---|---|---|---|---|
| tt | 3.732 V | 3.754 V | 4.011 V | M17 gate to bulk |
| slow_cold | 3.732 V | 3.742 V | 3.761 V | M17 drain to bulk |
| fast_hot | 3.731 V | 3.903 V | 4.157 V | M17 gate to bulk |

These come from the comparator_stress testbench, which clocks the comparator through a level_up, holds vfb 2 mV either side of vref, then 10% above it and then at 0 V for 15 clocks, and reads every terminal pair of the comparator's transistors.

Fixes tried:
- Bulks of M16 and M17 at latch_tail, their sources. The gate-to-bulk voltage is then under 3.5 V, and with the strobe's pull-up 1.5 um long and 3 um stack capacitors the largest pair of the comparator was 3.69 to 3.70 V at every corner. But without body effect the latch inputs run with a larger overdrive, which the bulk at vdd was chosen to avoid (the note on latch offset at fast_hot), and the decision comes to depend on how long the latch was reset. At slow_cold, 9 of 30 mismatch samples did not decide at 1 mV from the trip point that the 100 ns clock gives, when the clock period was 300 ns. The offset sigma at tt was 0.93 mV.
- The same with the latch tail also reset to vss. Three of those samples then decided, in 6.9 to 8.1 ns, but the latch tail fell 0.12 V below vss at the reset edge.
- Without the reset switches of the internal nodes. The nodes then discharge slowly through the regeneration pair and keep a memory of the last decision at -40 C, and 12 of 30 samples at slow_cold did not decide at 1 mV.
- 60 fF on the preamplifier outputs damps the kick but slows the preamplifier so that it no longer decides at +2 mV.

Reset switches on the internal nodes pull node_fb and node_ref from vdd to 0 V in about 0.3 ns, and each is the well of a regeneration PMOS, so the low latch output is coupled 0.12 V below vss. A slower strobe rise (a 1.5 um long pull-up) keeps it above -0.1 V. In the SR latch a stack node between two devices that are both off floats, and it falls up to 0.13 V below vss, which 3 um stack capacitors instead of 2 um keep under 0.1 V. Both are needed once the latch inputs are fixed.
