ullboost
========

Regulated 6.0 V bias charge pump, IHP SG13G2
--------------------------------------------

ullboost supplies the 6.0 V bias of capacitive MEMS gyroscope and accelerometer front ends. It runs
from a 3.0 to 3.6 V supply over -40 to 125 C, is built on sg13_hv devices and drives a 100 pF load
that draws 10 uA. The output comes from two cascaded all-PMOS six-phase voltage doublers after
Ismail, "High-Voltage Generation and Drive in Low-Voltage CMOS Technology", section 4.3.2. Each
gate of a doubler reaches its level in two steps of one rail swing, so no pair of terminals sees much
more than the supply. The doublers are fed from a regulated pump rail (vpump), not from vdd, which
keeps the drop across each stage and the stress on its switches small.

A clocked comparator compares a trimmed fifth of the output (vfb) with the 1.2 V reference, and a
synchronous controller in the 1.2 V core domain grants pumping events clock by clock. A 4-bit static
trim moves the divider tap in 0.4% steps, and code 8 is the mid code.

Every figure in this datasheet comes from the clean-clone CI check of this release, that is
``signoff run signoff/ullboost.toml`` as run by ``.ci/run`` in a fresh clone, unless its caption
names another run. Each figure states whether it comes from the model, from the schematic or from the
extracted layout. The whole-circuit benches (regulation, quiescent, start-up, stress and Dickson)
simulate the doubler and the driver from their capacitance extraction and every other cell from its
schematic with estimated wire loads. The rail bench loads the rail with the extracted driver.

Block diagram
-------------

.. code-block:: text

    core domain (vdd_core)          |  pump domain (vdd)
                                    |
    clk ──────┬────────────────────►|─ level_up ─ clk_hv ───────────────────────────────► comparator strobe
              ▼                     |
    en ──► ullboost_ctrl ─toggle───►|─ level_up ──────► phase_gen ─► driver ─► doubler ─vmid─► doubler ─┬─► vout
              ▲    ├─ en_sync──────►|─ level_up ─ en_hv ──┘            │ vpump                 (stage 2) │  100 pF
              │    └─► ready        |                                 rail ◄── vref, vfb                │  10 uA
              └──── cmp_core ◄──────|─ level_down ◄─ comparator ◄─ vfb ◄─────── divider ◄──────────────┘
    trim[3:0] ─────────────────────►|─ level_static ───────────────────────────► divider taps

The blocks of the pump domain are:

- phase_gen, which turns each change of the two event toggles into one six-phase event;
- the driver, with the bottom-plate and gate-boost inverters, powered from vpump;
- two doubler stages with cap_cmim fly capacitors, joined by a 12.2 pF reservoir on vmid;
- the rail, which regulates vpump from vref and vfb;
- the rhigh divider with its trim taps, and the comparator (resistively loaded preamplifier ahead of a
  StrongARM latch);
- the level shifters between the two domains.

Operation
---------

Enable and soft-start
~~~~~~~~~~~~~~~~~~~~~

en is asynchronous. The controller synchronises it to clk and passes it on as en_sync, which the
level shifter brings to the pump domain as en_hv. After en rises the controller runs a soft-start.
It grants events on 25, 50, 75 and then 100% of the clocks, four clocks a step, as long as the
comparator reports the output low. An allowed clock gets its rising-edge event and, unless the clock
before it had one, its falling-edge event. The first decision that reports the output high ends the
soft-start, and the controller asserts ready on the edge that samples it and grants nothing on that
edge. Up to two events granted on older decisions still launch after the last low decision, so the
output overshoots its final value by 24 mV at tt, 104 mV at slow_cold and 20 mV at fast_hot (start-up
bench, schematic with the doubler and driver extracted, CI check).

During start-up vfb is low, so the rail holds vpump low as well, and the first events move little
charge and stress nothing. vpump rises with the output until it reaches its regulation level.

Regulation
~~~~~~~~~~

