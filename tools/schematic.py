"""Lays out xschem schematics and symbols from a device list.

Each leaf cell is described in cells/NAME.py with the reason for every size,
and `python3 tools/schematic.py` writes cells/NAME.sch and cells/NAME.sym.
Devices are connected by net labels on their pins, so the drawing is a grid
of devices, each with its size and reason printed beside it.
"""
import importlib.util
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

PR = "sg13g2_pr"
PIN_OFFSETS = {
    "sg13_hv_pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    "sg13_hv_nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "cap_cmim": {"c0": (0, -30), "c1": (0, 30)},
    "rhigh": {"p": (0, -30), "m": (0, 30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}
PITCH_X = 420
PITCH_Y = 260
COLUMNS = 6


def _attrs(items):
    return "\n".join(f"{key}={value}" for key, value in items)


class Cell:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.devices = []
        self.notes = []

    def _add(self, kind, name, pins, attrs, why):
        self.devices.append((kind, name, pins, attrs, why))

    def pmos(self, name, d, g, s, b, w, l, why, ng=1, m=1):
        self._add("sg13_hv_pmos", name, {"d": d, "g": g, "s": s, "b": b},
                  [("l", f"{l}u"), ("w", f"{w}u"), ("ng", ng), ("m", m),
                   ("model", "sg13_hv_pmos"), ("spiceprefix", "X")], why)

    def nmos(self, name, d, g, s, b, w, l, why, ng=1, m=1):
        self._add("sg13_hv_nmos", name, {"d": d, "g": g, "s": s, "b": b},
                  [("l", f"{l}u"), ("w", f"{w}u"), ("ng", ng), ("m", m),
                   ("model", "sg13_hv_nmos"), ("spiceprefix", "X")], why)

    def mim(self, name, top, bottom, w, l, why, m=1):
        self._add("cap_cmim", name, {"c0": top, "c1": bottom},
                  [("model", "cap_cmim"), ("w", f"{w}e-6"), ("l", f"{l}e-6"),
                   ("m", m), ("spiceprefix", "X")], why)

    def rhigh(self, name, plus, minus, w, l, why, b=0, m=1):
        value = ('\\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + '
                 '( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\\"')
        self._add("rhigh", name, {"p": plus, "m": minus},
                  [("w", f"{w}e-6"), ("l", f"{l}e-6"), ("model", "rhigh"),
                   ("body", "vss"), ("spiceprefix", "X"), ("b", b), ("m", m),
                   ("value", value)], why)

    def wire(self, name, net, ground, farads, why="estimated wire load"):
        self._add("capa", name, {"p": net, "m": ground},
                  [("m", 1), ("value", farads), ("footprint", "none"),
                   ("device", "wire_estimate")], why)

    def inst(self, name, cell, pins, why=""):
        self._add(cell, name, pins, [], why)

    def note(self, text):
        self.notes.append(text)


def _escape(text):
    return text.replace("{", "\\{").replace("}", "\\}")


def _symbol_ref(kind):
    if kind in ("sg13_hv_pmos", "sg13_hv_nmos", "cap_cmim", "rhigh"):
        return f"{PR}/{kind}.sym"
    if kind == "capa":
        return "capa.sym"
    return f"{kind}.sym"


def _cell_pins(kind):
    if kind in PIN_OFFSETS:
        return PIN_OFFSETS[kind]
    return {port: offset for port, offset in _symbol_pin_offsets(kind).items()}


def _symbol_pin_offsets(cell_name):
    spec = load(cell_name)
    offsets = {}
    for index, (port, _direction) in enumerate(spec.ports):
        offsets[port] = _sym_pin_position(index, len(spec.ports))
    return offsets


def _sym_pin_position(index, count):
    half = (count + 1) // 2
    if index < half:
        return (-80, index * 20)
    return (80, (index - half) * 20)


def schematic_text(cell):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{{_escape(cell.name)}: drawn by tools/schematic.py from cells/{cell.name}.py}} 0 -140 0 0 0.4 0.4 {{}}")
    for index, text in enumerate(cell.notes):
        lines.append(f"T {{{_escape(text)}}} 0 {-110 + 20 * index} 0 0 0.25 0.25 {{}}")
    top = 40 + 20 * len(cell.notes)
    kinds = {"in": "ipin", "out": "opin", "inout": "iopin"}
    for index, (port, direction) in enumerate(cell.ports):
        x, y = -300, top + index * 30
        lines.append(f"C {{{kinds[direction]}.sym}} {x} {y} 0 0 {{name=p{index} lab={port}}}")
    for index, (kind, name, pins, attrs, why) in enumerate(cell.devices):
        column, row = index % COLUMNS, index // COLUMNS
        x = column * PITCH_X
        y = top + 80 + row * PITCH_Y
        body = _attrs([("name", name)] + attrs)
        lines.append(f"C {{{_symbol_ref(kind)}}} {x} {y} 0 0 {{{body}}}")
        offsets = _cell_pins(kind)
        for pin, net in pins.items():
            dx, dy = offsets[pin]
            flip = " 0 1" if dx > 0 else " 0 0"
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy}{flip} {{name=l_{name}_{pin} lab={net}}}")
        size = " ".join(f"{k}={v}" for k, v in attrs if k in ("w", "l", "ng", "m", "value") and kind != "rhigh" or k in ("w", "l") and kind == "rhigh")
        label = f"{size}\n{why}" if why else size
        lines.append(f"T {{{_escape(label)}}} {x - 60} {y + 45} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def symbol_text(cell):
    half = (len(cell.ports) + 1) // 2
    height = max(half, len(cell.ports) - half) * 20 + 20
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
             "V {}", "S {}", "E {}"]
    lines.append(f"B 4 -60 -20 60 {height - 20} {{}}")
    lines.append(f"T {{{cell.name}}} -55 -40 0 0 0.3 0.3 {{}}")
    lines.append("T {@name} -55 -60 0 0 0.25 0.25 {}")
    for index, (port, direction) in enumerate(cell.ports):
        x, y = _sym_pin_position(index, len(cell.ports))
        edge = -60 if x < 0 else 60
        lines.append(f"L 7 {x} {y} {edge} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}")
        anchor = x + 25 if x < 0 else x - 25
        lines.append(f"T {{{port}}} {anchor} {y - 10} 0 {0 if x < 0 else 1} 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


_loaded = {}


def load(name):
    if name not in _loaded:
        path = CELLS / f"{name}.py"
        spec = importlib.util.spec_from_file_location(f"cells_{name}", path)
        module = importlib.util.module_from_spec(spec)
        sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
        spec.loader.exec_module(module)
        _loaded[name] = module.cell
    return _loaded[name]


def draw(name):
    cell = load(name)
    (CELLS / f"{name}.sch").write_text(schematic_text(cell))
    (CELLS / f"{name}.sym").write_text(symbol_text(cell))


def main(names):
    if not names:
        names = sorted(p.stem for p in CELLS.glob("*.py"))
    for name in names:
        draw(name)


if __name__ == "__main__":
    main(sys.argv[1:])
