from schematic import Cell

cell = Cell("comparator", [("vfb", "in"), ("vref", "in"), ("clk_hv", "in"), ("nbias", "in"), ("cmp", "out"),
                           ("vdd", "inout"), ("vss", "inout")])
cell.note("decides on the falling edge of clk_hv and resets while it is high, cmp = 1 when vfb > vref")
cell.note("the sr latch holds cmp from one decision to the next")

# bias, 1 ua mirrored to a 2 ua tail
cell.nmos("M1", d="mirror", g="nbias", s="vss", b="vss", w=1, l=4, why="bias unit, 1 ua")
cell.pmos("M2", d="mirror", g="mirror", s="vdd", b="vdd", w=2, l=4, why="mirror diode, long for matching")
cell.pmos("M3", d="tail", g="mirror", s="vdd", b="vdd", w=2, l=4, why="tail unit, 1 ua")
cell.pmos("M4", d="tail", g="mirror", s="vdd", b="vdd", w=2, l=4, why="tail unit, 1 ua")

# preamplifier, vfb above vref pulls amp_fb below amp_ref
cell.pmos("M5", d="amp_fb", g="vfb", s="tail", b="tail", w=30, l=2, why="input pair, 60 um2, 0.8 mv sigma, weak inversion")
cell.pmos("M6", d="amp_ref", g="vref", s="tail", b="tail", w=30, l=2, why="input pair, 60 um2, 0.8 mv sigma, weak inversion")
cell.rhigh("R1", "amp_fb", "vss", w=0.5, l=368, why="load, 1.2 mohm, gain about 20 at tt")
cell.rhigh("R2", "amp_ref", "vss", w=0.5, l=368, why="load, 1.2 mohm, gain about 20 at tt")

# clamps, with vfb far from vref the low output would rest at vss and the latch kick would take it below
cell.nmos("M40", d="vdd", g="vref", s="amp_fb", b="vss", w=0.3, l=1, why="clamp, off near balance, holds a low output above vss")
cell.nmos("M41", d="vdd", g="vref", s="amp_ref", b="vss", w=0.3, l=1, why="clamp, off near balance, holds a low output above vss")

# strobe sequencing, the tail turns on only once the reset switches are fully off
cell.pmos("M7", d="clock_b", g="clk_hv", s="vdd", b="vdd", w=0.6, l=0.4, why="light load on clk_hv")
cell.nmos("M8", d="clock_b", g="clk_hv", s="vss", b="vss", w=0.3, l=0.45, why="light load on clk_hv")
cell.pmos("M9", d="strobe", g="clock_b", s="vdd", b="vdd", w=0.6, l=1.5, why="long, slow strobe rise keeps the latch outputs above -0.1 v")
cell.nmos("M10", d="strobe", g="clock_b", s="vss", b="vss", w=0.3, l=0.45, why="with C1, edges of about 0.5 ns")
cell.pmos("M11", d="strobe_b", g="strobe", s="vdd", b="vdd", w=0.4, l=1, why="weak, rises once strobe is near zero")
cell.nmos("M12", d="strobe_b", g="strobe", s="vss", b="vss", w=0.6, l=0.45, why="stronger, threshold near the nmos threshold")
cell.pmos("M13", d="tail_gate", g="strobe_b", s="vdd", b="vdd", w=2, l=0.4, why="drives the latch tail, loads strobe_b")
cell.nmos("M14", d="tail_gate", g="strobe_b", s="vss", b="vss", w=1, l=1, why="long, the tail turns on over about 0.2 ns")

# strongarm latch, pmos input, reset low while strobe is high
cell.pmos("M15", d="latch_tail", g="tail_gate", s="vdd", b="vdd", w=1, l=1, why="weak tail, low input overdrive, low latch offset")
cell.pmos("M16", d="node_fb", g="amp_fb", s="latch_tail", b="vdd", w=4, l=0.5, why="latch input, 2 um2, body effect lowers its overdrive")
cell.pmos("M17", d="node_ref", g="amp_ref", s="latch_tail", b="vdd", w=4, l=0.5, why="latch input, 2 um2, body effect lowers its overdrive")
cell.pmos("M18", d="out_fb", g="out_ref", s="node_fb", b="node_fb", w=1, l=0.5, why="regeneration pair, small coupling, own well")
cell.pmos("M19", d="out_ref", g="out_fb", s="node_ref", b="node_ref", w=1, l=0.5, why="regeneration pair, small coupling, own well")
cell.nmos("M20", d="out_fb", g="out_ref", s="vss", b="vss", w=1, l=0.5, why="regeneration pair, small coupling")
cell.nmos("M21", d="out_ref", g="out_fb", s="vss", b="vss", w=1, l=0.5, why="regeneration pair, small coupling")
cell.nmos("M22", d="out_fb", g="strobe", s="vss", b="vss", w=0.3, l=0.45, why="reset switch, minimum, little charge injection")
cell.nmos("M23", d="out_ref", g="strobe", s="vss", b="vss", w=0.3, l=0.45, why="reset switch, minimum, little charge injection")
cell.nmos("M24", d="node_fb", g="strobe", s="vss", b="vss", w=0.3, l=0.45, why="reset switch, minimum, little charge injection")
cell.nmos("M25", d="node_ref", g="strobe", s="vss", b="vss", w=0.3, l=0.45, why="reset switch, minimum, little charge injection")

