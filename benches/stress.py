"""Largest voltage between any two terminals of any transistor, by phase of operation."""
import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import MeasureError, rising_edges
from netlist import NetlistError, transistors_of_files
from rawfile import RawError, read

PAIRS = [("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b")]
SOFT_STEP = 0.4e-6
FIRST_GRANT = 0.1e-6


def worst_pairs(devices, names, data, spans):
    """For each named span of rows: (volts, device, pair) of the largest terminal pair."""
    column = {name: index for index, name in enumerate(names)}
    missing = sorted({node for _, _, nodes in devices for node in nodes.values()
                      if node != "0" and node not in column})
    if missing:
        raise MeasureError(f"raw file lacks {len(missing)} transistor nodes, such as {missing[0]}")
    worst = {span: (-1.0, "", "") for span in spans}
    for path, _, nodes in devices:
        for span, (first, last) in spans.items():
            if last <= first:
                continue
            wave = {}
            for terminal, node in nodes.items():
                wave[terminal] = 0.0 if node == "0" else data[first:last, column[node]]
            for one, other in PAIRS:
                value = float(np.max(np.abs(wave[one] - wave[other] + np.zeros(last - first))))
                if value > worst[span][0]:
                    worst[span] = (value, path, f"{one}{other}")
    return worst


def startup_spans(time, ready, en_sync, threshold, t_on):
    """First events, each soft-start step and regulation after the hand-over."""
    def row(moment):
        return int(np.searchsorted(time, moment))

    sync_rises = rising_edges(time, en_sync, threshold)
    ready_rises = rising_edges(time, ready, threshold)
    sync_rises = sync_rises[sync_rises > t_on]
    ready_rises = ready_rises[ready_rises > t_on]
    if len(sync_rises) == 0 or len(ready_rises) == 0:
        raise MeasureError("the enable never reached the controller's output, or ready never rose")
    start, handover = sync_rises[0] + FIRST_GRANT, ready_rises[0]
    spans = {"first": (row(t_on), row(min(t_on + 0.5e-6, handover)))}
    for step, share in enumerate((25, 50, 75, 100)):
        begin = start + step * SOFT_STEP
        end = handover if share == 100 else min(start + (step + 1) * SOFT_STEP, handover)
        spans[f"soft{share}"] = (row(begin), row(end))
    spans["regulation"] = (row(handover), len(time))
    spans["max"] = (0, len(time))
    return spans, handover


def reenable_spans(time, t_settle, t_off, t_again):
    """Regulation before the disable, the time off and the re-enable."""
    def row(moment):
        return int(np.searchsorted(time, moment))

    if not t_settle < t_off < t_again < time[-1]:
        raise MeasureError("the disable and re-enable times do not fall inside the run in order")
    spans = {"regulation": (row(t_settle), row(t_off)), "off": (row(t_off), row(t_again)),
             "reenable": (row(t_again), len(time)), "max": (row(t_settle), len(time))}
    return spans


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--raw", default="stress.raw")
    parser.add_argument("--on", type=float, help="en rises, from the disabled state")
    parser.add_argument("--settle", type=float, help="start of the regulation span of a re-enable run")
    parser.add_argument("--off", type=float, help="en falls")
    parser.add_argument("--again", type=float, help="en rises again")
    args = parser.parse_args(argv)
    if (args.on is None) == (args.off is None):
        parser.error("give either --on, or --settle, --off and --again")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    threshold = 0.5 * float(os.environ["SIGNOFF_VDD_CORE"])
    try:
        devices = transistors_of_files([folder / "run.sp", folder / "cells.spice"])
        names, data = read(folder / args.raw)
        if names[0] != "time":
            raise MeasureError("the raw file's scale is not time")
        time = np.asarray(data[:, 0])
        if args.on is not None:
            spans, handover = startup_spans(time, np.asarray(data[:, names.index("ready")]),
                                            np.asarray(data[:, names.index("xdut.en_sync")]), threshold, args.on)
            print(f"handover_us = {1e6 * (handover - args.on):.4g}")
        else:
            spans = reenable_spans(time, args.settle, args.off, args.again)
        worst = worst_pairs(devices, names, data, spans)
    except (MeasureError, NetlistError, RawError, ValueError) as error:
        print(f"stress measurement failed: {error}", file=sys.stderr)
        return 1
    print(f"transistors = {len(devices)}")
    for span, (volts, device, pair) in worst.items():
        if volts < 0:
            print(f"span {span} is empty: hand-over came first")
            continue
        print(f"vpair_{span}_v = {volts:.4f}")
        print(f"span {span}: largest pair {pair} of {device}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
