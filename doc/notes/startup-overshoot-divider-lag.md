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

Measurement. A block-level deck drove the divider at trim code 8 with a staircase of 50 mV steps,
each 20 ns long and 50 ns apart, from 5.0 to 6.0 V. One copy fed the comparator, clocked at 10 MHz
with 1 uA of bias and a 1.2 V vref through 10 kOhm as in the comparator bench, and another fed the
50 fF of the divider bench as it was (signoff sim at each corner, schematic). The table gives vout - 5 vfb
in mV at the end of the staircase and 0.5 us later.

| corner | old divider, 50 fF | old divider, comparator | new divider, comparator |
|---|---|---|---|
| tt | -5 and -7 | 68 and 37 | 5 and 4 |
| slow_cold | 28 and 19 | 130 and 91 | 29 and 25 |
| fast_hot | -27 and -20 | -13 and -12 | -26 and -21 |

The comparator's load is the cause. The charge that its vfb input drew during the staircase, over
vfb's rise, is an effective capacitance of 200 fF at tt, 222 fF at slow_cold and 71 fF at fast_hot.
That is three to four times the 50 fF the bench assumed, and it changes threefold across the corners.

Fix. Taking capacitance from C1 alone shifts all corners together. With 115 fF less, slow_cold read
72 mV and fast_hot -65 mV, and the spread between them stayed near 140 mV for any cut. Adding a common
base to all five capacitors keeps the grading for the rhigh parasitics and shrinks that spread, to
79 mV with 1.2 pF more, 62 mV with 2 pF and 55 mV with 2.4 pF, the first of these that fits inside
30 mV either way. C1 is then 0.12 pF below the ladder, which centres slow_cold against fast_hot. The
capacitors now run from C1 at 43.8 um square (2.88 pF) to C5 at 53.5 um (4.29 pF), 11,600 um2 of MIM
against 3,700 um2 before. The divider bench loads vfb with the comparator itself, clocked and biased.

Result. With the comparator attached the staircase lag is 5 mV at tt, 29 mV at slow_cold and -26 mV at
fast_hot, against 68, 130 and -13 mV before (last column of the table). The resistors did not change,
so ratio_mid, step_pct and idiv_ua are as before (0.19997, 0.39993 % and 1.18 uA at tt). The step
response of the divider bench (lag10_pct and lag50_pct, schematic, signoff sim at each corner) is

| corner | old divider, 50 fF | old divider, comparator | new divider, comparator |
|---|---|---|---|
| tt | 9.1 and -0.7 | 4.5 and -9.4 | 5.7 and 3.6 |
| slow_cold | 9.1 and -4.6 | 3.6 and -15.5 | 5.2 and 0.0 |
| fast_hot | 7.9 and 2.9 | 5.1 and 2.5 | 6.9 and 7.9 |

With its real load the old divider is 15% short of the step 50 ns after it at slow_cold, which the old
bench could not see. The new divider is within 8%, and leads at fast_hot, where the comparator loads
vfb least.

The comparator bench, which takes vfb from the divider, reads at tt without mismatch an offset of
0.07 mV against 0.21 mV with the old divider, and the same 3.07 uA and 3.77 ns decision time.

Part of the gain on the staircase is time. The larger capacitors lengthen the divider's time constant,
and the lag decays by only 14% in the 0.5 us after the staircase at slow_cold. The soft-start ramp
lasts several microseconds, so the lag there can grow further toward its steady value, which the
0.12 pF taken from C1 should lower at slow_cold and turn into a lead at fast_hot. A comparator input
whose capacitance is smaller, or varies less with the corner, would remove the cause. The whole-circuit
start-up later showed the lag growing to 135 mV at slow_cold over the ramp, and the stale events of the
hand-over filling the 2% band on their own (startup-overshoot-handover.md).
