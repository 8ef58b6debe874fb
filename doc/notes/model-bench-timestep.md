# A model bench search that stopped at nbias

Symptom. The first slow_cold run of the model bench stopped in the offset search of sample 7 at the
corner's own supply and temperature: "Timestep too small; time = 5.51316e-08 ... trouble with node
nbias", 5 ns after the first falling edge of clk_hv, while the latch regenerated. The bench exits
non-zero on it, so the row got no value. The same deck stops in the same place when run alone, and
it stops with the bias cell in place of the unit diode as well.

Cause. The same as in the comparator bench (comparator-offset-run-stopped.md): a bisection step lands
within a few uV of the trip point, and the latch sits balanced for some ns after its strobe. The first
fix below held the search's transient steps to 0.5 ns, which got every run of the three corners
through, but in the CI check the planted divider fault moved the trip points, and sample 2 at
slow_cold stopped the same way at 55.8 ns.

Fix. The search's tolerance is reltol=5e-5, as in the comparator bench, besides the 0.5 ns steps.
That sample's deck then completes (offset -1.286 mV). To pay for the smaller steps, each search step
ends 50 ns after its second decision instead of 90 ns.
