from schematic import Cell

cell = Cell("pg_mux", [("sel", "in"), ("sel_b", "in"), ("zero", "in"), ("one", "in"), ("out", "out"),
                       ("vdd", "inout"), ("vss", "inout")])
cell.note("out follows zero while sel is low and one while sel is high, through transmission gates,")
cell.note("so the output is always driven and the gate has no series stack")

# zero side
cell.nmos("M1", d="out", g="sel_b", s="zero", b="vss", w=0.3, l=0.45, why="minimum hv transmission gate")
cell.pmos("M2", d="out", g="sel", s="zero", b="vdd", w=0.6, l=0.45, why="twice the NMOS width for equal conductance")

# one side
cell.nmos("M3", d="out", g="sel", s="one", b="vss", w=0.3, l=0.45, why="minimum hv transmission gate")
cell.pmos("M4", d="out", g="sel_b", s="one", b="vdd", w=0.6, l=0.45, why="twice the NMOS width for equal conductance")

# estimated wiring
cell.wire("CW1", "out", "vss", "2f")
