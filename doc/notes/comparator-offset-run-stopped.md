# An offset run that stops with the larger divider

Symptom. In the clean-clone CI check after the divider's compensation capacitors grew threefold, one
of the comparator bench's 90 mismatch runs (slow_cold, sample 25) stopped: "Timestep too small; time =
1.555e-07 ... trouble with node nbias". signoff voids the comparator_offset row when a run gives no
value. A second run of the same 30 samples at slow_cold (``signoff sim ... comparator --corner
slow_cold --samples 30``) stops in the same sample at the same time, so it is not noise of the machine.

Cause. Not traced yet. The bench takes vfb from the divider, so the larger capacitors change what the
comparator's input sees at its first strobes; nbias is the 1 uA bias line that the comparator shares
with the bias cell.

Fix. Not made. The tolerance is the bench's own 1e-4 and stays. The row is open in signoff/pending, with
the sample sigma of the offsets that the runs printed (0.909, 0.864 and 1.544 mV at tt, slow_cold and
fast_hot, against 4 mV).
