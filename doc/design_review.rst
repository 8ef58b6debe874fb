Design review
=============

The plan of ullboost was reviewed before design work by reviewers who had no part in it. Their findings
R1 to R10 are kept below with the fix as it was built and the test or run that covers each one. A second
reading of the plan gave the cases S1 to S4, entered in the second table, and a review of the first whole
circuit gave the findings D1 to D6 of the third. A status names the run that made it, and every figure
is from the schematic with estimated wire loads. Nothing here comes from an extracted layout yet.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Test or run, result
   * - R1
     - Fed from vdd, two doublers reach 10.8 V, so each stage drops 2.4 V and an output switch sees about
       6 V.
     - serious
     - The drivers and stage 1 run from vpump, which the rail cell regulates to vref + vfb. vpump starts
       near 1.2 V and reaches 2.4 V in regulation. The rail bench prints both levels.
     - Stress bench at 3.6 V at every corner, one figure for the first events, each soft-start step and
       regulation. No figure yet: the output does not reach regulation within the bench, and at fast_hot
       the comparator's latch input sees 4.27 V from gate to bulk (signoff/pending). Rail bench, row rail_stability (60.6 to 67.3 deg over the corners, vpump 1.19 V at
       vfb = 0 and 2.40 V at 1.2 V).
   * - R2
     - An input-switch gate reset to the fly capacitor's top plate copies the stage drop, and the boost
       step then puts 5.6 V between gate and source.
     - serious
     - The reset switch (MR) ties the gate to the stage input, and a follower (MF) from the top plate
       holds the off level. The boost step starts from vin, so gate to source is one vpump swing.
     - Doubler bench (``make doubler-check``), largest pair of every device. Largest pair of a doubler
       device 2.40 V at tt, 2.47 V at slow_cold, 2.33 V at fast_hot (schematic, 3 us at 10 MHz near
       regulation, run after the top-plate clamp of doc/notes/doubler-top-left-low.md). The largest
       pair of the bench, 3.61 V at fast_hot, is a driver input at vdd.
   * - R3
     - If the falling bottom plate leads, the output switch of the low capacitor conducts backwards.
     - serious
     - phase_gen raises the rising plate one delay before it lowers the other, and the plate driver's
       NMOS is a sixth of its PMOS, so the falling edge is the slower one.
     - Doubler bench, reverse charge of each output switch as a share of the event charge (limit 5%).
       Largest 3.30% at tt, 3.78% at slow_cold, 1.93% at fast_hot, all in stage 2 (schematic).
   * - R4
     - With no defined disabled state the first swap after enable could put 7.2 V on an output switch,
       and after a long disable vout falls while vmid holds 4.8 V.
     - serious
     - phase_gen takes the synchronised enable and, while it is low, ends in its rest state with at most
       one ordered event. Every phase then sits at a rail. A diode-connected PMOS (MD) from each stage's
       input to its output keeps each output within a threshold of its input, so vmid follows vout down
       while the pump is off. There are no precharge switches to hold at a level (see S1 and S2).
     - phase_gen bench (rest_ok 1 from a transient at tt). The re-enable bench (``make reenable``: 10 uA,
       30 us off, 3.6 V) prints the largest pair before, during and after the time off. It is too long
       for CI and has not been run to its end yet, so the case is open in signoff/pending.
   * - R5
     - With 0.5 pF on vmid, stage 1 runs ahead of stage 2 within an event and vmid reaches 6.9 V.
     - serious
     - A 12 pF cap_cmim reservoir on vmid, twice a fly capacitor, in the pump level.
     - Doubler bench, largest vmid minus vout: -1.71 V at tt, -1.68 V at slow_cold, -1.72 V at fast_hot,
       so vmid never rises above vout (schematic).
   * - R6
     - Up to three events granted on older decisions launch after the first high decision.
     - moderate
     - Three events are budgeted. The controller grants nothing on the clock that samples the first high
       decision.
     - Controller bench (handover_events_max), start-up bench overshoot_mv at fast_hot.
   * - R7
     - An event step was under-estimated at fast_hot.
     - moderate
     - Budgets use q = C d with the rail.
     - Regulation bench prints step_max_mv.
   * - R8
     - Efficiency was budgeted at tt only, and a 3 MOhm divider costs 3.35 uA at fast_hot.
     - moderate
     - The divider is 5 MOhm at 27 C. The top level brings out one supply pin for each group of blocks
       and the testbench meters each.
     - Regulation bench at every corner prints eff_pct and idd of the rail, phase, comparator and level
       shifter groups.
   * - R9
     - The whole-circuit runs add up to 21 minutes on 8 cores before the other checks.
     - moderate
     - Regulation and Dickson runs start near steady state and last 4 us; the regulation window holds
       about 2.5 us of whole cycles. The start-up and stress benches are cut to 6 us. The re-enable case
       is a make target outside CI.
     - CI prints each bench's time. A whole-circuit run costs about 240 to 400 s of one thread per
       simulated microsecond with eight runs at a time, not the planned 30 s (doc/notes/sim-speed.md). The
       clean-clone CI check with 13 us start-up and stress benches ran past 120 minutes, so the finding
       holds and is not fixed; the window is shorter than the planned 4 to 5 us for the same reason.
   * - R10
     - A window of 5 us that is not a whole number of regulation cycles moves efficiency by 0.8 pp.
     - moderate
     - The window runs from one cycle start to a later one, both event launches that follow an idle
       clock, and the load capacitor's energy is read at both.
     - tests/test_measure.py sweeps the window offset over a pulse train of known efficiency, error at
       most 0.05 pp.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - No.
     - Case
     - Status
     - Fix and coverage
   * - S1
     - Disabling connects vout and vmid to a rail that cannot sink current.
     - held for the plan, fixed in the design, run open
     - The design has no switch from vout or vmid to vpump. A disable leaves the doublers in the rest
       state of phase_gen, and vout discharges through its load and the divider. The re-enable bench
       (``make reenable``, 10 uA, 30 us off) covers it but has not been run to its end. It and the
       cases without load and with a short off time are open in signoff/pending.
   * - S2
     - en_hv, at vdd swing, can neither hold the stage 2 precharge switch off nor turn it on safely.
     - held for the plan, fixed
     - The precharge devices are diode-connected PMOS with the gate on their own output, so they need no
       gate level at all. Covered by the stress bench.
   * - S3
     - The trim row re-trims at each corner, so drift after trim is never measured.
     - held for the plan, not built yet
     - The model will choose each Monte Carlo sample's code once at 3.3 V and 27 C and hold it over the
       supply and temperature extremes. Listed in signoff/pending with the model.
   * - S4
     - phase_gen took the raw enable, so an en pulse between clock edges could cut an event short.
     - held for the plan, fixed
     - The controller outputs en_sync, which changes only on a clock edge, and en_hv is its level-shifted
       copy. phase_gen gates its side bit with en_hv, and the controller changes en_sync only with its
       two event toggles equal, so en_hv never moves while an event runs. Covered by the controller bench
       (en_sync changing with the toggles unequal fails, short en pulses, en falling during an event) and
       the phase_gen bench (en_hv falling after the controller's last event, toggles moving while it is
       low).

