# delay_cell: regenerative ramp ends and the simulator

The first delay_cell ended each ramp with a regenerative detector, an NMOS that the detector's own output
turned on to pull the tail down. In the whole circuit, with the transient truncation tolerance that
ngspice uses without XSPICE devices, every run that held phase_gen together with the rail stopped with
"timestep too small". The last points before each stop showed a detector of the launch delay chain
switching. Each part alone ran at that tolerance.

The cell now has two plain starved discharges, each read by a plain inverter at mid-rail, with 2.2 fF of
cap_cmim on each ramp so that the delay rests less on gate loads. Rise and fall delays agree within 5%
(delay_cell bench: 4.15 and 3.96 ns at tt, 3.57 and 3.36 ns at slow_cold, 4.80 and 4.64 ns at fast_hot).
The readers draw crowbar current on the slow ramps, so phase_gen's idle current rose from 4.0 to 11.5 uA
at tt (phase_gen bench). The whole-circuit runs still need the tighter tolerance that the controller's
XSPICE bridges impose, so the Dickson deck, which has no controller, sets trtol=1 itself.
