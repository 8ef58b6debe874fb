from schematic import Cell

cell = Cell("pg_xor2", [("a", "in"), ("b", "in"), ("out", "out"), ("vdd", "inout"), ("vss", "inout")])

# neither input high
cell.pmos("M1", d="nor_stack", g="a", s="vdd", b="vdd", w=0.6, l=0.45, why="two in series, light internal load")
cell.pmos("M2", d="neither", g="b", s="nor_stack", b="vdd", w=0.6, l=0.45, why="two in series, light internal load")
cell.nmos("M3", d="neither", g="a", s="vss", b="vss", w=0.3, l=0.45, why="minimum hv device")
cell.nmos("M4", d="neither", g="b", s="vss", b="vss", w=0.3, l=0.45, why="minimum hv device")

# out low when both or neither are high
cell.pmos("M5", d="pull_up", g="a", s="vdd", b="vdd", w=1.2, l=0.45, why="two in series, doubled width")
cell.pmos("M6", d="pull_up", g="b", s="vdd", b="vdd", w=1.2, l=0.45, why="two in series, doubled width")
cell.pmos("M7", d="out", g="neither", s="pull_up", b="vdd", w=1.2, l=0.45, why="two in series, doubled width")
cell.nmos("M8", d="out", g="a", s="and_stack", b="vss", w=0.6, l=0.45, why="two in series, doubled width")
cell.nmos("M9", d="and_stack", g="b", s="vss", b="vss", w=0.6, l=0.45, why="two in series, doubled width")
cell.nmos("M10", d="out", g="neither", s="vss", b="vss", w=0.3, l=0.45, why="minimum hv device")

# estimated wiring
cell.wire("CW1", "neither", "vss", "2f")
cell.wire("CW2", "out", "vss", "3f")
