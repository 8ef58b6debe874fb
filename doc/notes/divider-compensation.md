# Divider compensation and the parasitics of rhigh

The first divider had five equal cap_cmim capacitors of 0.6 pF, one across each 1 MOhm section. A 50 mV step on vout moved vfb by only 53% of the ideal step, and the error lasted for microseconds.
Each rhigh unit of 247 kOhm has about 24 fF to the substrate, and a whole section with its share of the tap tree about 0.13 pF, which is not small against the capacitors.
The node charge balance then needs each capacitor to exceed the one below it by k times that parasitic at the k-th node, so the capacitors are graded from 0.6 pF at the bottom to 1.9 pF at the top.
vfb is now within 1% of the ideal step 50 ns after the step at tt, and within 5% at slow_cold and fast_hot, where the capacitors are at their corners and the parasitics are not. It overshoots by about 9% in the first 10 ns, because the parasitics inside a section charge through its own resistance.
The comparator on vfb proved to load it with 70 to 220 fF, depending on the corner (the note on the overshoot after the hand-over). A 2.4 pF base is now added to every capacitor, which keeps the grading and makes that load a small share of vfb's node. C1 is 0.33 pF smaller for that load, so that vfb leads a little under the start-up ramp rather than lagging at slow_cold (startup-overshoot-handover.md). The capacitors run from 2.67 pF at the bottom to 4.29 pF at the top.
