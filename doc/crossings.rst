Crossings
=========

The three corners of the sign-off pair slow transistors with the cold end and the low supply, and fast
transistors with the hot end and the high supply. Each block's own bench was run once more where the
ranges of the specification cross those pairings. Every figure below comes from the schematic with
estimated wire loads, from one ``signoff sim`` run of one bench with one ngspice thread. These runs are
made by hand with ``make crossings`` and are not part of CI, so they gate nothing.

The four crossings and the command of each run (BENCH is the row of the table):

- slow_cold (ss, -40 C, 3.0 V, resistors wcs, MIM bcs), the sign-off corner itself:
  ``signoff sim signoff/ullboost.toml BENCH --corner slow_cold --samples 0 -j 1 --out build/signoff/crossing_slow_cold_BENCH``
- fast_hot at 3.0 V (ff, 125 C, resistors bcs, MIM wcs, vdd_core 1.32 V):
  ``signoff sim signoff/ullboost.toml BENCH --corner fast_hot --at vdd=3.0 --samples 0 -j 1 --out build/signoff/crossing_fast_hot_3v0_BENCH``
- fast_hot_wcs (ff, 125 C, 3.6 V, resistors and MIM wcs, vdd_core 1.32 V):
  ``signoff sim benches/crossings.toml BENCH --corner fast_hot_wcs --samples 0 -j 1 --out build/signoff/crossing_fast_hot_wcs_BENCH``
- slow_cold_bcs (ss, -40 C, 3.0 V, resistors and MIM bcs, vdd_core 1.08 V):
  ``signoff sim benches/crossings.toml BENCH --corner slow_cold_bcs --samples 0 -j 1 --out build/signoff/crossing_slow_cold_bcs_BENCH``

benches/crossings.toml includes the sign-off configuration and adds the two passive crossings as
corners. It lives outside signoff/, because CI runs ``signoff run`` on every configuration there. The
sign-off corners already take the smallest MIM capacitance at slow_cold and the largest at fast_hot, so
the passive crossings differ from their neighbouring corners in the resistors alone. Blocks without a
resistor (phase_gen, delay_cell, level_up) therefore give the same figures at slow_cold_bcs as at
slow_cold, and at fast_hot_wcs as at the fast_hot corner.

The comparator's offset row is a sigma over 30 mismatch samples. At a crossing only the nominal run was
made (``--samples 0``), so its offset is the systematic part alone. comparator_stress and level_up_stress
hold their supply at the stress row's 3.6 V at every corner, and ``signoff sim`` refuses them a vdd of
3.0 V, so they were not run at fast_hot at 3.0 V. Their run at the fast_hot corner is the same
simulation.

Largest pairs are in V and are read at the supply of the crossing. The stress row's 3.8 V applies at a
3.6 V supply, which fast_hot_wcs, comparator_stress and level_up_stress have.

.. list-table::
   :header-rows: 1
   :widths: 13 23 16 16 16 16

   * - Bench
     - Figures and their limits
     - slow_cold
     - fast_hot at 3.0 V
     - fast_hot_wcs
     - slow_cold_bcs
   * - doubler
     - largest pair (3.8 V at 3.6 V), reverse charge of an output switch (5% of an event), vmid minus
       vout (below 0)
     - 3.519 V, 4.44%, -1.58 V
     - 3.155 V, 4.89%, -1.73 V
     - 3.619 V (driver input xmp1p1, drain to gate), 3.90%, -1.69 V
     - 3.298 V, 4.85%, -1.62 V
   * - rail
     - phase margin (row rail_stability, 45 deg), vpump at vfb 0 and 1.2 V, largest pair
     - 63.7 deg, 1.61 and 2.81 V, 2.34 V
     - 71.8 deg, 1.37 and 2.58 V, 2.67 V
     - 74.7 deg, 1.51 and 2.71 V, 3.28 V
     - 65.4 deg, 1.44 and 2.64 V, 2.37 V
   * - phase_gen
     - events, rest_ok, quiet_edges (8, 1, 0), event length, largest pair (3.8 V at 3.6 V)
     - 8, 1, 0, 21.4 ns, 3.097 V
     - 8, 1, 0, 20.4 ns, 3.082 V
     - 8, 1, 0, 20.7 ns, 3.692 V (xd1.xm6, drain to source)
     - 8, 1, 0, 21.4 ns, 3.097 V
   * - delay_cell
     - delay (rise, fall), charge a cycle, no limit
     - 4.12 (4.27, 3.98) ns, 195 fC
     - 3.95 (4.15, 3.74) ns, 249 fC
     - 3.99 (4.17, 3.82) ns, 350 fC
     - 4.12 (4.27, 3.98) ns, 195 fC
   * - comparator
     - decision time (10 ns budget), nominal offset, clocked supply current
     - 6.35 ns, 0.025 mV, 6.34 uA
     - 4.61 ns, 0.282 mV, 7.39 uA
     - 3.96 ns, 0.342 mV, 8.34 uA
     - 3.88 ns, 0.180 mV, 6.24 uA
   * - divider
     - trim step (0.4%), trim range, divider current, vfb error 50 ns after a 50 mV step (5%)
     - 0.397%, -3.18 to +2.78%, 0.81 uA, -4.56%
     - 0.405%, -3.24 to +2.83%, 1.97 uA, +2.97%
     - 0.397%, -3.18 to +2.78%, 1.19 uA, +3.01%
     - 0.405%, -3.24 to +2.83%, 1.35 uA, -4.96%
   * - level_up
     - up and down shifter delay, no limit
     - 1.98 and 1.47 ns
     - 1.15 and 0.68 ns
     - 1.11 and 0.69 ns
     - 1.98 and 1.47 ns
   * - level_static
     - slowest edge of bit 0, largest tap error, no limit
     - 4.78 ns, 0.001 mV
     - 2.08 ns, 0.008 mV
     - 2.17 ns, 0.009 mV
     - 4.75 ns, 0.001 mV
   * - comparator_stress
     - wrong decisions (0), largest pair at 3.6 V (3.8 V)
     - 0, 3.690 V
     - not run, supply fixed at 3.6 V
     - 0, 3.690 V
     - 0, 3.690 V
   * - level_up_stress
     - largest pair at 3.6 V (3.8 V)
     - 3.693 V
     - not run, supply fixed at 3.6 V
     - 3.638 V
     - 3.693 V

Every block works at every crossing, and no figure misses its limit. The trim step of 0.4% is the
specification's. The other limits without a row come from the design review (reverse charge, vmid under
vout, the rest state of phase_gen) and from the design notes (the comparator's 10 ns decision budget,
the divider's compensation). Two figures come close. The doubler's reverse charge reaches 4.89% at
fast_hot at 3.0 V, 0.11 percentage points under its limit. The divider's vfb error
50 ns after a step is -4.96% at slow_cold_bcs. The largest pair at a 3.6 V supply is 3.693 V or less in
every block at every crossing.