# buffers, equal loads on the latch outputs whatever the held state
cell.pmos("M26", d="set_b", g="out_fb", s="vdd", b="vdd", w=0.6, l=0.4, why="buffer, light latch load")
cell.nmos("M27", d="set_b", g="out_fb", s="vss", b="vss", w=0.3, l=0.45, why="buffer, light latch load")
cell.pmos("M28", d="reset_b", g="out_ref", s="vdd", b="vdd", w=0.6, l=0.4, why="buffer, light latch load")
cell.nmos("M29", d="reset_b", g="out_ref", s="vss", b="vss", w=0.3, l=0.45, why="buffer, light latch load")

# sr latch of two nand gates, set by out_fb, holds while both inputs are high
cell.pmos("M30", d="state", g="set_b", s="vdd", b="vdd", w=0.6, l=0.4, why="nand pull-up, minimum length")
cell.pmos("M31", d="state", g="state_b", s="vdd", b="vdd", w=0.6, l=0.4, why="nand pull-up, minimum length")
cell.nmos("M32", d="set_stack", g="set_b", s="vss", b="vss", w=0.6, l=0.45, why="nand pull-down, stacked")
cell.nmos("M33", d="state", g="state_b", s="set_stack", b="vss", w=0.6, l=0.45, why="nand pull-down, stacked")
cell.pmos("M34", d="state_b", g="reset_b", s="vdd", b="vdd", w=0.6, l=0.4, why="nand pull-up, minimum length")
cell.pmos("M35", d="state_b", g="state", s="vdd", b="vdd", w=0.6, l=0.4, why="nand pull-up, minimum length")
cell.nmos("M36", d="reset_stack", g="reset_b", s="vss", b="vss", w=0.6, l=0.45, why="nand pull-down, stacked")
cell.nmos("M37", d="state_b", g="state", s="reset_stack", b="vss", w=0.6, l=0.45, why="nand pull-down, stacked")

# output inverter
cell.pmos("M38", d="cmp", g="state_b", s="vdd", b="vdd", w=1, l=0.4, why="drives level_down and wire")
cell.nmos("M39", d="cmp", g="state_b", s="vss", b="vss", w=0.5, l=0.45, why="drives level_down and wire")

# edge control, fast edges on light nodes overshoot the rails by up to 0.3 v at fast_hot without these
cell.mim("C1", "strobe", "vss", w=3.6, l=3.6, why="slows strobe, less injection and coupling")
cell.mim("C2", "out_fb", "vss", w=2.2, l=2.2, why="holds out_fb against coupling at reset, matched")
cell.mim("C3", "out_ref", "vss", w=2.2, l=2.2, why="holds out_ref against coupling at reset, matched")
cell.mim("C11", "node_fb", "vss", w=2, l=2, why="holds node_fb above -0.1 v as the tail turns on, matched")
cell.mim("C12", "node_ref", "vss", w=2, l=2, why="holds node_ref above -0.1 v as the tail turns on, matched")
cell.mim("C4", "state", "vss", w=2.5, l=2.5, why="holds state against coupling")
cell.mim("C5", "state_b", "vss", w=2.5, l=2.5, why="holds state_b against coupling")
cell.mim("C6", "set_stack", "vss", w=3, l=3, why="holds the stack node within 0.1 v of vss once both devices are off")
cell.mim("C7", "reset_stack", "vss", w=3, l=3, why="holds the stack node within 0.1 v of vss once both devices are off")

cell.wire("C8", "amp_fb", "vss", "2f")
cell.wire("C9", "amp_ref", "vss", "2f")
cell.wire("C10", "cmp", "vss", "5f")
