from schematic import Cell

cell = Cell("phase_gen", [
    ("clk_hv", "in"), ("grant0_hv", "in"), ("grant1_hv", "in"), ("en_hv", "in"), ("nbias", "in"),
    ("p1", "out"), ("p2", "out"), ("p3", "out"), ("p4", "out"), ("p5", "out"), ("p6", "out"),
    ("vdd", "inout"), ("vss", "inout")])
supply = {"vdd": "vdd", "vss": "vss"}


def delay(name, source, target, why):
    cell.inst(name, "delay_cell", {"in": source, "out": target, "nbias": "nbias", **supply}, why)


def gate(name, kind, inputs, target, why):
    pins = dict(zip(("a", "b") if len(inputs) == 2 else ("in",), inputs))
    cell.inst(name, kind, {**pins, "out": target, **supply}, why)


# launch clock
delay("XD1", "clk_hv", "clk_d", "launch delay, 4 ns for the grants to settle through the controller and level shifters")
gate("XI1", "pg_inv", ["clk_d"], "clk_d_b", "falling edge flop clock")

# rising edge flop, holds the other flop's value while disabled
gate("XI2", "pg_inv", ["en_hv"], "en_b", "mux select")
gate("XN1", "pg_nand2", ["en_hv", "grant0_hv"], "rise_grant_b", "granted toggle")
gate("XN2", "pg_nand2", ["en_b", "s0"], "rise_rest_b", "toggle back to rest")
gate("XN3", "pg_nand2", ["rise_grant_b", "rise_rest_b"], "rise_toggle", "mux output")
gate("XX1", "pg_xor2", ["rise_q", "rise_toggle"], "rise_next", "toggle")
cell.inst("XF1", "pg_dff", {"d": "rise_next", "clk": "clk_d", "q": "rise_q", **supply}, "event after a rising edge")

# falling edge flop, holds while disabled
gate("XN4", "pg_nand2", ["en_hv", "grant1_hv"], "fall_grant_b", "granted toggle")
gate("XI3", "pg_inv", ["fall_grant_b"], "fall_toggle", "granted toggle")
gate("XX2", "pg_xor2", ["fall_q", "fall_toggle"], "fall_next", "toggle")
cell.inst("XF2", "pg_dff", {"d": "fall_next", "clk": "clk_d_b", "q": "fall_q", **supply}, "event after a falling edge")

# side bit and its delayed copies
gate("XX3", "pg_xor2", ["rise_q", "fall_q"], "s0", "side bit, toggles once per event")
for index in range(1, 6):
    delay(f"XD{index + 1}", f"s{index - 1}", f"s{index}", f"side bit delayed {index} times")

# boosted gates
gate("XR1", "pg_nor2", ["s0", "s5"], "gate_a_b", "side a gate off first, on last")
gate("XO3", "pg_drv", ["gate_a_b"], "p3", "side a gate")
gate("XN5", "pg_nand2", ["s0", "s5"], "gate_b_n", "side b gate off first, on last")
gate("XI4", "pg_inv", ["gate_b_n"], "gate_b_b", "side b gate")
gate("XO4", "pg_drv", ["gate_b_b"], "p4", "side b gate")

# bottom plates, the rising one leads
gate("XR2", "pg_nor2", ["s1", "s2"], "plate_a_b", "side a plate rises early, falls late")
gate("XO1", "pg_drv", ["plate_a_b"], "p1", "side a plate")
gate("XN6", "pg_nand2", ["s1", "s2"], "plate_b_n", "side b plate rises early, falls late")
gate("XI5", "pg_inv", ["plate_b_n"], "plate_b_b", "side b plate")
gate("XO2", "pg_drv", ["plate_b_b"], "p2", "side b plate")

# reset strobes, one delay wide
gate("XI6", "pg_inv", ["s4"], "s4_b", "strobe edge")
gate("XR3", "pg_nor2", ["s3", "s4_b"], "reset_a", "side a strobe while s falls")
gate("XO5", "pg_drv", ["reset_a"], "p5", "side a strobe")
gate("XI7", "pg_inv", ["s3"], "s3_b", "strobe edge")
gate("XR4", "pg_nor2", ["s3_b", "s4"], "reset_b", "side b strobe while s rises")
gate("XO6", "pg_drv", ["reset_b"], "p6", "side b strobe")

# wire estimates
for net in ["clk_d", "clk_d_b", "s0", "s1", "s2", "s3", "s4", "s5"]:
    cell.wire(f"C{net}", net, "vss", "2f", "estimated wire load, fanout of three")
