from schematic import Cell

cell = Cell("level_up", [("in", "in"), ("out", "out"), ("out_b", "out"), ("vdd_core", "inout"), ("vdd", "inout"),
                         ("vss", "inout")])
cell.note("out follows in, out_b is its complement, both at vdd levels")

# complementary input on vdd_core
cell.pmos("M1", d="in_b", g="in", s="vdd_core", b="vdd_core", w=2, l=0.4, why="core inverter, fast rise at 1.08 v")
cell.nmos("M2", d="in_b", g="in", s="vss", b="vss", w=1, l=0.45, why="core inverter, drives one pull-down")

# cross-coupled pair, the pull-downs overpower weak pull-ups at 1.08 v of gate drive
cell.nmos("M3", d="node_b", g="in", s="vss", b="vss", w=2, l=0.45, why="pull-down, wins at 1.08 v and -40 c")
cell.nmos("M4", d="node", g="in_b", s="vss", b="vss", w=2, l=0.45, why="pull-down, wins at 1.08 v and -40 c")
cell.pmos("M5", d="node_b", g="node", s="vdd", b="vdd", w=0.3, l=0.5, why="weak pull-up, small gate, little coupling")
cell.pmos("M6", d="node", g="node_b", s="vdd", b="vdd", w=0.3, l=0.5, why="weak pull-up, small gate, little coupling")

# output buffers for 30 ff
cell.pmos("M7", d="out", g="node_b", s="vdd", b="vdd", w=1.2, l=0.4, why="30 ff load within 1.5 ns")
cell.nmos("M8", d="out", g="node_b", s="vss", b="vss", w=0.6, l=0.45, why="30 ff load within 1.5 ns")
cell.pmos("M9", d="out_b", g="node", s="vdd", b="vdd", w=1.2, l=0.4, why="30 ff load within 1.5 ns")
cell.nmos("M10", d="out_b", g="node", s="vss", b="vss", w=0.6, l=0.45, why="30 ff load within 1.5 ns")

# a pull-down turning off kicks its floating low node below vss, and the core signal that rises
# at the same moment lifts the node back through these
cell.mim("C1", "node", "in", w=1.6, l=1.6, why="rising in lifts node while M4 turns off")
cell.mim("C2", "node_b", "in_b", w=1.6, l=1.6, why="rising in_b lifts node_b while M3 turns off")

cell.wire("C3", "out", "vss", "3f")
cell.wire("C4", "out_b", "vss", "3f")
