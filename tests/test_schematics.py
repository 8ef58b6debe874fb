import math
import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_XSCHEM = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "xschem"

# a reason or an estimate note belongs to the device whose origin lies this close
NEAR = 300
WIRED_SHARE = 0.8
DEVICE_TYPES = {"pmos", "nmos", "resistor", "capacitor"}
LABEL_TYPES = {"label", "ipin", "opin", "iopin"}
GENERATED = re.compile(r"\bgenerat(?:ed|or)\b|schematic\.py|\.py\b", re.IGNORECASE)


def balance(line):
    depth = 0
    escaped = False
    for char in line:
        if escaped:
            escaped = False
        elif char == "\\":
            escaped = True
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
    return depth


def records(text):
    found, current, depth = [], "", 0
    for line in text.splitlines(keepends=True):
        if depth == 0 and current.strip():
            found.append(current)
            current = ""
        current += line
        depth += balance(line)
    if current.strip():
        found.append(current)
    return found


def parse(path):
    drawing = {"instances": [], "wires": [], "texts": []}
    for record in records(path.read_text()):
        if record.startswith("C {"):
            match = re.match(r"C \{([^}]*)\} (\S+) (\S+) (\S+) (\S+) \{(.*)\}\s*$", record, re.S)
            symbol, x, y, rot, flip, attributes = match.groups()
            drawing["instances"].append({"symbol": symbol, "x": float(x), "y": float(y), "rot": int(rot),
                                         "flip": int(flip), "attributes": attributes})
        elif record.startswith("N "):
            drawing["wires"].append(tuple(float(value) for value in record.split()[1:5]))
        elif record.startswith("T {"):
            match = re.match(r"T \{((?:[^{}\\]|\\.)*)\} (\S+) (\S+)", record, re.S)
            body, x, y = match.groups()
            drawing["texts"].append({"text": body, "x": float(x), "y": float(y)})
    return drawing


def xschem_library():
    binary = shutil.which("xschem")
    assert binary, "xschem is not on PATH"
    return pathlib.Path(binary).resolve().parent.parent / "share" / "xschem" / "xschem_library"


def symbol_file(reference):
    library = xschem_library()
    for folder in (CELLS, KIT_XSCHEM, library / "devices", library):
        candidate = folder / reference
        if candidate.exists():
            return candidate
    raise AssertionError(f"symbol {reference} not found")


