from schematic import Cell

cell = Cell("pg_dff", [("d", "in"), ("clk", "in"), ("q", "out"), ("vdd", "inout"), ("vss", "inout")])

# local clocks
cell.pmos("M1", d="clk_b", g="clk", s="vdd", b="vdd", w=0.6, l=0.45, why="minimum hv length, balanced edges")
cell.nmos("M2", d="clk_b", g="clk", s="vss", b="vss", w=0.3, l=0.45, why="minimum hv device")
cell.pmos("M3", d="clk_i", g="clk_b", s="vdd", b="vdd", w=0.6, l=0.45, why="minimum hv length, balanced edges")
cell.nmos("M4", d="clk_i", g="clk_b", s="vss", b="vss", w=0.3, l=0.45, why="minimum hv device")

# master, transparent while clk is low
cell.nmos("M5", d="master", g="clk_b", s="d", b="vss", w=0.3, l=0.45, why="minimum hv transmission gate")
cell.pmos("M6", d="master", g="clk_i", s="d", b="vdd", w=0.3, l=0.45, why="minimum hv transmission gate")
cell.pmos("M7", d="master_b", g="master", s="vdd", b="vdd", w=0.6, l=0.45, why="minimum hv length, balanced edges")
cell.nmos("M8", d="master_b", g="master", s="vss", b="vss", w=0.3, l=0.45, why="minimum hv device")
cell.pmos("M9", d="master_up", g="master_b", s="vdd", b="vdd", w=0.3, l=1, why="weak keeper, resolves a start from zero")
cell.pmos("M10", d="master", g="clk_b", s="master_up", b="vdd", w=0.3, l=0.45, why="minimum hv clocked device")
cell.nmos("M11", d="master", g="clk_i", s="master_down", b="vss", w=0.3, l=0.45, why="minimum hv clocked device")
cell.nmos("M12", d="master_down", g="master_b", s="vss", b="vss", w=0.3, l=1, why="weak keeper, resolves a start from zero")

# slave, transparent while clk is high
cell.nmos("M13", d="slave", g="clk_i", s="master_b", b="vss", w=0.3, l=0.45, why="minimum hv transmission gate")
cell.pmos("M14", d="slave", g="clk_b", s="master_b", b="vdd", w=0.3, l=0.45, why="minimum hv transmission gate")
cell.pmos("M15", d="slave_b", g="slave", s="vdd", b="vdd", w=0.6, l=0.45, why="minimum hv length, balanced edges")
cell.nmos("M16", d="slave_b", g="slave", s="vss", b="vss", w=0.3, l=0.45, why="minimum hv device")
cell.pmos("M17", d="slave_up", g="slave_b", s="vdd", b="vdd", w=0.3, l=1, why="weak keeper, resolves a start from zero")
cell.pmos("M18", d="slave", g="clk_i", s="slave_up", b="vdd", w=0.3, l=0.45, why="minimum hv clocked device")
cell.nmos("M19", d="slave", g="clk_b", s="slave_down", b="vss", w=0.3, l=0.45, why="minimum hv clocked device")
cell.nmos("M20", d="slave_down", g="slave_b", s="vss", b="vss", w=0.3, l=1, why="weak keeper, resolves a start from zero")

# output
cell.pmos("M21", d="q", g="slave", s="vdd", b="vdd", w=0.6, l=0.45, why="minimum hv length, balanced edges")
cell.nmos("M22", d="q", g="slave", s="vss", b="vss", w=0.3, l=0.45, why="minimum hv device")

# estimated wiring
cell.wire("CW1", "clk_b", "vss", "2f")
cell.wire("CW2", "clk_i", "vss", "2f")
cell.wire("CW3", "master", "vss", "2f")
cell.wire("CW4", "master_b", "vss", "2f")
cell.wire("CW5", "slave", "vss", "2f")
cell.wire("CW6", "slave_b", "vss", "2f")
cell.wire("CW7", "q", "vss", "3f")
