"""Rise and fall times of the driver's outputs, from the table that benches/driver.sp writes."""
import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import MeasureError, read_table, rising_edges

OUTPUTS = ("bp_a", "bp_b", "g3", "g4")


def transitions(time, wave, high, after):
    """10 to 90% rise and fall times of the edges that start after a given time.

    An edge still open at the end of the run is left out; one that turns back before
    its 90% level is an error, since pairing it with the next edge would hide it.
    """
    if high <= 0:
        raise MeasureError("the supply of the outputs is not above ground")
    lower, upper = 0.1 * high, 0.9 * high
    found = []
    for sign, start_level, end_level in ((1.0, lower, upper), (-1.0, -upper, -lower)):
        starts = rising_edges(time, sign * wave, start_level)
        ends = rising_edges(time, sign * wave, end_level)
        starts = starts[starts > after]
        lengths = []
        for number, start in enumerate(starts):
            later = ends[ends > start]
            if len(later) == 0:
                break
            if number + 1 < len(starts) and later[0] > starts[number + 1]:
                raise MeasureError(f"an edge at {start:g} s turns back before its 90% level")
            lengths.append(later[0] - start)
        if not lengths:
            raise MeasureError("no whole edge after the settling time")
        found.append(np.array(lengths))
    return found[0], found[1]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", default="driver_edges.txt")
    parser.add_argument("--after", type=float, default=50e-9)
    args = parser.parse_args(argv)
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / args.table
    columns = [f"v({name})" for name in OUTPUTS] + ["v(vpump)"]
    try:
        table = read_table(path, columns)
        time = table[next(iter(table))]
        high = float(np.mean(table["v(vpump)"]))
        figures = {}
        for name in OUTPUTS:
            rise, fall = transitions(time, table[f"v({name})"], high, args.after)
            figures[f"{name}_rise_ns"] = 1e9 * rise.max()
            figures[f"{name}_fall_ns"] = 1e9 * fall.max()
    except MeasureError as error:
        print(f"plate edges failed: {error}", file=sys.stderr)
        return 1
    figures["plate_rise_ns"] = max(figures["bp_a_rise_ns"], figures["bp_b_rise_ns"])
    figures["plate_fall_ns"] = max(figures["bp_a_fall_ns"], figures["bp_b_fall_ns"])
    figures["boost_rise_ns"] = max(figures["g3_rise_ns"], figures["g4_rise_ns"])
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
