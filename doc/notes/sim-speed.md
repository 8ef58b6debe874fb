# Run time of the whole-circuit benches

The first regulation run at tt took 34 minutes of one thread for 6 us, against a plan of 30 s per
simulated microsecond. ngspice took about 10,000 points a microsecond, most of them in the 10 ns after
each clock edge, where phase_gen's launch delay chain, its flops, the clock level shifter and the
comparator switch. Every point costs about five Newton iterations over some 550 transistors of the kit's
PSP model, and the model evaluation is 80% of the time. Removing blocks one at a time showed that the
clocked blocks, phase_gen first, set the point count, and the pump itself costs little.

Larger truncation tolerances (xtrtol=7, or chgtol=1e-13) halved the run time but stopped runs with
"timestep too small" at random points, so they are not used. The configuration uses reltol=3e-4, and the
whole-circuit benches cap the step at 4 ns, not 1 ns, between edges. A cap of 8 ns stopped
the quiescent bench with "timestep too small" in a delay cell, so it was not kept. The stress bench was split so that
the re-enable case starts near steady state, and during its 30 us off the bench stops the clock, as a
system that gates the clock of a disabled pump would. That case is still too long for CI and is a make
target (make reenable). The first whole run of CI on a clean clone had spent 53 minutes on
the 18 regulation runs alone when it was stopped, so the regulation bench was cut from 5 to 4 us, with a
window of 3 us of whole cycles against the planned 4 to 5 us. The start-up and stress benches run 13 us,
so that a slow start still leaves a microsecond after settling. CI is still well over the plan's 30
minutes, an estimated 85 to 100 minutes on 8 cores.
