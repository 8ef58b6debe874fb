from schematic import Cell

cell = Cell("driver", [("p1", "in"), ("p2", "in"), ("p3", "in"), ("p4", "in"),
                       ("bp_a", "out"), ("bp_b", "out"), ("g3", "out"), ("g4", "out"),
                       ("vpump", "inout"), ("vss", "inout")])
cell.note("two inverters a phase on vpump, inputs at vdd swing, so the first inverter also shifts down")
cell.note("the reset strobes reach the doublers from phase_gen at vdd swing, with no driver here")

channels = [
    ("p1", "bp_a", (4, 2), (48, 8), "plate"),
    ("p2", "bp_b", (4, 2), (48, 8), "plate"),
    ("p3", "g3", (1, 0.5), (4, 2), "boost"),
    ("p4", "g4", (1, 0.5), (4, 2), "boost"),
]
reasons = {
    "plate": ("6 pF plate rises in 4 ns at 2.4 V", "plate falls in about 8 ns, slower than the output switch"),
    "boost": ("0.22 pF boost step in 1 ns", "boost step in 1 ns"),
}
for phase, out, (wp1, wn1), (wp2, wn2), kind in channels:
    mid = f"{phase}n"
    cell.pmos(f"MP1{phase}", d=mid, g=phase, s="vpump", b="vpump", w=wp1, l=0.45, why="first stage, a tenth of the second")
    cell.nmos(f"MN1{phase}", d=mid, g=phase, s="vss", b="vss", w=wn1, l=0.45, why="first stage")
    cell.pmos(f"MP2{phase}", d=out, g=mid, s="vpump", b="vpump", w=wp2, l=0.45, why=reasons[kind][0])
    cell.nmos(f"MN2{phase}", d=out, g=mid, s="vss", b="vss", w=wn2, l=0.45, why=reasons[kind][1])
