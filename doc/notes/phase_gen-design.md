# phase_gen

phase_gen turns each granted clock edge into one pumping event, a fixed sequence of the six phases that drive both doublers through the driver. All devices are sg13_hv on vdd, and the logic is static CMOS. The cells are cells/phase_gen.py, cells/delay_cell.py and the small logic cells cells/pg_*.py.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk_hv | input | 10 MHz clock at vdd swing |
| grant0_hv | input | grants the event after a rising edge |
| grant1_hv | input | grants the event after a falling edge |
| en_hv | input | synchronised enable |
| nbias | input | gate voltage of the 1 uA bias diode |
| p1 | output | bottom plate of side a |
| p2 | output | bottom plate of side b |
| p3 | output | boosted gate of the side a input switch, 1 is off |
| p4 | output | boosted gate of the side b input switch, 1 is off |
| p5 | output | gate reset strobe of side a, idles at 1 |
| p6 | output | gate reset strobe of side b, idles at 1 |
| vdd, vss | supply | 3.0 to 3.6 V |

## Launch

One delay cell delays clk_hv by about 4 ns into clk_d, so grants that the controller registers on a rising edge are set up before the flops sample them. A side bit s is the exclusive OR of two flops, one clocked on the rising and one on the falling edge of clk_d. While en_hv is high each flop toggles when its grant is high, so each granted edge toggles s once. While en_hv is low the falling-edge flop holds and the rising-edge flop copies it, so s returns to 0 at the next rising edge at most, and every phase then rests at a rail. An event that has started always completes, because the delay chain runs from s alone.

## Phases

Five delay cells give delayed copies s1 to s5 of s0 = s, each one delay later.

| Phase | Function | Rest |
|---|---|---|
| p3 | s0 or s5 | 0 |
| p1 | s1 or s2 | 0 |
| p2 | not (s1 and s2) | 1 |
| p4 | not (s0 and s5) | 1 |
| p5 | not (not s3 and s4) | 1 |
| p6 | not (s3 and not s4) | 1 |

When s rises, p3 rises first, p1 rises one delay later and p2 falls one delay after that, so the rising plate leads by one delay. p6 pulses low for one delay starting at the third delay, and p4 falls at the fifth, one delay after the strobe has ended. A falling s gives the mirror sequence on the other side. The boosted gates are never both low, and every output changes from one input of its gate at a time, so no phase can glitch.

## Delay cell

delay_cell has two current-starved ramps in series. The first delays the falling input edge and the second the rising one. Each discharges a node that carries 2.2 fF of cap_cmim through a switch and one 1 uA bias unit (w=1u l=4u, source at vss), and a PMOS reads it a threshold below vdd; the reader's NMOS takes the signal that starts the ramp, so no current crosses the reader (see efficiency-fast-hot). There is no regenerative node, which the simulator needs (see phase_gen-delay-regeneration).

## Results

Schematic, benches/phase_gen.sp with benches/phase_gen_measure.py, each phase loaded by a driver input inverter on 2.4 V and 10 fF, with estimated wire loads in every cell. The run starts from zero (uic) with en_hv low for 1 us. Run with signoff sim at each corner after the reader change: at tt the delay is 4.24 ns, the launch delay 5.5 to 6.3 ns and an event 22.3 ns; the gate gap is 18.2 ns, the plate overlap 3.58 ns and the strobe 3.74 ns. All eight events come out, the phases rest at their rails, and the idle current is 3.8 uA (5.0 uA at fast_hot, 2.9 uA at slow_cold). Before the change the idle current at tt was 12.4 uA.

The bench grants eight events, including the one back to rest after en_hv falls inside an event. idd_ua is the mean supply current over five clocks with en_hv low, so it holds the switching of the launch delay cell and the flop clocks.
