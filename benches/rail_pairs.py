"""Largest voltage between any two terminals of any rail transistor, over the rail bench's transients."""
import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import MeasureError
from netlist import NetlistError, transistors_of_files
from rawfile import RawError, read
from stress import worst_pairs

RAIL = "xrail."


def largest_pair(devices, runs):
    """(volts, device, pair, count) over every rail transistor and every run of (names, data)."""
    mine = [device for device in devices if device[0].startswith(RAIL)]
    if not mine:
        raise MeasureError("the deck holds no rail transistor")
    if not runs:
        raise MeasureError("no run to judge")
    worst = (-1.0, "", "")
    for names, data in runs:
        if not names or names[0] != "time":
            raise MeasureError("the raw file's scale is not time")
        found = worst_pairs(mine, names, data, {"run": (0, len(data))})["run"]
        if found[0] > worst[0]:
            worst = found
    return worst + (len(mine),)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--raw", nargs="+", default=["rail_0.raw", "rail_0.6.raw", "rail_1.2.raw"])
    args = parser.parse_args(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        devices = transistors_of_files([folder / "run.sp", folder / "cells.spice"])
        runs = [read(folder / name) for name in args.raw]
        volts, device, pair, count = largest_pair(devices, runs)
    except (MeasureError, NetlistError, RawError, OSError) as error:
        print(f"rail_pairs: {error}", file=sys.stderr)
        return 1
    print(f"transistors = {count}")
    print(f"vpair_max_v = {volts:.4f}")
    print(f"largest pair {pair} of {device}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
