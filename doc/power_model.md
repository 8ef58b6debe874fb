# Power model

The power model (model/power.py) predicts the supply current and the efficiency of ullboost against its load. It follows the practical power model of Ismail, *High-Voltage Generation and Drive in Low-Voltage CMOS Technology*, section 5.3.2, adapted to a regulated pump that fires one event on a granted clock rather than on every clock. Its parameters come from short block simulations at the same corner (benches/pump_blocks.py), never from the whole circuit.

## Relations

An event delivers a charge that falls linearly with the output, q_event = (V_oc - V_out) / (R_out f_clock), so two pump runs at different output levels give R_out and V_oc. In regulation the events come at f_event = I_out / q_event, where I_out is the load plus the divider current plus the small reverse current that the idle pump takes from vout. At most one event fires on a clock. Above the load at which one event a clock just holds 6.0 V, every clock fires and the output falls to V_oc - I_out R_out. The model keeps the rail at its regulated level there, while in the circuit vpump follows vfb down, so the circuit's output falls faster than the model's.

Each coulomb at vout draws three from vpump (stage 1 takes its input and its plates from vpump, stage 2 its plates), and the rail passes them from vdd. The supply current is

    I_dd = 3 I_out + f_event Q_x + f_clock (Q_cmp + Q_shift) + I_static

where Q_x is the charge from vdd per event beyond the ratio three (bottom and top plates, gates and drivers through the rail, phase_gen and the toggle shifters), Q_cmp and Q_shift are what the comparator and the clock's level shifter take on every clock, and I_static is the static current of every block with the 1 uA bias source. The efficiency is eta = V_out I_load / (V_dd I_dd). With no losses it is V_out / (3 V_dd).

The same result can be written in the two-factor form of equations 5.25 and 5.43, with the per-event loss kappa = Q_x / (3 q_event) in the first factor and the load-independent loss in place of alpha_o I_o. Above saturation the form is exactly equation 5.25, so the load of highest efficiency is the larger of the saturation load and equation 5.29.

## Parameters

| Symbol | Name | Block simulation |
|---|---|---|
| q_event | charge per event at 6.0 V | pump, phase_gen, toggle shifters and rail, vout held at 6.0 V, vfb at 1.2 V |
| q_event_low | charge per event at 5.6 V | the same at 5.6 V |
| R_out, V_oc | output resistance, open-circuit output | from the two levels |
| Q_rail | rail charge per event, Q_plate = Q_rail - 3 q_event | pump run at 6.0 V |
| Q_gen, Q_toggle | phase_gen and toggle shifter charge per event | pump run at 6.0 V |
| Q_cmp, Q_shift | comparator and clock shifter charge per clock | clock shifter, comparator, divider and static shifters, vout at 6.0 V |
| I_div | divider current from vout | the same |
| alpha_1, alpha_2 | plate charge over 2 C_fly V_pump, top-plate ratio from V_oc | derived |

The pump runs start from the settled state of the corner in benches/state, with four events one a clock to settle, four measured events and three idle clocks. Charges are read beyond the idle flow, and the rail's charge is taken back to steady state with the change of the rail's 40 pF and of vmid's 12.2 pF over the measured events.

## Agreement with the transistors

The `model_agreement` bench runs the block simulations and then the regulation bench's own deck and measurement at the corner. At tt (`signoff sim signoff/ullboost.toml model_agreement --corner tt`, doubler and driver extracted, other cells schematic) it gave these figures.

| Figure | Model | Transistors |
|---|---|---|
| efficiency at 10 uA | 31.38% | 30.82% |
| supply current | 57.95 uA | 59.47 uA |
| rail and pump | 45.42 uA | 46.44 uA |
| phase generator | 2.51 uA | 2.67 uA |
| comparator and divider | 7.01 uA | 7.33 uA |
| level shifters | 2.00 uA | 2.03 uA |
| events per us | 1.76 | 1.89 |

The model's events carry 6.42 pC, while the regulation run's event rate gives 5.97 pC. In the block runs the events come one a clock, so vpump stands about 20 mV and vmid about 30 mV higher at each event than between the isolated events of regulation, and vout is held at 6.0 V where regulation fires at about 5.985 V. Fewer, larger events cost the model about 0.35 uA of per-event charge in the rail group. The comparator group is 0.3 uA under the whole circuit's. The row judges tt alone. The same bench at the other two corners (one `signoff sim` each, same netlists) gave these figures.

| Corner | Model | Transistors | Difference |
|---|---|---|---|
| tt | 31.38% | 30.82% | 0.55 pp |
| slow_cold | 38.05% | 37.29% | 0.76 pp |
| fast_hot | 25.13% | 24.79% | 0.34 pp |

The block simulations take about 52 s of one thread at each corner and the whole circuit 195 to 220 s.

The model's other parameters at tt are R_out 24.9 kOhm, V_oc 7.60 V, Q_plate 2.70 pC, Q_gen 1.43 pC, Q_cmp 0.39 pC, Q_shift 0.18 pC, a static rail current of 6.75 uA, a comparator static current of 3.08 uA and I_div 1.18 uA.
