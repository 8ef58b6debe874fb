Design review
=============

The plan of ullboost was reviewed before design work by reviewers who had no part in it. Their findings
R1 to R10 are kept below with the fix as it was built and the test or run that covers each one. A second
reading of the plan gave the cases S1 to S4, entered in the second table, and a review of the first whole
circuit gave the findings D1 to D6 of the third. A status names the run that made it and says whether
its figures come from the schematic with estimated wire loads or from the whole circuit with the
doubler and driver extracted (the extracted core).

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
     - The drivers and stage 1 run from vpump, which the rail cell regulates to vref + vfb plus about
       0.3 V. vpump starts near 1.5 V and reaches 2.7 V in regulation at tt. The rail bench prints both
       levels.
     - Stress bench at 3.6 V at every corner, one figure for the first events, each soft-start step,
       the hand-over and regulation: 3.727, 3.756 and 3.715 V at tt, slow_cold and fast_hot, all in level
       shifters and phase_gen (CI check, extracted core). Rail bench, row rail_stability:
       68.2, 63.7 and 74.8 deg at tt, slow_cold and fast_hot, vpump 1.50, 1.61 and 1.38 V at vfb = 0 and 2.70, 2.81 and 2.58 V at 1.2 V (CI check).
   * - R2
     - An input-switch gate reset to the fly capacitor's top plate copies the stage drop, and the boost
       step then puts 5.6 V between gate and source.
     - serious
     - The reset switch (MR) ties the gate to the stage input, and a follower (MF) from the top plate
       holds the off level. The boost step starts from vin, so gate to source is one vpump swing.
     - Doubler bench (``make doubler-check``), largest pair of every device: 3.32 V at tt, 3.52 V at
       slow_cold and 3.62 V at fast_hot, each a driver input at vdd (``signoff sim``, schematic, with the
       strobe at vdd swing and the rail of D1). The reset switch MR's 4.94 V at slow_cold in the whole circuit was fixed by
       the keepers of the start-up row below.
   * - R3
     - If the falling bottom plate leads, the output switch of the low capacitor conducts backwards.
     - serious
     - phase_gen raises the rising plate one delay before it lowers the other, and the plate driver's
       NMOS is a sixth of its PMOS, so the falling edge is the slower one.
     - Doubler bench, reverse charge of each output switch as a share of the event charge (limit 5%).
       Largest 3.83% at tt, 4.37% at slow_cold, 3.44% at fast_hot, all in stage 2 (``signoff sim``,
       schematic). With the rail's compensation returned only through its mirror it had risen to 6.5 to
       8.6%, because vpump dipped within each event; the rail's self-cascode path fixed it
       (doc/notes/rail-pulsed-load.md).
   * - R4
     - With no defined disabled state the first swap after enable could put 7.2 V on an output switch,
       and after a long disable vout falls while vmid holds 4.8 V.
     - serious
     - phase_gen gates its side bit with the synchronised enable, and the controller squares its two event
       toggles with at most one last event before it drops en_sync, so every phase then sits at a rail. A
       diode-connected PMOS (MD) from each stage's input to its output keeps each output within a
       threshold of its input, so vmid follows vout down while the pump is off. There are no precharge
       switches to hold at a level (see S1 and S2).
     - phase_gen bench (rest_ok 1 from a transient at every corner, toggles moving while disabled).
       The disable benches (``make disable-cases``, outside CI) print the largest pair before, during
       and after the time off: at most 3.751 V from the disable edge in all four cases at the three
       corners (schematic, see Disable cases). The run with 10 uA and 30 us off ends before the
       hand-over at fast_hot.
   * - R5
     - With 0.5 pF on vmid, stage 1 runs ahead of stage 2 within an event and vmid reaches 6.9 V.
     - serious
     - A 12 pF cap_cmim reservoir on vmid, twice a fly capacitor, in the pump level.
     - Doubler bench, largest vmid minus vout: -1.71 V at tt, -1.68 V at slow_cold, -1.72 V at fast_hot,
       so vmid never rises above vout (schematic).
   * - R6
     - Up to three events granted on older decisions launch after the first high decision.
     - moderate
     - The controller grants nothing on the clock that samples the first high decision, and grants a
       falling-edge event only after a clock without one, so at most two events launch after the last low
       decision. The divider's C1 sits 0.33 pF under the common base, so vfb leads the output a little
       under the start-up ramp (doc/notes/startup-overshoot-handover.md).
     - Controller bench: at most two events after the last low decision (handover_events_max 2).
       Start-up bench overshoot_mv: 24, 104 and 20 mV at tt, slow_cold and fast_hot, inside the 2% band
       (CI check, extracted core).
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
     - Regulation and Dickson runs start near steady state and last 5 and 4 us. The start-up and stress
       benches run 14 us, through settling and the hand-over. The re-enable case is a make target
       outside CI. phase_gen has no clock, so an idle clock costs little (D5).
     - CI prints each bench's time and its seconds per simulated microsecond. The clean-clone CI check
       took 35 minutes on eight cores, over the planned 30 (doc/notes/sim-speed.md), so the
       finding holds in part.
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
     - held for the plan, fixed in the design, run
     - The design has no switch from vout or vmid to vpump. A disable leaves the doublers in the rest
       state of phase_gen, and vout discharges through its load and the divider. The disable benches
       cover it, and every case met 3.8 V from the disable edge at every corner (see Disable cases).
   * - S2
     - en_hv, at vdd swing, can neither hold the stage 2 precharge switch off nor turn it on safely.
     - held for the plan, fixed
     - The precharge devices are diode-connected PMOS with the gate on their own output, so they need no
       gate level at all. Covered by the stress bench.
   * - S3
     - The trim row re-trims at each corner, so drift after trim is never measured.
     - held for the plan, fixed, run
     - The model bench chooses each Monte Carlo sample's code once, from its error at code 8 at the
       corner's process, 3.3 V and 27 C, and holds it at the corner's supply and temperature. Largest
       error after trim over 24 samples 0.202, 0.167 and 0.294% at tt, slow_cold and fast_hot
       (CI check, model from the extracted doubler and driver and the other cells' schematics). The planted fault divider_tap_pair_swapped
       raised it to 1.065% at tt (``signoff sim`` of the faulted copy, with the event charge
       still the architecture's budget) and is caught by the row in CI.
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
       for its delay cells alone before. The regulation bench starts from the settled state of its
       corner: every net of the pump and the rail and the output, 80 ns after the last event of a
       regulation cycle of a 7 us run (benches/state, written by make settled-state). The first cycle
       start then comes at 0.8 to 1.1 us, and vmid stays within 4 mV of its level from there on.
     - Regulation bench, clean-clone CI check with the extracted doubler and driver: 30.8, 37.3 and 24.8%
       at tt, slow_cold and fast_hot. Ten of the fifteen mismatch samples settle within the 0.5% and read
       24.7 to 38.1%, every one over 20%. No row judges efficiency under mismatch, open in
       signoff/pending (pump_strength_mismatch).
   * - D5
     - A whole-circuit microsecond cost 240 to 400 s, because phase_gen, the comparator and the shifters
       switched on every clock whether or not an event was granted.
     - serious
     - Clockless phase_gen with 119 transistors, static trim shifters of six transistors, four-clock
       soft-start steps (doc/notes/sim-speed.md).
     - Clean-clone CI check with eight runs at once, on the extracted doubler and driver: 82 to 89 s a
       simulated microsecond in regulation, 160 to 183 s in start-up and stress, 3,450 s for the whole
       check. Still over the plan's 30 s, open in signoff/pending (sim_speed).
   * - D6
     - The efficiency measurement counts the energy that the vmid and vpump reservoirs give up while
       they settle, so it reads high.
     - serious
     - The bench starts settled (D4), and the measurement refuses an efficiency when the energy of vmid's
       12.2 pF or the rail's 40 pF differs between the window's ends by more than 0.5% of the output
       energy. The window must hold four whole regulation cycles, or the measurement fails. The
       quiescent bench starts from the same state with the output just under its threshold.
     - pytest cases of known answers (tests/test_measure.py, tests/test_regulation.py). Regulation bench
       as in D4, every corner within the 0.5%. Quiescent current at tt 22.4 uA (``signoff sim``,
       extracted).
   * - lesser
     - MD's bulk is tied to vout, so its source-to-well junction can forward-bias. The README's doubler
       figures were stale.
     - minor
     - MD's well is switched to the higher of the stage input and output by MDI and MDO, like every
       other switch's. The README's doubler figures are those of the doubler bench after these changes.
     - Doubler bench at tt (``signoff sim``, schematic): reverse charge 3.85%, largest pair 3.32 V, as
       before the change.
   * - start-up
     - At slow_cold with a 3.6 V supply stage 2's reset switch saw 4.94 V from gate to bulk in start-up,
       because its reset node rested near 0 V from the operating point while the input rose, held the
       reset switch on and kept the top from refilling (doc/notes/doubler-reset-node-start-up.md).
     - serious
     - A weak keeper on each reset node (MKa, MKb) from the stage input, gated by its own top, lifts a
       reset node that a low top has left behind.
     - Stress bench at 3.6 V, clean-clone CI check with the extracted doubler and driver: largest pair
       3.726, 3.754 and 3.715 V at tt, slow_cold and fast_hot, all in level shifters and phase_gen.
   * - bench load
     - Before enable the start-up and stress benches' ideal 10 uA source pulled the output below ground
       (-0.24 V at tt and -0.37 V at slow_cold at the operating point of the last CI check), through the
       doublers' junctions, so both benches started from a state that no real load gives.
     - moderate
     - The testbench load is a sink with about 0.1 V of compliance that draws exactly 10 uA above 0.3 V,
       so the regulation figures are unchanged.
     - Start-up bench at slow_cold (``signoff sim``, extracted core): the output rests at 0.077 V before
       enable.
   * - offset run
     - One comparator mismatch run stopped with a time step too small, so signoff voided the
       comparator_offset row (doc/notes/comparator-offset-run-stopped.md).
     - moderate
     - A bisection step had landed within a few uV of the trip point and the latch sat balanced for
       about 5 ns. The bench's tolerance went from reltol=1e-4 to 5e-5.
     - Comparator bench, 30 samples at each corner (``signoff sim``, schematic): every run gives an
       offset, sigma 0.911, 0.864 and 1.545 mV at tt, slow_cold and fast_hot.
   * - Dickson window
     - The Dickson comparison found no operating point from its initial conditions, and ngspice's
       fallback dropped them, so both pumps were still rising through the window and the figure read
       1.53 V (doc/notes/dickson-window-ramp.md).
     - moderate
     - Both outputs start near where they settle, and the gain is printed only when each output moves by
       less than 20 mV between the halves of the window.
     - Dickson bench at slow_cold (``signoff sim``, extracted core): 7.975 V against 5.153 V, 2.82 V.
   * - clock edge
     - No document gave the clk edge that the stress figures assume. Faster edges fail in the clock
       level shifter.
     - moderate
     - The operating conditions require edges of 0.5 ns or slower.
     - Stress row, run with such edges.

Disable cases
-------------

The stress row must also hold when en falls in regulation and rises again. Four benches run the whole
circuit at a 3.6 V supply from a start in regulation (vout 5.99 V, vmid 4.4 V, vpump 2.9 V), drop en at
6.5 us and raise it after 1 us or 30 us, with 10 uA or with no load. For 1 us the clock runs on, and for
30 us it stops from 1 us after en falls to 1 us before it rises. stress.py judges the largest pair from
the disable edge on, in the time off and in the 4.5 us after the re-enable, and prints the pair of the
regulation from 5.5 us for comparison. No row reads these benches, so CI does not run them.
``make disable-cases`` runs all four at the three corners. The first start overstressed the pump before
the disable and was replaced (doc/notes/reenable-bench-start.md).

Each run is ``signoff sim signoff/ullboost.toml CASE --corner CORNER -j 1 --out build/signoff/CASE_CORNER``
on the schematic. A 5 us copy of the 30 us deck at fast_hot first took 231 s, or 46 s of one thread a
simulated microsecond, from which the 12 us runs were expected to take 10 to 15 minutes. They took 758
to 847 s (63 to 71 s a simulated microsecond) with up to eight simulations on the machine. The 41 us
runs took 843 to 1,238 s without load and 1,423 to 1,702 s with 10 uA.

.. list-table::
   :header-rows: 1
   :widths: 20 10 12 12 12 34

   * - Case
     - Corner
     - Regulation before
     - Time off
     - After re-enable
     - Largest pair from the disable edge, result
   * - 1 us off, 10 uA (reenable_short)
     - tt
     - 3.718 V
     - 3.719 V
     - 3.722 V
     - 3.722 V after the re-enable, phase_gen's first delay cell (xgen.xd1.xm3, drain to source), met
   * - 1 us off, 10 uA (reenable_short)
     - slow_cold
     - 3.749 V
     - 3.750 V
     - 3.750 V
     - 3.750 V after the re-enable, toggle 0 level shifter (xls_toggle0.xm5, drain to source), met
   * - 1 us off, 10 uA (reenable_short)
     - fast_hot
     - 3.712 V
     - 3.704 V
     - 3.711 V
     - 3.711 V after the re-enable, phase_gen's first delay cell (xgen.xd1.xm3, drain to source), met
   * - 1 us off, no load (reenable_short_noload)
     - tt
     - 3.695 V
     - 3.718 V
     - 3.695 V
     - 3.718 V while off, toggle 0 level shifter (xls_toggle0.xm5, drain to source), met
   * - 1 us off, no load (reenable_short_noload)
     - slow_cold
     - 3.719 V
     - 3.751 V
     - 3.719 V
     - 3.751 V while off, toggle 1 level shifter (xls_toggle1.xm5, drain to source), met
   * - 1 us off, no load (reenable_short_noload)
     - fast_hot
     - 3.693 V
     - 3.704 V
     - 3.693 V
     - 3.704 V while off, phase_gen pass gate (xgen.xp1.xm2, drain to bulk), met
   * - 30 us off, 10 uA (reenable)
     - fast_hot
     - 3.714 V
     - 3.704 V
     - 3.711 V
     - 3.711 V after the re-enable, phase_gen's first delay cell (xgen.xd1.xm3, drain to source), met.
       The run ends at 41 us with the output at 5.89 V, before the hand-over
   * - 30 us off, no load (reenable_noload)
     - fast_hot
     - 3.693 V
     - 3.704 V
     - 3.710 V
     - 3.710 V after the re-enable, phase_gen's first delay cell (xgen.xd1.xm3, drain to source), met
   * - 30 us off, no load (reenable_noload)
     - tt
     - 3.695 V
     - 3.719 V
     - 3.722 V
     - 3.722 V after the re-enable, phase_gen's first delay cell (xgen.xd1.xm3, drain to source), met
   * - 30 us off, no load (reenable_noload)
     - slow_cold
     - 3.717 V
     - 3.751 V
     - 3.732 V
     - 3.751 V while off, toggle 0 level shifter (xls_toggle0.xm5, drain to source), met
   * - 30 us off, 10 uA (reenable)
     - tt
     - 3.718 V
     - 3.719 V
     - 3.722 V
     - 3.722 V after the re-enable, phase_gen's first delay cell (xgen.xd1.xm3, drain to source), met
   * - 30 us off, 10 uA (reenable)
     - slow_cold
     - 3.750 V
     - 3.751 V
     - 3.751 V
     - 3.751 V after the re-enable, toggle 1 level shifter (xls_toggle1.xm5, drain to source), met

At 10 uA the output fell by 0.09 to 0.13 V before the first event after the 1 us re-enable, and the
soft-start lifted it back. With no load the first events of the run left the output at 6.11 to 6.15 V,
and it fell only 8 to 20 mV a microsecond, so no phase moved after 1 us and neither the disable nor the
1 us re-enable launched an event. Those runs show the idle pairs of a disable alone. After 30 us off
without load the output had fallen to 5.82 to 5.92 V at tt and slow_cold and to 5.57 V at fast_hot,
and with 10 uA to 2.94 to 3.02 V. The soft-start ran again in each. With 10 uA it handed over to
regulation at tt and slow_cold, where the output stood at 6.18 and 6.37 V at 40.5 us, but not by the
end of the run at fast_hot. The largest pairs sit in the level shifters of en and the toggles and in
phase_gen's first delay cell, at most 3.751 V, and none is in the doublers.
