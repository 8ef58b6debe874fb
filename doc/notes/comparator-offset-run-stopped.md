# An offset run that stops with the larger divider

Symptom. In the clean-clone CI check after the divider's compensation capacitors grew threefold, one
of the comparator bench's 90 mismatch runs (slow_cold, sample 25) stopped: "Timestep too small; time =
1.555e-07 ... trouble with node nbias". signoff voids the comparator_offset row when a run gives no
value. A second run of the same 30 samples at slow_cold stopped in the same sample at the same time,
so it is not noise of the machine.

Cause. The tenth step of that sample's bisection put vout at 6.0173828 V, within a few uV at vfb of
the sample's trip point. The StrongARM latch then sat balanced for about 5 ns after the strobe, with
both outputs at 0.75 V, and the time step collapsed while it began to resolve. nbias is only where
ngspice reported the largest error; it stays at 0.967 V throughout. The larger divider capacitors did
not cause it. They only moved the trip points, so that this sample's bisection landed on one.

Fix. The bench's own tolerance went from reltol=1e-4 to 5e-5, tighter, never looser. The same step
then resolves, and all 30 slow_cold samples give an offset (sigma 0.864 mV, ``signoff sim`` of the
comparator bench at slow_cold, schematic).
