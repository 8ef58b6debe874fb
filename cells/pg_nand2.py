from schematic import Cell

cell = Cell("pg_nand2", [("a", "in"), ("b", "in"), ("out", "out"), ("vdd", "inout"), ("vss", "inout")])
cell.pmos("M1", d="out", g="a", s="vdd", b="vdd", w=0.6, l=0.45, why="minimum hv length, balanced edges")
cell.pmos("M2", d="out", g="b", s="vdd", b="vdd", w=0.6, l=0.45, why="minimum hv length, balanced edges")
cell.nmos("M3", d="out", g="a", s="stack", b="vss", w=0.6, l=0.45, why="two in series, doubled width")
cell.nmos("M4", d="stack", g="b", s="vss", b="vss", w=0.6, l=0.45, why="two in series, doubled width")

# estimated wiring
cell.wire("CW1", "out", "vss", "3f")