The comparator samples vfb against vref on each falling clock edge, and the controller reads its
decision on the next rising edge. In regulation the controller grants at most one event a clock, and
only on a low decision. A granted event flips toggle[0] on a rising or toggle[1] on a falling edge,
and phase_gen runs one event on every change of their exclusive OR. An event moves both doublers by
half a cycle. phase_gen has no clock, so a clock that grants nothing moves only
the comparator and the clock's level shifter.

Within an event the input switch of the rising side turns off first, then its bottom plate rises and
then the other bottom plate falls. The bottom plates overlap, so the output switches cannot conduct
backwards. The gate of the falling side's input switch is reset to the stage input by a narrow strobe
and then boosted one rail step below it.

The rail regulates vpump to vref + vfb plus an offset of about 0.3 V, set by a 0.25 uA sink in the
rail, because the doublers' gate reset needs a rail near two thresholds at slow_cold. The rail bench
of the CI check (schematic, driver extracted) gave vpump of 1.50 V at vfb = 0 and 2.70 V at 1.2 V at
tt. The drivers and the input of stage 1 run from vpump, so the open-circuit output is about three
times vpump at every supply.

Disable
~~~~~~~

When en falls the controller grants no further event. If the two toggles differ it squares them with
one last event, and then it drops en_sync and ready. phase_gen then rests with every phase at a rail,
and the doublers hold their charge. vout discharges through its load and the divider, and a
diode-connected PMOS from the input to the output of each stage keeps vmid within a threshold of
vout while it does.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 16 58

   * - Port
     - Direction
     - Domain
     - Description
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V
     - pump supply and ground
   * - vdd_core
     - supply
     - 1.08 to 1.32 V
     - supply of the controller and of the low side of the level shifters
   * - clk
     - input
     - core
     - 10 MHz clock, edges of 0.5 ns or slower (see Operating conditions)
   * - en
     - input
     - core
     - enable, asynchronous to clk
   * - trim[3:0]
     - input
     - core
     - static trim code of the divider, 8 is the mid code
   * - vref
     - input
     - analog
     - 1.2 V reference from a 10 kOhm source
   * - ibias
     - input
     - analog
     - 1 uA bias current, drawn from vdd by the source
   * - vout
     - output
     - 6.0 V
     - regulated output
   * - ready
     - output
     - core
     - asserted when soft-start has ended and the output is in regulation

The netlist spice/ullboost.spice holds the subcircuit ullboost with these ports. It also holds
ullboost_core, which brings out a separate supply pin for each group of blocks (rail and pump, phase
generator, comparator and divider, level shifters) so that a testbench can meter them apart.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Value
   * - Supply vdd
     - 3.0 to 3.6 V, 3.3 V typical
   * - Core supply vdd_core
     - 1.08 to 1.32 V, 1.2 V typical
   * - Temperature
     - -40 to 125 C, 27 C typical
   * - Clock clk
     - 10 MHz. Rise and fall times at the pin must be 0.5 ns or longer, as in the testbenches, which
       drive clk from a source with 0.5 ns edges through 200 Ohm. A faster edge, such as a core buffer
       driving the pin directly, fails the specification's 3.8 V stress limit in the clock level
       shifter at a 3.6 V supply.
   * - Reference vref
     - 1.2 V through 10 kOhm
   * - Bias current ibias
     - 1 uA
   * - Load
     - 100 pF with 10 uA

The specification's rows are judged at three corners, which span the supply and temperature range.

.. list-table::
   :header-rows: 1
   :widths: 16 12 10 12 14 12 24

   * - Corner
     - Process
     - vdd
     - Temperature
     - vdd_core
     - Resistors
     - MIM capacitors
   * - tt
     - tt
     - 3.3 V
     - 27 C
     - 1.2 V
     - typical
     - typical
   * - slow_cold
     - ss
     - 3.0 V
     - -40 C
     - 1.08 V
     - wcs
     - bcs (smallest)
   * - fast_hot
     - ff
     - 3.6 V
     - 125 C
     - 1.32 V
     - bcs
     - wcs (largest)

The stress row holds the supply at 3.6 V at every corner. slow_cold takes the smallest MIM capacitance,
so the pump is weakest where the supply is lowest, and fast_hot takes the largest, so each event moves
the most charge.

