from schematic import Cell

cell = Cell("pg_strobe", [("in", "in"), ("out", "out"), ("vdd", "inout"), ("vss", "inout")])
cell.note("drives the reset capacitors of both doubler stages, which couple each top plate's rise back onto it")
cell.pmos("M1", d="out", g="in", s="vdd", b="vdd", w=8, l=0.45,
          why="holds the idle strobe at vdd against 76 fF of coupling from tops that rise 2.6 V in 4 ns")
cell.nmos("M2", d="out", g="in", s="vss", b="vss", w=4, l=0.45, why="half the pull-up, the strobe falls within 1 ns")

# estimated wiring
cell.wire("CW1", "out", "vss", "20f", why="estimated strobe wiring to both stages")
