"""Initial conditions of the pump and rail between two regulation cycles, from a run that saves every node."""
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import MeasureError, rising_edges  # noqa: E402
import rawfile  # noqa: E402

CLOCK_PERIOD = 100e-9
HIERARCHY = {"xdut", "xpump", "xstage1", "xstage2", "xdrive", "xrail"}
PLATE_A = "xdut.xpump.bp_a"
PLATE_B = "xdut.xpump.bp_b"


def state_nodes(names):
    """The analog nets of the pump and the rail, and the output; no device's inner node."""
    chosen = []
    for name in names:
        path = name.split(".")
        if name == "vout" or (path[0] == "xdut" and len(path) > 1 and set(path[:-1]) <= HIERARCHY
                              and path[1] in {"xpump", "xrail", "vmid", "vpump"}):
            chosen.append(name)
    return chosen


def quiet_moment(time, plate_a, plate_b, after, settle):
    """A moment `settle` after the last event of a regulation cycle that left plate b high.

    The controller leaves reset with plate b high, and the output is then above the comparator's
    threshold, so a run started here waits for the droop and then opens a cycle with plate a.
    """
    launches_b = rising_edges(time, plate_b, 1.0)
    launches = np.sort(np.concatenate([rising_edges(time, plate_a, 1.0), launches_b]))
    for launch, following in zip(launches[:-1], launches[1:]):
        last_of_cycle = following - launch > 1.5 * CLOCK_PERIOD and following - launch > settle
        if launch > after and last_of_cycle and np.min(np.abs(launches_b - launch)) < 1e-12:
            return launch + settle
    raise MeasureError(f"no regulation cycle ends with plate b after {after:g} s")


def ic_lines(time, columns, names, moment):
    return [f".ic v({name})={np.interp(moment, time, columns[name]):.4f}" for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("raw")
    parser.add_argument("--after", type=float, default=4e-6)
    parser.add_argument("--settle", type=float, default=80e-9, help="time after the cycle's last launch")
    args = parser.parse_args(argv)
    try:
        names, data = rawfile.read(args.raw)
        index = {name: number for number, name in enumerate(names)}
        for needed in ("time", PLATE_A, PLATE_B, "vout"):
            if needed not in index:
                raise MeasureError(f"{args.raw} lacks {needed}")
        time = np.asarray(data[:, index["time"]])
        moment = quiet_moment(time, data[:, index[PLATE_A]], data[:, index[PLATE_B]], args.after, args.settle)
        nodes = state_nodes(names)
        columns = {name: np.asarray(data[:, index[name]]) for name in nodes}
    except (MeasureError, rawfile.RawError) as error:
        print(f"settled state failed: {error}", file=sys.stderr)
        return 1
    raw = pathlib.Path(args.raw)
    print(f"* written by benches/settled_state.py from {raw.parent.name}/{raw.name} at {1e6 * moment:.3f} us")
    print("\n".join(ic_lines(time, columns, nodes, moment)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
