from schematic import Cell

cell = Cell("delay_cell", [("in", "in"), ("in_b", "out"), ("out", "out"), ("nbias", "in"), ("vdd", "inout"), ("vss", "inout")])
cell.note("each edge is delayed by one starved discharge at 1 uA, with no regenerative node")
cell.note("each ramp is read by a PMOS alone; the reader's NMOS takes the ramp's own precharge signal,")
cell.note("so no current flows from vdd to ground while a ramp crosses")

# input buffer
cell.pmos("M1", d="in_b", g="in", s="vdd", b="vdd", w=0.6, l=0.45, why="sharp edge for the first ramp; in_b also serves the phase logic as the input's complement")
cell.nmos("M2", d="in_b", g="in", s="vss", b="vss", w=0.6, l=0.45, why="fast falling edge, so the precharge starts before the reader kicks the first ramp below vss")

# first ramp, delays the falling input edge
cell.pmos("M3", d="ramp_a", g="in_b", s="vdd", b="vdd", w=0.3, l=0.45, why="fast precharge of the ramp node")
cell.nmos("M4", d="ramp_a", g="in_b", s="tail_a", b="vss", w=0.3, l=0.45, why="switch above the bias units")
cell.nmos("M5", d="tail_a", g="nbias", s="vss", b="vss", w=1, l=4, m=1, why="one unit, 1 uA sets the ramp")
cell.mim("C1", "ramp_a", "vss", w=1.2, l=1.3, why="2.3 fF, with the reader gate sets a 4 ns delay at 1 uA")
cell.pmos("M6", d="read_a", g="ramp_a", s="vdd", b="vdd", w=1.2, l=0.45, why="reads the ramp at a PMOS threshold below vdd")
cell.nmos("M7", d="read_a", g="in", s="vss", b="vss", w=0.3, l=0.45, why="off before the ramp starts, so no crowbar current; minimum width kicks read_a least below vss")
cell.pmos("M8", d="read_a_b", g="read_a", s="vdd", b="vdd", w=0.6, l=0.45, why="sharp edge for the second ramp")
cell.nmos("M9", d="read_a_b", g="read_a", s="vss", b="vss", w=0.3, l=0.45, why="minimum hv device")

# second ramp, delays the rising input edge
cell.pmos("M10", d="ramp_b", g="read_a_b", s="vdd", b="vdd", w=0.3, l=0.45, why="fast precharge of the ramp node")
cell.nmos("M11", d="ramp_b", g="read_a_b", s="tail_b", b="vss", w=0.3, l=0.45, why="switch above the bias units")
cell.nmos("M12", d="tail_b", g="nbias", s="vss", b="vss", w=1, l=4, m=1, why="one unit, 1 uA sets the ramp")
cell.mim("C2", "ramp_b", "vss", w=1.14, l=1.14, why="2.0 fF, smallest MIM; the second ramp is read by a loaded output, so it is the smaller")
cell.pmos("M13", d="out", g="ramp_b", s="vdd", b="vdd", w=1.2, l=0.45, why="drives a delay cell and two pass gates")
cell.nmos("M14", d="out", g="read_a", s="vss", b="vss", w=0.3, l=0.45, why="off before the second ramp starts, so no crowbar current; minimum width kicks out least below vss")

# estimated wiring
cell.wire("CW1", "in_b", "vss", "2f")
cell.wire("CW2", "read_a", "vss", "2f")
cell.wire("CW3", "read_a_b", "vss", "2f")
cell.wire("CW4", "out", "vss", "3f")
