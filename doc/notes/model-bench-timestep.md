# A model bench search that stopped at nbias

Symptom. The first slow_cold run of the model bench stopped in the offset search of sample 7 at the
corner's own supply and temperature: "Timestep too small; time = 5.51316e-08 ... trouble with node
nbias", 5 ns after the first falling edge of clk_hv, while the latch regenerated. The bench exits
non-zero on it, so the row got no value. The same deck stops in the same place when run alone, and
it stops with the bias cell in place of the unit diode as well.

Cause. Not traced. It is the same stop as in the comparator bench (comparator-offset-run-stopped.md),
at the same node and the same phase of the clock.

Fix. The search's transient steps are held to 0.5 ns. The deck then completes with the same offset
within the search's resolution, and every run of the three corners completed. The cause inside the
solver was not found, so the margin is unknown. To pay for the smaller steps, each search step now
ends 50 ns after its second decision instead of 90 ns.
