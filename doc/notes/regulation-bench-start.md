# Start of the regulation bench

Symptom. With the stronger pump of the top-plate clamp and the new delay cell, a regulation bench of
3.5 us that started at vout = 6.02 V gave no figures in 3 of 18 runs (slow_cold nominal, fast_hot
sample 1, tt sample 5): "fewer than two regulation cycle starts between 0.5 and 3.5 us".

Cause. The clock's first rising edge came at 50 ns, before the comparator had made a decision, so the
controller read the comparator's state from the operating point and granted a soft-start event. That
event lifted vout to about 6.12 V, the 10 uA load took until about 1.6 us to bring it back to 6.0 V, and
in those three runs the pump then ran at every clock to the end of the run, so no launch followed an
idle clock a second time. Part of this is the bench and part is the pump: in the weak mismatch samples
the pump holds only 5.95 to 5.99 V at one event a clock (see signoff/pending).

Fix of the bench. The clock starts high, so the comparator decides at 50 ns on the bench's own state
before the controller's first edge at 100 ns, vout starts at 6.0 V and vmid at 4.3 V, near their levels
in regulation, and the bench runs 4 us with the window from 0.5 us. At 6.0 V the first decision still
reports low in the nominal runs, so one event comes at 0.11 us and the first regulation cycle starts at
about 1.4 us. That leaves about 2.5 us of whole cycles, under the 4 us that the plan asks for; a longer
bench does not fit CI's time (doc/notes/sim-speed.md). Runs of this bench by hand at the three corners
(schematic, window 0.5 to 3.5 us) gave 6.006, 6.003 and 6.005 V with 1.8 to 1.9 us of whole cycles.

Mismatch samples. In the clean-clone CI check of this bench every mismatch sample gave a mean output
inside the row, but the efficiency of some samples fell to 15.3% at fast_hot, with up to 9.6 events a
microsecond against 3.9 in the nominal run. A rerun of fast_hot sample 1 with vmid and vpump saved (4 us,
schematic) shows why: its first event lowers vmid from 4.3 to 3.8 V where the nominal run raises it to
4.7 V, and the pump then runs at nearly every clock for about 2 us while vmid climbs back to about 4.15 V,
the level of the nominal run. From 3 us on the two runs look alike. The doublers' inner nodes start from
the operating point, which under mismatch can leave stage 1 in a state whose first event draws on vmid.
The window then reads a recovery. This is open in signoff/pending (pump_strength_mismatch).

The same runs show the rail's slow loop: the first event pulls vpump from 2.41 to about 2.0 V and it takes
about 1 us to recover, and in regulation vpump moves between 2.15 and 2.4 V, against its target of 2.4 V.
