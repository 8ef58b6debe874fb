from schematic import Cell

cell = Cell("pg_drv", [("in", "in"), ("out", "out"), ("vdd", "inout"), ("vss", "inout")])
cell.pmos("M1", d="out", g="in", s="vdd", b="vdd", w=1.2, l=0.45, why="sub-ns edge into 20 fF driver input")
cell.nmos("M2", d="out", g="in", s="vss", b="vss", w=0.6, l=0.45, why="sub-ns edge into 20 fF driver input")

# estimated wiring
cell.wire("CW1", "out", "vss", "5f")
