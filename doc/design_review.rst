Design review
=============

The plan of ullboost was reviewed before design work by reviewers who had no part in it. Their findings
R1 to R10 are kept below with the fix as it was built and the test or run that covers each one. A second
reading of the plan gave the cases S1 to S4, entered in the second table. A status names the run that
made it, and every figure is from the schematic with estimated wire loads. Nothing here comes from an
extracted layout yet.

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
       copy. phase_gen uses en_hv only to choose what its flops load, so an event that has started always
       completes. Covered by the controller bench (short en pulses, en falling during an event) and the
       phase_gen bench (en_hv falling during an event).