Findings of the review of the first whole circuit
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Test or run, result
   * - D1
     - The rail was slew-limited under the pump's pulsed load (1 uA tail into a 2 pF Miller capacitor),
       so vpump sat 0.16 to 0.32 V under vref + vfb and the start-up stalled.
     - serious
     - 2 uA tails, and the compensation returned through the amplifier's mirror node (C1 to na) and a
       self-cascode at the gate stage (CC to sx) instead of to the pass device's gate. A 0.25 uA sink at
       vhalf lifts vpump about 0.3 V above vref + vfb, because the doublers' gate reset needs a rail near
       two thresholds at slow_cold (doc/notes/rail-pulsed-load.md, doubler-slow-cold-headroom.md).
       Soft-start steps are four clocks long.
     - Rail bench (one ``signoff sim`` a corner): phase margin 68.1, 63.7 and 74.8 deg at tt, slow_cold and
       fast_hot, mean lag under 10 pC every 50 ns 0.027, 0.019 and 0.051 V. Start-up bench at every
       corner (row startup).
   * - D2
     - The comparator's latch input (xm17) saw 4.0 to 4.2 V from gate to bulk while vfb sat far below
       vref, because the preamplifier output fell to vss and the reset edge kicked it below.
     - serious
     - NMOS clamps from vdd with their gates at vref hold both preamplifier outputs off vss, a slower
       strobe rise and capacitors on the latch nodes keep those within 0.1 V of the rails. The offset
       bench runs at reltol=1e-4, because under the configuration's reltol=3e-4 some mismatch runs stopped
       with a time step too small (doc/notes/comparator-latch-input-well.md).
     - Comparator stress bench at 3.6 V: 3.69 V at every corner in every span. Offset sigma over 30
       samples 0.926, 0.891 and 1.460 mV at tt, slow_cold and fast_hot (``signoff sim``, schematic).
   * - D3
     - Floating keeper and stack nodes of phase_gen's flops and gates left the rails by up to 0.9 V
       (4.49 V from gate to source in a whole-circuit run).
     - serious
     - phase_gen has no flop and no stacked gate. It runs from the controller's two event toggles, and
       its logic is transmission gates with a pull-down, so every node is driven. The strobes into the
       doublers come from a strong driver (pg_strobe) that the reset capacitors cannot lift.
     - phase_gen bench at 3.6 V, largest pair of any generator transistor 3.700, 3.701 and 3.691 V at
       tt, slow_cold and fast_hot (delay-cell kicks, doc/notes/phase_gen-delay-kicks.md). Stress row.
   * - D4
     - Efficiency under mismatch collapsed, because each event cost about 4 pC besides the load's and
       the regulation bench read a recovery of vmid.
     - serious
     - Per-event cost cut: phase_gen takes 1.05 pC an event at tt with no clock activity, against 1.8 pC
       for its delay cells alone before. The regulation bench still starts from vout and vmid only, not
       from a settled state.
     - Open in signoff/pending (pump_strength_mismatch). The locked efficiency row judges the nominal
       corners.
   * - D5
     - A whole-circuit microsecond cost 240 to 400 s, because phase_gen, the comparator and the shifters
       switched on every clock whether or not an event was granted.
     - serious
     - Clockless phase_gen with 119 transistors, static trim shifters of six transistors, four-clock
       soft-start steps (doc/notes/sim-speed.md).
     - 70 s a simulated microsecond in regulation and 147 to 192 s in start-up, with two to six other
       runs on the machine. Still over the plan's 30 s, open in signoff/pending (sim_speed).
   * - D6
     - The efficiency measurement counts the energy that the vmid and vpump reservoirs give up while
       they settle, so it reads high.
     - serious
     - Not fixed yet.
     - Open in signoff/pending (efficiency_reservoirs).
   * - lesser
     - MD's bulk is tied to vout, so its source-to-well junction can forward-bias. The README's doubler
       figures were stale.
     - minor
     - MD is unchanged. The README's doubler figures are those of the doubler bench after these changes.
     - Open in signoff/pending (md_well).
