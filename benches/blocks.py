"""Block simulations for the model's command benches: corner headers and ngspice runs."""
import functools
import os
import pathlib
import re
import subprocess

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
FAILURE = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|no such vector|"
                     r"could not find|unknown subckt|singular matrix|mismatched xspice/co-simulator",
                     re.IGNORECASE)


class BlockError(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BlockError(f"{name} is not set; run this through signoff")
    return value


@functools.lru_cache(maxsize=None)
def _sections(library):
    text = pathlib.Path(library).read_text(errors="replace")
    return {match.lower() for match in re.findall(r"^\s*\.lib\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


def header(path, seed=None, temp=None, vdd=None):
    """The corner's header, with the kit's mismatch sections under a seed, and another
    temperature or supply where given. Sections without a mismatch twin stay as they are."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not any(line.lower().startswith(".lib") for line in lines):
        raise BlockError(f"{path} names no model library")
    out = []
    for line in lines:
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".lib" and seed is not None and len(words) == 3:
            library, section = words[1], words[2]
            twin = section + "_mismatch"
            if not section.endswith("_mismatch") and twin.lower() in _sections(library):
                line = f".lib {library} {twin}"
        elif key == ".option" and seed is not None:
            if not re.search(r"\bseed=\d+", line):
                raise BlockError(f"{path} sets no seed")
            line = re.sub(r"\bseed=\d+", f"seed={seed}", line)
        elif key == ".temp" and temp is not None:
            line = f".temp {temp}"
        elif key == ".param" and vdd is not None and re.match(r"\.param\s+vdd\s*=", line):
            line = f".param vdd={vdd}"
        out.append(line)
    return "\n".join(out) + "\n"


def figures(log):
    """Every "name = number" line of a log; a name printed twice keeps its last value."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BlockError(f"unparsed figure line: {line.strip()}") from None
    return found


def run(deck, folder, name, needed=()):
    """Runs one deck in batch mode in its own folder and returns its printed figures."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BlockError(f"{path} stopped with status {result.returncode}")
    for line in log.splitlines():
        if FAILURE.search(line):
            raise BlockError(f"{path}: {line.strip()}")
    found = figures(log)
    missing = [key for key in needed if key not in found]
    if missing:
        raise BlockError(f"{path} printed no {', '.join(missing)}")
    return found
