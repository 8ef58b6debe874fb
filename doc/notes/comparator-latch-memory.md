# Comparator decisions that depended on the held state

With the SR latch of two NOR gates driven straight from the StrongARM outputs, a constant input 0.4 mV above the trip point gave decisions that alternated from one clock to the next.
The NOR inputs load the two latch outputs with different Miller capacitance, depending on which state the SR latch holds, so each decision favoured the opposite of the last one.
Each latch output now drives a small inverter, whose input sees the same load on both sides at every decision, and the SR latch is made of NAND gates that hold while both inverted inputs are high.
