# Offset bench reading vfb and vref inside a kick

The first offset bench averaged vfb and vref over the last 40 ns of the clock high phase, and reported a systematic offset of -0.5 mV to -1.1 mV over the corners.
That window starts at the rising edge of clk_hv, so it held the kickback transient of both inputs but not the opposite one at the falling edge.
The gates draw no charge over a whole clock period, so the bench now averages both inputs over exactly one period, which gives their DC values. The systematic offset is now 0.06 mV to 0.27 mV.
