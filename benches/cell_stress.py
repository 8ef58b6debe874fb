"""Largest voltage between two terminals of any transistor of one cell, over spans of a run."""
import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import MeasureError
from netlist import NetlistError, transistors_of_files
from rawfile import RawError, read
from stress import worst_pairs


def spans_of(time, spans):
    """Row ranges of named (begin, end) times, each inside the run and holding points."""
    rows = {}
    for name, begin, end in spans:
        # ngspice may stop a rounding error short of the stop time
        if not time[0] <= begin < end <= time[-1] + 1e-12:
            raise MeasureError(f"span {name} from {begin:g} to {end:g} s is not inside the run")
        first = int(np.searchsorted(time, begin))
        last = int(np.searchsorted(time, end, side="right"))
        if last - first < 2:
            raise MeasureError(f"span {name} holds fewer than two points")
        rows[name] = (first, last)
    rows["max"] = (0, len(time))
    return rows


def devices_under(devices, prefix):
    chosen = [device for device in devices if device[0].startswith(prefix)]
    if not chosen:
        raise MeasureError(f"no transistor under {prefix}")
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--raw", required=True)
    parser.add_argument("--under", default="xdut.", help="instance path of the judged cell")
    parser.add_argument("--span", nargs=3, action="append", required=True, metavar=("NAME", "BEGIN", "END"))
    args = parser.parse_args(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        spans = [(name, float(begin), float(end)) for name, begin, end in args.span]
        devices = devices_under(transistors_of_files([folder / "run.sp", folder / "cells.spice"]), args.under)
        names, data = read(folder / args.raw)
        if names[0] != "time":
            raise MeasureError("the raw file's scale is not time")
        rows = spans_of(np.asarray(data[:, 0]), spans)
        worst = worst_pairs(devices, names, data, rows)
    except (MeasureError, NetlistError, RawError, ValueError) as error:
        print(f"cell stress measurement failed: {error}", file=sys.stderr)
        return 1
    print(f"transistors = {len(devices)}")
    for span, (volts, device, pair) in worst.items():
        print(f"vpair_{span}_v = {volts:.4f}")
        print(f"span {span}: largest pair {pair} of {device}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