def symbol(reference, cache={}):
    if reference not in cache:
        text = symbol_file(reference).read_text()
        kind = re.search(r"^K \{.*?type=(\w+)", text, re.S | re.M)
        pins = []
        for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{", text, re.M):
            x1, y1, x2, y2 = (float(value) for value in match.groups())
            pins.append(((x1 + x2) / 2, (y1 + y2) / 2))
        cache[reference] = {"type": kind.group(1) if kind else "", "pins": pins}
    return cache[reference]


def place(instance, point):
    x, y = point
    if instance["flip"]:
        x = -x
    x, y = {0: (x, y), 1: (-y, x), 2: (-x, -y), 3: (y, -x)}[instance["rot"] % 4]
    return instance["x"] + x, instance["y"] + y


def on_wire(point, wire):
    x, y = point
    x1, y1, x2, y2 = wire
    if min(x1, x2) - 1e-6 > x or x > max(x1, x2) + 1e-6 or min(y1, y2) - 1e-6 > y or y > max(y1, y2) + 1e-6:
        return False
    return abs((x2 - x1) * (y - y1) - (y2 - y1) * (x - x1)) < 1e-6


def pin_points(drawing):
    points = []
    for instance in drawing["instances"]:
        found = symbol(instance["symbol"])
        if found["type"] not in LABEL_TYPES:
            points += [place(instance, pin) for pin in found["pins"]]
    return points


def wired_share(drawing):
    points = pin_points(drawing)
    wired = [point for point in points if any(on_wire(point, wire) for wire in drawing["wires"])]
    return len(wired) / len(points) if points else 0.0


def devices(drawing):
    return [instance for instance in drawing["instances"] if symbol(instance["symbol"])["type"] in DEVICE_TYPES]


def texts_near(drawing, instance):
    return [text["text"] for text in drawing["texts"]
            if math.hypot(text["x"] - instance["x"], text["y"] - instance["y"]) <= NEAR]


def cells(misses=None):
    for path in sorted(CELLS.glob("*.sch")):
        marks = []
        if misses and path.stem in misses:
            marks.append(pytest.mark.xfail(reason=misses[path.stem], strict=True))
        yield pytest.param(path.stem, marks=marks, id=path.stem)


# listed misses of the reason-beside-every-device rule
GROUP_REASONS = {"divider": "the divider's 60 string resistors and 30 tap switches carry one reason a group"}
CELL_NAMES = list(cells())


def test_every_cell_is_checked():
    assert len(CELL_NAMES) == len(list(CELLS.glob("*.sch"))) > 0


def test_pins_follow_rotation_and_flip():
    pmos = "sg13g2_pr/sg13_hv_pmos.sym"
    drain, gate, source, bulk = symbol(pmos)["pins"]
    upright = {"x": 200, "y": -60, "rot": 0, "flip": 0}
    assert [place(upright, pin) for pin in (drain, gate, source, bulk)] == [(220, -30), (180, -60), (220, -90), (220, -60)]
    mirrored = {"x": 300, "y": -930, "rot": 2, "flip": 1}
    assert [place(mirrored, pin) for pin in (drain, gate, source, bulk)] == [(320, -960), (280, -930), (320, -900), (320, -930)]
    turned = {"x": 0, "y": 0, "rot": 1, "flip": 0}
    assert place(turned, gate) == (0, -20)


def test_a_grid_of_labels_counts_as_unwired():
    drawing = parse(CASES / "schematic_unwired.sch")
    assert len(devices(drawing)) == 2
    assert wired_share(drawing) == 0.0


@pytest.mark.parametrize("name", CELL_NAMES)
def test_cell_netlists_cleanly(name, tmp_path):
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    log = tmp_path / "xschem.log"
    environment = dict(os.environ, HOME=str(home), PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    result = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "-l", str(log), "--rcfile", str(KIT_XSCHEM / "xschemrc"),
         "--tcl", f"set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :{CELLS}",
         "-o", str(tmp_path), str(CELLS / f"{name}.sch")],
        cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, log.read_text()
    complaints = [line for line in log.read_text().splitlines() if re.search(r"error|warning", line, re.I)]
    assert complaints == []
    netlist = (tmp_path / f"{name}.spice").read_text()
    assert f".subckt {name} " in netlist
    body = netlist.split(f".subckt {name} ", 1)[1].split(".ends", 1)[0]
    assert [line for line in body.splitlines()[1:] if line.strip() and not line.startswith("*")]


@pytest.mark.parametrize("name", list(cells(GROUP_REASONS)))
def test_every_device_has_its_reason_beside_it(name):
    drawing = parse(CELLS / f"{name}.sch")
    found = devices(drawing)
    lonely = [instance["attributes"].split()[0] for instance in found if not texts_near(drawing, instance)]
    assert found and lonely == []


@pytest.mark.parametrize("name", CELL_NAMES)
def test_wire_estimates_are_marked(name):
    drawing = parse(CELLS / f"{name}.sch")
    estimates = [instance for instance in drawing["instances"] if "device=wire_estimate" in instance["attributes"]]
    unmarked = [instance["attributes"].split()[0] for instance in estimates
                if not any("estimat" in text.lower() for text in texts_near(drawing, instance))]
    assert unmarked == []


@pytest.mark.parametrize("name", CELL_NAMES)
def test_pins_are_joined_by_wires(name):
    drawing = parse(CELLS / f"{name}.sch")
    assert drawing["wires"]
    assert wired_share(drawing) >= WIRED_SHARE


@pytest.mark.parametrize("name", CELL_NAMES)
def test_no_text_says_it_was_generated(name):
    texts = [text["text"] for text in parse(CELLS / f"{name}.sch")["texts"]]
    texts += [match.group(1) for match in re.finditer(r"^T \{((?:[^{}\\]|\\.)*)\}", (CELLS / f"{name}.sym").read_text(), re.M | re.S)]
    assert [text for text in texts if GENERATED.search(text)] == []
