"""Doubler checks of the design review: largest pair per device, reverse charge, vmid against vout."""
import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import MeasureError, event_launches
from netlist import NetlistError, transistors_of_files
from rawfile import RawError, read
from stress import worst_pairs

SWITCHES = {"xpump.xstage1.xmoa": ("xpump.xstage1.ta", "vmid"), "xpump.xstage1.xmob": ("xpump.xstage1.tb", "vmid"),
            "xpump.xstage2.xmoa": ("xpump.xstage2.ta", "vout"), "xpump.xstage2.xmob": ("xpump.xstage2.tb", "vout")}


def event_charges(time, current, top, out, launches, length):
    """Forward and reverse charge of an output switch in each event.

    The kit reports the magnitude of the channel current, so its direction is taken from the
    switch's two nodes: forward while the top plate is above the output.
    """
    forward, reverse = [], []
    for launch in launches:
        inside = (time >= launch) & (time <= launch + length)
        if inside.sum() < 2:
            raise MeasureError(f"event at {launch:g} s has too few points")
        part, moment = np.abs(current[inside]), time[inside]
        backwards = out[inside] > top[inside]
        forward.append(np.trapezoid(np.where(backwards, 0.0, part), moment))
        reverse.append(np.trapezoid(np.where(backwards, part, 0.0), moment))
    return np.array(forward), np.array(reverse)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--raw", default="doubler.raw")
    parser.add_argument("--settle", type=float, default=1.0e-6)
    parser.add_argument("--event", type=float, default=90e-9)
    args = parser.parse_args(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        devices = transistors_of_files([folder / "run.sp", folder / "cells.spice"])
        names, data = read(folder / args.raw)
        time = np.asarray(data[:, 0])
        column = {name: index for index, name in enumerate(names)}
        launches = event_launches(time, data[:, column["xpump.bp_a"]], data[:, column["xpump.bp_b"]], 1.0)
        launches = launches[(launches > args.settle) & (launches < time[-1] - args.event)]
        if len(launches) == 0:
            raise MeasureError("no event after the settling time")
        ratios = {}
        for switch, (top, out) in SWITCHES.items():
            key = f"i(@n.{switch}.nsg13_hv_pmos[ids])"
            if key not in column:
                raise MeasureError(f"raw file lacks {key}")
            forward, reverse = event_charges(time, np.asarray(data[:, column[key]]), np.asarray(data[:, column[top]]),
                                             np.asarray(data[:, column[out]]), launches, args.event)
            if forward.max() <= 0:
                raise MeasureError(f"{switch} delivered no charge")
            ratios[switch] = float((reverse / np.maximum(forward.max(), 1e-18)).max())
        mid_over = float(np.max(data[time > args.settle, column["vmid"]] - data[time > args.settle, column["vout"]]))
        rows = int(np.searchsorted(time, args.settle))
        per_device = {}
        for device in devices:
            volts, _, pair = worst_pairs([device], names, data, {"run": (rows, len(time))})["run"]
            per_device[device[0]] = (volts, pair)
    except (MeasureError, NetlistError, RawError, KeyError) as error:
        print(f"doubler check failed: {error}", file=sys.stderr)
        return 1
    for device, (volts, pair) in sorted(per_device.items(), key=lambda item: -item[1][0]):
        print(f"pair {device} {pair} {volts:.3f} V")
    for switch, ratio in ratios.items():
        print(f"reverse {switch} {100 * ratio:.2f} % of the event charge")
    print(f"events = {len(launches)}")
    print(f"vpair_doubler_v = {max(volts for volts, _ in per_device.values()):.4f}")
    print(f"reverse_pct = {100 * max(ratios.values()):.4g}")
    print(f"vmid_over_vout_v = {mid_over:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
