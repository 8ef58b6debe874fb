# A reset node left low at start-up

Symptom. The stress row missed at slow_cold with a 3.6 V supply: 4.94 V from gate to bulk of stage 2's
reset switch (xpump.xstage2.xmrb) in the full-rate part of start-up, and 4.16 V already in the first
events. Stage 2 moved little charge over the first microseconds, so vout rose slowly.

Cause. A 3.5 us start-up run at slow_cold and 3.6 V (the stress deck cut short, every doubler node
saved) showed stage 2's reset nodes gra and grb resting at 0 to 0.1 V, where the operating point left
them, while the stage input vmid rose from 0.6 to 1.7 V. The reset switch MR was then on all the time,
pulled the boosted gate back to the input within 20 ns of each boost step, and the input switch never
refilled the top, which stayed 1 to 2 V under the input. The follower MFR restores a reset node only while
its top is a threshold above the input, so nothing lifted it, and each vdd-swing strobe took it from
about 0 V to -2.8 V while the well followed vmid up. The diode MTC, which pulls a low top up to a
threshold under the input, is too weak at -40 C to break the state within an event.

Fix. A weak keeper on each reset node (MKa, MKb, w=0.3u l=1u) from the stage input, gated by its own
top. It conducts only while the top is more than a threshold under the input, so it lifts a reset node
left low to the input and MR turns off between strobes. In regulation the top sits under the input only
in the refill half, and the keeper's few microamps take a few tenths of a volt off the strobe's swing for
the 4 ns of the pulse.

Result. The same 3.5 us run with the keepers: the largest pair of MR is 2.85 V at the first event and
2.67 to 2.76 V after it, and the largest pair of any transistor up to 3.5 us is 3.75 V (a level_up
output device). The doubler bench at fast_hot and slow_cold (schematic) gives reverse charge 3.50 and
4.44 % and largest pair 3.62 and 3.52 V, against 3.44 and 4.37 % and the same pairs before. The stress
row's figures of the full run are in the README.
