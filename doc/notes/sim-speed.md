# Run time of the whole-circuit benches

The plan budgets 30 s of one thread per simulated microsecond for a whole-circuit transient. The circuit
costs about 240 to 260 s alone (a 0.6 us profile run at tt, and single 6 us start-up and stress runs at
tt), and with eight runs at once on this machine's eight cores about 240 s in the regulation bench and
about 400 s in the start-up and stress benches (clean-clone CI check: 877 to 1,175 s for a 4 us
regulation run, 4,862 to 5,322 s for a 13 us start-up or stress run). The circuit has about 520 transistors of the kit's PSP model and 4,008 circuit
equations; ngspice takes about 7,000 points a microsecond, most in the 10 ns after each clock edge, and
the model evaluation is 80% of the time.

What was tried:
- Larger truncation tolerances. XSPICE devices make ngspice cut trtol from 7 to 1. Restoring it with
  `set xtrtol=7` made a 1 us run at tt 1.5 times faster, but runs at fast_hot and slow_cold stopped with
  "timestep too small" at the first events, and so did `set xtrtol=3` at fast_hot; 1 pF on vref and on
  the bias line did not help. xtrtol=7 with chgtol=1e-13 had failed the same way on the earlier circuit.
  None of these is used.
- reltol 1e-3 stopped the same way; the configuration runs at reltol=3e-4.
- A step cap of 8 ns stopped the quiescent bench; the whole-circuit benches cap the step at 4 ns.
- Fewer devices on every clock edge: the launch delay of phase_gen is one delay cell, not two.

The benches are cut to what CI's 120 minutes allow with eight runs at a time: the regulation bench runs
4 us with about 2.5 us of whole regulation cycles, against the plan's 4 to 5 us; the start-up and stress
benches run 6 us, since with 13 us each run took about 80 minutes among seven others and the CI check of
that length did not end within 120 minutes, while the output does not reach regulation within 12 us yet
(signoff/pending); the re-enable case after 30 us off is a make target (make reenable). The total of the runs, not the
longest one, sets CI's time: the 18 regulation runs and the six start-up and stress runs are about 85% of
it. CI prints each bench's time.
