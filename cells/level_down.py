from schematic import Cell

cell = Cell("level_down", [("in", "in"), ("out", "out"), ("vdd_core", "inout"), ("vss", "inout")])
cell.note("out follows in, the first gate takes the vdd swing")

cell.pmos("M1", d="in_b", g="in", s="vdd_core", b="vdd_core", w=1, l=0.4, why="first inverter, gate sees vdd")
cell.nmos("M2", d="in_b", g="in", s="vss", b="vss", w=0.5, l=0.45, why="first inverter, gate sees vdd")
cell.pmos("M3", d="out", g="in_b", s="vdd_core", b="vdd_core", w=2, l=0.4, why="drives the controller input and wire")
cell.nmos("M4", d="out", g="in_b", s="vss", b="vss", w=1, l=0.45, why="drives the controller input and wire")
cell.wire("C1", "out", "vss", "5f")
