from schematic import Cell

ports = [("vout", "inout"), ("vfb", "out")]
ports += [(f"tap{bit}", "in") for bit in range(4)]
ports += [(f"tapb{bit}", "in") for bit in range(4)]
ports += [("vdd", "inout"), ("vss", "inout")]
cell = Cell("divider", ports)
cell.note("ratio vfb/vout = (4 ru + k rs) / (20 ru + 40 rs) at code k, 0.2 at code 8, 0.08% of vout per code")
cell.note("a higher code raises the ratio and so lowers the regulated output")
cell.note("vdd is not used by the nmos tap tree")

unit_length = 166.8
step_length = 2.65
count = {"resistor": 0}


def chain(bottom, top, kinds, names=None):
    # kinds is a string of u (unit) and s (step), names the tap above each element
    node = bottom
    for index, kind in enumerate(kinds):
        count["resistor"] += 1
        above = names[index] if names and names[index] else f"chain{count['resistor']}"
        if index == len(kinds) - 1:
            above = top
        name = f"R{count['resistor']}"
        if kind == "u":
            cell.rhigh(name, above, node, w=1, l=unit_length, why="matched unit, about 247 kohm")
        else:
            cell.rhigh(name, above, node, w=1, l=step_length, why="tap step, 0.08% of the string")
        node = above


# string, five sections of 4 units and 8 steps, taps string_0 to string_15
chain("vss", "string_8", "uuuussssssss", [None, None, None, "string_0"] + [f"string_{k}" for k in range(1, 9)])
chain("string_8", "upper1", "ssssssssuuuu", [f"string_{k}" for k in range(9, 16)] + [None] * 5)
chain("upper1", "upper2", "uuuussssssss")
chain("upper2", "upper3", "uuuussssssss")
chain("upper3", "vout", "uuuussssssss")

# compensation, graded upwards by k times 0.13 pf, the parasitic of one section with its share of the tap tree
sides = [19.9, 22.0, 25.6, 30.3, 35.5]
sections = [("string_8", "vss"), ("upper1", "string_8"), ("upper2", "upper1"), ("upper3", "upper2"), ("vout", "upper3")]
for index, ((top, bottom), side) in enumerate(zip(sections, sides)):
    why = "base of the compensation ladder" if index == 0 else f"base plus {index * (index + 1) // 2} parasitics"
    cell.mim(f"C{index + 1}", top, bottom, w=side, l=side, why=why)

# tap tree, bit 0 next to the string
switch = {"count": 0}


def tree_switch(drain, source, gate):
    switch["count"] += 1
    cell.nmos(f"M{switch['count']}", d=drain, g=gate, s=source, b="vss", w=1, l=0.5,
              why="tap switch, 1.8 v of gate drive at 1.2 v")


levels = [[f"string_{k}" for k in range(16)]]
for bit in range(4):
    below = levels[-1]
    above = ["vfb"] if bit == 3 else [f"select{bit + 1}_{index}" for index in range(len(below) // 2)]
    for index, node in enumerate(above):
        tree_switch(below[2 * index], node, f"tapb{bit}")
        tree_switch(below[2 * index + 1], node, f"tap{bit}")
    levels.append(above)
