from schematic import Cell

cell = Cell("phase_gen", [
    ("toggle0_hv", "in"), ("toggle1_hv", "in"), ("en_hv", "in"), ("nbias", "in"),
    ("p1", "out"), ("p2", "out"), ("p3", "out"), ("p4", "out"), ("p5", "out"), ("p6", "out"),
    ("vdd", "inout"), ("vss", "inout")])
cell.note("an event starts at every change of s0 = en_hv and (toggle0_hv xor toggle1_hv);")
cell.note("the delay chain runs from s0 alone, so an event that has started always completes")
supply = {"vdd": "vdd", "vss": "vss"}


def inverter(name, source, target, why):
    cell.inst(name, "pg_inv", {"in": source, "out": target, **supply}, why)


def delay(name, source, source_b, target, why):
    cell.inst(name, "delay_cell", {"in": source, "in_b": source_b, "out": target, "nbias": "nbias", **supply}, why)


def passed(name, select, select_b, data, target, why):
    cell.inst(name, "pg_pass", {"sel": select, "sel_b": select_b, "data": data, "out": target, **supply}, why)


def driver(name, source, target, why):
    cell.inst(name, "pg_drv", {"in": source, "out": target, **supply}, why)


# side bit
inverter("XI1", "toggle0_hv", "toggle0_b", "toggle complement for the exclusive or")
inverter("XI2", "toggle1_hv", "toggle1_b", "select complement")
cell.inst("XM1", "pg_mux", {"sel": "toggle1_hv", "sel_b": "toggle1_b", "zero": "toggle0_hv", "one": "toggle0_b",
                            "out": "parity", **supply}, "toggle0 xor toggle1")
inverter("XI3", "en_hv", "en_b", "enable complement")
passed("XP1", "en_hv", "en_b", "parity", "side", "side bit held at 0 while disabled")
inverter("XI4", "side", "side_b", "buffers the side bit after two transmission gates")
inverter("XI5", "side_b", "s0", "side bit for the delay chain and the gate phases")

# delayed copies, each cell also returns the complement of its input
delay("XD1", "s0", "s0_b", "s1", "side bit delayed once")
delay("XD2", "s1", "s1_b", "s2", "side bit delayed twice")
delay("XD3", "s2", "s2_b", "s3", "side bit delayed three times")
delay("XD4", "s3", "s3_b", "s4", "side bit delayed four times")
delay("XD5", "s4", "s4_b", "s5", "side bit delayed five times")
inverter("XI6", "s5", "s5_b", "complement of the last copy")

# boosted gates, off first and on last
passed("XP2", "s0_b", "s0", "s5_b", "gate_a_b", "not (s0 or s5)")
driver("XO3", "gate_a_b", "p3", "side a gate")
passed("XP3", "s0", "s0_b", "s5", "gate_b_b", "s0 and s5")
driver("XO4", "gate_b_b", "p4", "side b gate")

# bottom plates, the rising one leads
passed("XP4", "s1_b", "s1", "s2_b", "plate_a_b", "not (s1 or s2)")
driver("XO1", "plate_a_b", "p1", "side a plate")
passed("XP5", "s1", "s1_b", "s2", "plate_b_b", "s1 and s2")
driver("XO2", "plate_b_b", "p2", "side b plate")

# reset strobes, one delay wide
passed("XP6", "s3_b", "s3", "s4", "reset_a", "side a strobe while s falls: s4 and not s3")
cell.inst("XO5", "pg_strobe", {"in": "reset_a", "out": "p5", **supply}, "side a strobe into both stages")
passed("XP7", "s3", "s3_b", "s4_b", "reset_b", "side b strobe while s rises: s3 and not s4")
cell.inst("XO6", "pg_strobe", {"in": "reset_b", "out": "p6", **supply}, "side b strobe into both stages")

# wire estimates
for net in ["side_b", "s0", "s0_b", "s1", "s1_b", "s2", "s2_b", "s3", "s3_b", "s4", "s4_b", "s5", "s5_b"]:
    cell.wire(f"C{net}", net, "vss", "2f", "estimated wire load, fanout of two to three")