Electrical characteristics
--------------------------

The table is generated from the values file of the CI check by tools/datasheet.py. Min and Max are the
least and greatest figure over the corners at which the specification judges the row, with the corner
in parentheses, and Typ is the figure at tt. For the rows under mismatch each corner gives a range
over its samples. The Netlist column says what was simulated, and "schematic, doubler and driver
extracted" marks a whole-circuit bench. The model's rows come from the Python model.

.. include:: datasheet_characteristics.rst

Waveforms
---------

.. figure:: plots/startup_tt.png
   :alt: vout, vpump and ready after en rises, tt

   Start-up into 100 pF and 10 uA at tt, en rising at 1 us. Start-up bench, schematic with the
   doubler and driver extracted, clean-clone CI check.

vpump starts low and rises with the output during soft-start. ready rises at the hand-over, and
the output then settles from its overshoot within the start-up time of the table.

.. figure:: plots/regulation_tt.png
   :alt: vout and the two bottom plates in regulation, tt

   Output ripple and the two bottom plates of stage 1 in regulation at tt, 10 uA. Regulation bench,
   schematic with the doubler and driver extracted, clean-clone CI check.

The regulation bench starts from the settled state of its corner. Each event raises the output by one
step, and the load draws it down until the comparator grants the next event. The bottom plates swing
between 0 and vpump.

Model
-----

The Python model gives the efficiency against load at each corner, the output error from divider
mismatch and comparator offset before and after trim, and an estimate of the output noise from
``.noise``. Its parameters come from block simulations that the model bench runs at the same corner.

.. figure:: plots/efficiency_load.png
   :alt: efficiency against load current, model curves and transistor points

   Efficiency against load. The lines are the model at each corner (model bench, clean-clone CI
   check). The dots are the whole circuit at 10 uA (regulation bench, schematic with the doubler and
   driver extracted, same run), and the cross is the transistor point of the model's agreement bench at
   tt.

.. figure:: plots/output_error.png
   :alt: histograms of the output error before and after trim

   Output error of the model's Monte Carlo samples at every corner, at mid code before trim and after
   trim. Each sample keeps the code chosen for it at 3.3 V and 27 C. The dashed lines are the
   specification's limits. Model bench, clean-clone CI check.

The model bench draws 24 mismatch samples of the divider and the comparator at each corner. The code of
each sample is chosen as production test would choose it, from the output error at code 8 at 3.3 V and
27 C and the nominal step of -0.4% a code, and it is then held at the corner's supply and temperature.
Every sample of the CI check lies within 0.5% after trim at every corner, with codes 8 to 10. The output
noise is 0.55 mV rms at tt, 0.38 mV at slow_cold and 0.96 mV at fast_hot (CI check, model). It is an
estimate from ``.noise`` of the divider, the comparator's preamplifier and the rail, referred to the
output, because ngspice has no periodic noise analysis.

Layout
------

The doubler and the driver are drawn in Magic. Each half of the doubler and each channel of the driver
mirrors its partner about the cell's vertical axis, and every PMOS has its own well and guard ring tied
to its bulk net. Each fly capacitor is made of nine 21 um MIM units. Both cells passed DRC and LVS in
the CI check and are extracted with capacitance only. The pictures below are drawn from the layouts by layout/plot.py.

.. figure:: plots/doubler_layout.png
   :alt: doubler layout

   Doubler stage, drawn layout.

.. figure:: plots/driver_layout.png
   :alt: driver layout

   Driver, drawn layout.

Open items
----------

Every binding row of the specification is met in this release. The open-item list of the release
(signoff/pending) also records these:

- A regulation run under mismatch starts from its corner's nominal settled state, so a sample whose
  reservoirs settle elsewhere gets no efficiency. No row judges efficiency under mismatch.
- The re-enable after 30 us off with 10 uA at fast_hot ends before the hand-over, so its terminal pairs
  after the hand-over are not covered. These disable cases run outside CI.
- A whole-circuit microsecond costs more than the 30 s of one thread that the plan aims at.

The efficiency misses the 30% stretch at fast_hot. Stretch rows gate nothing.
