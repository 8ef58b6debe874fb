from schematic import Cell

cell = Cell("bias", [("nbias", "inout"), ("vss", "inout")])
cell.nmos("M1", d="nbias", g="nbias", s="vss", b="vss", w=1, l=4, why="unit mirror master, long for matching and output resistance")
cell.wire("C1", "nbias", "vss", "50f", why="estimated bias line to every block")
