from schematic import Cell

cell = Cell("pg_inv", [("in", "in"), ("out", "out"), ("vdd", "inout"), ("vss", "inout")])
cell.pmos("M1", d="out", g="in", s="vdd", b="vdd", w=0.6, l=0.45, why="minimum hv length, balanced edges")
cell.nmos("M2", d="out", g="in", s="vss", b="vss", w=0.3, l=0.45, why="minimum hv device")

# estimated wiring
cell.wire("CW1", "out", "vss", "3f")
