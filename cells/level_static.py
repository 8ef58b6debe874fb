from schematic import Cell

cell = Cell("level_static", [("in", "in"), ("out", "out"), ("out_b", "out"), ("vdd_core", "inout"), ("vdd", "inout"),
                             ("vss", "inout")])
cell.note("out follows in, out_b is its complement, both at vdd levels")
cell.note("for static inputs only, the outputs are the latch nodes without buffers")

# complementary input on vdd_core
cell.pmos("M1", d="in_b", g="in", s="vdd_core", b="vdd_core", w=0.6, l=0.4, why="core inverter, static, drives one gate")
cell.nmos("M2", d="in_b", g="in", s="vss", b="vss", w=0.3, l=0.45, why="core inverter, static, drives one gate")

# cross-coupled pair, long pull-ups so that the pull-downs win with 1.08 v of gate drive at -40 c
cell.nmos("M3", d="out_b", g="in", s="vss", b="vss", w=1, l=0.45, why="pull-down, wins at 1.08 v and -40 c")
cell.nmos("M4", d="out", g="in_b", s="vss", b="vss", w=1, l=0.45, why="pull-down, wins at 1.08 v and -40 c")
cell.pmos("M5", d="out_b", g="out", s="vdd", b="vdd", w=0.3, l=1, why="weak pull-up, holds the tap gates at vdd")
cell.pmos("M6", d="out", g="out_b", s="vdd", b="vdd", w=0.3, l=1, why="weak pull-up, holds the tap gates at vdd")
