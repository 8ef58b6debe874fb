from schematic import Cell

cell = Cell("pg_pass", [("sel", "in"), ("sel_b", "in"), ("data", "in"), ("out", "out"),
                        ("vdd", "inout"), ("vss", "inout")])
cell.note("out = sel and data: a transmission gate passes data while sel is high, and an NMOS")
cell.note("holds out at vss while sel is low, so the output is always driven and no node floats")
cell.nmos("M1", d="out", g="sel", s="data", b="vss", w=0.3, l=0.45, why="minimum hv transmission gate")
cell.pmos("M2", d="out", g="sel_b", s="data", b="vdd", w=0.6, l=0.45, why="twice the NMOS width for equal conductance")
cell.nmos("M3", d="out", g="sel_b", s="vss", b="vss", w=0.3, l=0.45, why="holds out low while sel is low")

# estimated wiring
cell.wire("CW1", "out", "vss", "2f")
