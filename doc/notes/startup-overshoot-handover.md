# Overshoot after the hand-over: stale events and the ramp lag of vfb

Symptom. With the divider counting the comparator's load (startup-overshoot-divider-lag.md), the start-up
bench still read an overshoot of the final value of 136 mV at tt and 208 mV at slow_cold, over the
2% band (120 mV) that design review R6 budgets for the hand-over.

## Measurement

A copy of the start-up deck added a 0 V ammeter at the output of each doubler stage and saved vout, vfb,
cmp, cmp_core, both toggles, ready, vpump and vmid. It ran under `signoff sim` at tt and slow_cold with the
doubler and driver extracted and the other cells from their schematics, and its own post step (the
start-up bench's script) printed the same figures as the bench. A script outside the repository found
the decisions at the rising edges, the last low decision, its strobe on the falling edge before, and
every event launched after that strobe. These are the probe runs below, of the design before the
changes of this note.

Each overshoot splits exactly into four parts, all in terms of vout:

| Part, mV | tt | slow_cold |
|---|---|---|
| rise of vout from the last low strobe to the peak | 119.6 | 131.6 |
| vout - vfb/ratio at that strobe (lag of vfb) | 38.5 | 134.6 |
| vfb/ratio at that strobe against vref/ratio (6.0009 V) | -7.7 | -8.9 |
| vref/ratio against the final value | -14.3 | -49.2 |
| overshoot (bench figure) | 136.0 | 208.0 |

Stale events. Three events launched after the last low strobe at both corners, the falling-edge event
that launched on that strobe's own edge and both events of the next clock. They account for the first
row, which alone fills the 2% band. R6 budgeted three events of under 35 mV at fast_hot, but at the hand-over an
event raises vout by 37 to 42 mV at tt and 41 to 45 mV at slow_cold, and the output switch, which stays on
after an event, passes about 1 pC more after the first 45 ns.

Event size. The stale events were not larger than regulation's. Their charge through stage 2, counted
over 45 ns from each launch, was 4.21 to 4.32 pC at tt and 4.59 to 4.66 pC at slow_cold, against means of
4.46 and 4.73 pC for the events after 10 us. vpump was 2.65 to 2.68 V at tt (2.72 V mean in regulation)
and 2.78 to 2.81 V at slow_cold (2.84 V), and vmid was 0.04 to 0.09 V below its regulation mean at tt and 0.01 to 0.07 V at
slow_cold. vpump overshoots only after the burst ends, to 2.78 V at tt and 2.92 V at slow_cold at the peak
of vout, and it is still 2.76 and 2.91 V one microsecond later. That raises the first regulation events
after the peak, not the peak. vmid's stored charge adds nothing either: vmid sits more than 1.7 V under
vout, and the charge that reaches vout after an event is the tail of that event.

Lag of vfb. vout - vfb/ratio grew steadily through the ramp, to 50 mV at tt and 135 mV at slow_cold at
about 1 V/us. A capacitance on vfb that the compensation does not match leaves, under a ramp of slope S,
a lag near S times that capacitance times the divider's resistance seen from vfb, whatever the size of
the compensation capacitors. It decays afterwards with a time constant of about 4 us at slow_cold. At
13.9 us vout - vfb/ratio was still 30 mV there, which is why the final value at slow_cold sits 49 mV
above vref/ratio. The comparator's load on vfb changes threefold across the corners, so a fixed C1 can
only place the lag, and the staircase of the divider note, 1 us long, had not shown how far it grows
over the 6 us ramp.

## Changes

Controller. A falling-edge event is granted only after a clock without one
(rtl/ullboost_ctrl.sv). The decision that samples the output on a falling edge never sees the event
launched on that edge, so with both events on every clock three events follow the last low strobe. With
the falling-edge events spaced there are two at most. Step 3 of the soft-start now moves six events in
four clocks instead of eight, and step 2 five instead of six. The controller bench model follows, and the
bench now fails a hand-over with more than two events after the last low decision (handover_events_max
printed as 2). Both planted controller faults still apply and still fail the bench, the routed flow has
29.14 ns setup and 0.219 ns hold slack with no violation, and the logic bench reports 0 failures.

The controller change alone at slow_cold (probe run) gave 127 mV: a rise of 91.3 mV over two stale
events, a lag of 115.2 mV, -23.1 mV and -56.4 mV. The slower ramp lowered the lag by 14%, and ready rose at
9.25 us instead of 7.75 us.

Divider. C1 moved from 43.8 um to 42.2 um square (2.88 to 2.67 pF), so the bottom section carries 0.33 pF
less than the 3 pF base instead of 0.12 pF. A block deck drove the divider at code 8 with the comparator
on vfb (clocked, biased and with vref through 10 kOhm, as in the divider bench) from the vout waveform of
the slow_cold probe run through 200 Ohm, with three copies of the divider that differed only in C1
(`signoff sim`, schematic). vout - vfb/ratio at vout = 5.95 V, in mV:

| C1 side | slow_cold | fast_hot |
|---|---|---|
| 43.8 um | 112.5 | -49.5 |
| 43.0 um | 30.3 | -104.6 |
| 42.3 um | -42.6 | -152.4 |

The block deck reads about 20 mV less lag than the whole circuit at slow_cold. A lag delays the
hand-over and adds to the overshoot, while a lead only hands over a little early, after which the
regulation raises the output at one event a clock as the lead decays. C1 was therefore set for a small
lead at slow_cold. An intermediate step at 42.6 um (probe runs) left a lag of 8.9 mV at slow_cold and a
lead of 59.2 mV at tt at the last low strobe, with overshoots of 114 and 46.2 mV.

## Result

With both changes the slow_cold probe run splits as follows: a rise of 100.0 mV over two stale events
(43.3 and 45.7 mV), a lead of 27.0 mV, vfb/ratio 26.9 mV above vref/ratio at the last low strobe and the
final value 4.2 mV under vref/ratio, 104.1 mV in all. vfb/ratio above vref/ratio at a low decision comes from the
comparator, whose decision trails vfb or is offset at that corner (16.8 mV in the 42.6 um run). The two
were not separated. The stale events now
decide the overshoot, and the position of the last low decision against the threshold is close to its
worst in this run.

| Corner | overshoot_mv before | overshoot_mv after | t_settle_us before | t_settle_us after | vout_final_v before | vout_final_v after | Runs before, after |
|---|---|---|---|---|---|---|---|
| tt | 136.0 | 24.29 | 6.939 | 7.664 | 6.0153 | 5.9859 | probe, bench |
| slow_cold | 208.0 | 104.1 | 7.643 | 7.664 | 6.0501 | 5.9967 | probe, probe |
| fast_hot | 21 | 20.45 | 6.916 | 8.059 | n/a | 5.9893 | CI, bench |

"Before" is the design before these changes and "after" the design with both. The runs are:
- probe, the copy of the start-up deck described above
- bench, `signoff sim signoff/ullboost.toml startup --corner C -j 1`
- CI, the last clean-clone CI check, made before the testbench load got its 0.1 V of compliance, which
  read 175 mV at tt and 216 mV at slow_cold

Every run simulates the doubler and driver from their capacitance extraction and the other cells from
their schematics.

The final values after the change sit 4 to 15 mV under vref/ratio, because the lead of the ramp is still
decaying at 13 to 14 us. The start-up is slower by the spaced events and faster where the overshoot no
longer leaves the 2% band, and every corner settles within 8.1 us, against the 15 us of the specification.

The stress bench at slow_cold (`signoff sim`, 3.6 V) read 3.7556 V, at soft-start step 3, against 3.754 V
in the CI check (row stress, at most 3.8 V). The divider bench (`signoff sim`, schematic) keeps ratio_mid
at 0.19997, 0.19995 and 0.19998 at tt, slow_cold and fast_hot, and its step response now leads: lag10_pct
11.3, 10.8 and 12.5, lag50_pct 8.7, 5.1 and 13.2 (5.7, 5.2, 6.9 and 3.6, 0.0, 7.9 before). The regulation bench
(`signoff sim`, nominal samples only) read 6.013 V, 55.3 mV and 30.81% at tt and 6.0107 V, 50.3 mV and
24.59% at fast_hot for mean, ripple and efficiency, against 6.010 V, 55.1 mV, 30.8% and 6.011 V, 50.4 mV,
24.8% in the CI check, which also predates the load change. The rail is unchanged, so its bench was not
run again, and neither were the comparator, re-enable and mismatch benches nor the start-up and stress
benches at the crossings.
