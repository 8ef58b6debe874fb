"""Flattens a SPICE deck to its transistors, with node names as ngspice saves them."""
import pathlib
import re

TRANSISTORS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
GROUND = {"0", "gnd", "vss!", "gnd!"}


class NetlistError(Exception):
    pass


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[;$]\s|^\$", line)[0].strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(texts):
    """Subcircuits and top-level instances of the given deck texts."""
    subcircuits = {}
    top = []
    current = None
    in_control = False
    for text in texts:
        for line in _logical_lines(text):
            lower = line.lower()
            if lower.startswith(".control"):
                in_control = True
                continue
            if lower.startswith(".endc"):
                in_control = False
                continue
            if in_control:
                continue
            if lower.startswith(".subckt"):
                fields = lower.split()
                ports = [field for field in fields[2:] if "=" not in field]
                current = (fields[1], ports, [])
                continue
            if lower.startswith(".ends"):
                if current is None:
                    raise NetlistError(".ends without .subckt")
                subcircuits[current[0]] = (current[1], current[2])
                current = None
                continue
            if lower.startswith("x"):
                (current[2] if current else top).append(lower)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return subcircuits, top


def _instance(line):
    fields = [field for field in line.split() if "=" not in field]
    if len(fields) < 2:
        raise NetlistError(f"instance without a subcircuit: {line}")
    return fields[0], fields[1:-1], fields[-1]


def transistors(texts):
    """(path, kind, {d, g, s, b: node}) for every transistor under the top level."""
    subcircuits, top = parse(texts)
    found = []

    def walk(lines, prefix, mapping):
        for line in lines:
            name, nodes, cell = _instance(line)
            full = [_resolve(node, prefix, mapping) for node in nodes]
            path = f"{prefix}{name}"
            if cell in TRANSISTORS:
                if len(full) != 4:
                    raise NetlistError(f"{path} has {len(full)} nodes")
                found.append((path, cell, dict(zip("dgsb", full))))
            elif cell in subcircuits:
                ports, body = subcircuits[cell]
                if len(ports) != len(full):
                    raise NetlistError(f"{path} gives {len(full)} nodes to {cell} with {len(ports)} ports")
                walk(body, f"{path}.", dict(zip(ports, full)))

    walk(top, "", {})
    if not found:
        raise NetlistError("no transistor found")
    return found


def _resolve(node, prefix, mapping):
    if node in GROUND:
        return "0"
    if node in mapping:
        return mapping[node]
    return f"{prefix}{node}"


def transistors_of_files(paths):
    return transistors([pathlib.Path(path).read_text() for path in paths])


def expand(path, root):
    """Deck text with its .include lines replaced by the files they name."""
    lines = []
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            target = fields[1].strip("\"'").replace("$ROOT", str(root))
            lines.append(expand(target, root))
        else:
            lines.append(line)
    return "\n".join(lines)


def save_lines(deck, root, cells):
    """.save lines for every transistor terminal node of a deck, so a bench stores only those."""
    texts = [expand(deck, root)] + [pathlib.Path(cell).read_text() for cell in cells]
    nodes = sorted({node for _, _, terminals in transistors(texts) for node in terminals.values() if node != "0"})
    return "\n".join(f".save v({node})" for node in nodes) + "\n"


if __name__ == "__main__":
    import sys

    root = pathlib.Path(__file__).resolve().parent.parent
    sys.stdout.write(save_lines(sys.argv[1], root, sorted((root / "build" / "cells").glob("*.spice"))))
