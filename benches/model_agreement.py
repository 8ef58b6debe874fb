"""The power model's efficiency at 10 uA against the whole circuit's, both simulated at this corner."""
import contextlib
import io
import json
import os
import pathlib
import re
import shlex
import sys
import tomllib

BENCHES = pathlib.Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT))
import blocks  # noqa: E402
import pump_blocks  # noqa: E402
import regulation  # noqa: E402
from model import power  # noqa: E402

LOAD = 10e-6
CONFIGURATION = ROOT / "signoff" / "ullboost.toml"
INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)
COSIMULATION = re.compile(r'(sim_args\s*=\s*\[\s*")([^"]+)(")', re.IGNORECASE)

# printed figures, with the unit each is scaled to
FIGURES = {
    "q_event": ("q_event_pc", 1e12), "q_event_low": ("q_event_low_pc", 1e12),
    "r_out": ("r_out_kohm", 1e-3), "v_open": ("v_open_v", 1), "v_pump": ("v_pump_v", 1),
    "q_rail_event": ("q_rail_event_pc", 1e12), "q_plate": ("q_plate_pc", 1e12),
    "q_gen_event": ("q_gen_event_pc", 1e12), "q_toggle_event": ("q_toggle_event_pc", 1e12),
    "q_cmp_clock": ("q_cmp_clock_pc", 1e12), "q_shift_clock": ("q_shift_clock_pc", 1e12),
    "i_rail_static": ("i_rail_static_ua", 1e6), "i_gen_static": ("i_gen_static_ua", 1e6),
    "i_toggle_static": ("i_toggle_static_ua", 1e6), "i_cmp_static": ("i_cmp_static_ua", 1e6),
    "i_shift_static": ("i_shift_static_ua", 1e6), "i_div": ("i_div_ua", 1e6), "i_leak": ("i_leak_ua", 1e6),
    "i_bias": ("i_bias_ua", 1e6), "i_saturation": ("i_saturation_ua", 1e6),
    "alpha_1": ("alpha_1", 1), "alpha_2": ("alpha_2", 1), "alpha_o": ("alpha_o", 1),
}


def expand(text, root=ROOT, depth=0):
    """The deck with every $ROOT include written in place and every other $ROOT made absolute."""
    if depth > 4:
        raise blocks.BlockError("includes nest deeper than four")
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            path = root / match.group(1)
            if not path.is_file():
                raise blocks.BlockError(f"no file {path} to include")
            lines.append(expand(path.read_text(), root, depth + 1))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines)


def bench(name):
    entries = [entry for entry in tomllib.loads(CONFIGURATION.read_text()).get("bench", []) if entry["name"] == name]
    if len(entries) != 1:
        raise blocks.BlockError(f"{CONFIGURATION} holds {len(entries)} benches named {name}")
    return entries[0]


def link_cosimulation(deck, folder):
    """ngspice lowers the case of a path in sim_args, so each co-simulated file is linked into the run
    folder under a lower-case name and the deck names the link."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    def link(match):
        target = pathlib.Path(match.group(2))
        if not target.is_file():
            raise blocks.BlockError(f"no co-simulation file {target}")
        place = folder / f"cosim{match.start()}"
        place.unlink(missing_ok=True)
        place.symlink_to(target.resolve())
        return f"{match.group(1)}./{place.name}{match.group(3)}"

    return COSIMULATION.sub(link, deck)


def regulation_deck(header_text, netlist_path, folder):
    """The regulation bench's own deck under this corner's header and netlist, to run in folder."""
    text = (ROOT / bench("regulation")["deck"]).read_text()
    title, _, body = text.partition("\n")
    deck = f"{title}\n{header_text.rstrip()}\n.include {netlist_path}\n{expand(body)}\n"
    return link_cosimulation(deck, folder)


def regulation_figures(folder):
    """The regulation bench's figures, read by its own script with the arguments of its post line."""
    words = shlex.split(bench("regulation")["post"])
    if words[:2] != ["python3", "benches/regulation.py"]:
        raise blocks.BlockError(f"the regulation bench's post line is not regulation.py: {' '.join(words)}")
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        status = regulation.main(words[2:] + ["--table", str(pathlib.Path(folder) / "regulation.dat")])
    if status != 0:
        raise blocks.BlockError("the regulation measurement failed")
    return blocks.figures(printed.getvalue())


def main():
    folder = pathlib.Path(blocks.environment("SIGNOFF_DIR"))
    header_path = blocks.environment("SIGNOFF_HEADER")
    netlist_path = pathlib.Path(blocks.environment("SIGNOFF_NETLIST")).resolve()
    try:
        header_text = blocks.header(header_path)
        measured = pump_blocks.power_parameters(header_text, netlist_path, folder / "blocks")
        parameters = power.complete(measured)
        point = power.operating_point(parameters, LOAD)

        blocks.run(regulation_deck(header_text, netlist_path, folder / "regulation"), folder / "regulation",
                   "regulation")
        transistor = regulation_figures(folder / "regulation")
        if "eff_pct" not in transistor:
            raise blocks.BlockError("the regulation run gave no efficiency")
    except (blocks.BlockError, ValueError) as error:
        print(f"model_agreement failed: {error}", file=sys.stderr)
        return 1

    model_pct = 100 * point["eta"]
    figures = {
        "eff_model_pct": model_pct,
        "eff_transistor_pct": transistor["eff_pct"],
        "eff_error_pp": abs(model_pct - transistor["eff_pct"]),
        "idd_model_ua": 1e6 * point["i_dd"],
        "idd_transistor_ua": transistor["idd_ua"],
        "events_per_us_model": 1e-6 * point["f_event"],
        "events_per_us_transistor": transistor["events_per_us"],
    }
    for group, current in power.block_currents(parameters, point).items():
        if group != "bias":
            figures[f"idd_{group}_model_ua"] = 1e6 * current
            figures[f"idd_{group}_transistor_ua"] = transistor[f"idd_{group}_ua"]
    for key, (name, scale) in FIGURES.items():
        figures[name] = scale * parameters[key]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    curve = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        **power.curve_entry(parameters),
        "transistor": {"load_ua": 1e6 * LOAD, "eff_pct": transistor["eff_pct"]},
        "parameters": {name: figures[name] for _, (name, _) in FIGURES.items()},
    }
    (folder / "efficiency.json").write_text(json.dumps(curve, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
