# Comparator kickback into vfb and vref

The first latch inputs (w=2 l=1, and a 0.6 MOhm load) kicked the preamplifier outputs by 0.5 V at each edge of clk_hv, and the inputs vfb and vref by 30 mV to 75 mV for about a nanosecond.
The channel charge of the latch input pair appears and disappears on the high-impedance preamplifier outputs, and the input pair couples it onto vfb and vref through its gate to drain capacitance.
The latch input pair and the load were resized several times for offset. In the final cell vfb and vref move by up to 40 mV for about 1 ns after each edge and come back to within 1 mV after 20 ns, well before the next decision.
