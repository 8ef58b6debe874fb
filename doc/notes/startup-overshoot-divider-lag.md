# Overshoot after the hand-over

Symptom. The output overshoots its final value by up to 355 mV at slow_cold after the soft-start
hands over to regulation, where the plan budgets three events (about 2% of the output).

Cause. A start-up run at slow_cold with vfb and the comparator's output saved (10 us, schematic) showed
the output crossing 6.0 V at 7.87 us while 5 vfb read 5.67 V. The comparator first reported high at
8.32 us, with the output at 6.37 V. The difference vout - 5 vfb grows during the ramp to 0.32 V and
decays after the peak with a time constant near 1 us, so vfb lags the output, not the controller. The
divider alone with a 50 fF load lags by only 28 mV at slow_cold under the same 1 V/us ramp (a divider
deck with a ramped source), so the lag comes from the load that the comparator puts on vfb: its input
pair is 30 um by 2 um, whose gate capacitance and kickback are a large share of the 0.6 pF bottom
capacitor of the compensated divider. Every event is a fast step, and each step leaves vfb short by
that capacitive share until the resistors restore it.

Fix. Not made yet. The divider's compensation must include the comparator's input as it loads vfb in
operation (a smaller bottom capacitor or larger capacitors throughout), and the divider bench's 50 fF
load must be replaced by the comparator itself. The row stays open in signoff/pending
(startup_overshoot).
