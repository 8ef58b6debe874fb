from schematic import Cell

cell = Cell("level_down", [("in", "in"), ("out", "out"), ("vdd_core", "inout"), ("vss", "inout")])
cell.pmos("M1", d="out", g="in", s="vdd_core", b="vdd_core", w=0.6, l=0.45, why="minimum hv length, light core load")
cell.nmos("M2", d="out", g="in", s="vss", b="vss", w=0.3, l=0.45, why="minimum hv device")
cell.wire("C1", "out", "vss", "1f")
