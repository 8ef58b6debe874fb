from schematic import Cell

cell = Cell("pg_nor2", [("a", "in"), ("b", "in"), ("out", "out"), ("vdd", "inout"), ("vss", "inout")])
cell.pmos("M1", d="stack", g="a", s="vdd", b="vdd", w=1.2, l=0.45, why="two in series, doubled width")
cell.pmos("M2", d="out", g="b", s="stack", b="vdd", w=1.2, l=0.45, why="two in series, doubled width")
cell.nmos("M3", d="out", g="a", s="vss", b="vss", w=0.3, l=0.45, why="minimum hv device")
cell.nmos("M4", d="out", g="b", s="vss", b="vss", w=0.3, l=0.45, why="minimum hv device")

# estimated wiring
cell.wire("CW1", "out", "vss", "3f")
