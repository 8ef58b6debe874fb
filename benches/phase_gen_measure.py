"""Figures of the phase_gen bench, from the raw file that its deck writes."""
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

SIGNALS = ["vdd_dut", "toggle0_hv", "toggle1_hv", "en_hv", "xdut.s0", "xdut.s1",
           "p1", "p2", "p3", "p4", "p5", "p6", "i(vdut)"]
PHASES = ["p1", "p2", "p3", "p4", "p5", "p6"]
REST = {"p1": 0, "p2": 1, "p3": 0, "p4": 1, "p5": 1, "p6": 1}
GENERATOR = "xdut."


def crossings(time, value, level):
    """Times and directions (+1 rising, -1 falling) where value crosses level, interpolated."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    start, stop = value[index], value[index + 1]
    moment = time[index] + (level - start) / (stop - start) * (time[index + 1] - time[index])
    return moment, np.where(above[index + 1], 1, -1)


def edges(time, value, level, begin, end):
    moment, sense = crossings(time, value, level)
    keep = (moment >= begin) & (moment <= end)
    return moment[keep], sense[keep]


def lead_time(time, rising, falling, level, begin, end):
    """Smallest time from a rise of `rising` to a later fall of `falling`.

    At each fall of `falling` the other signal must already be high, and the figure is the time
    since its last rise. Where it is still low the figure is negative, by the time until it rises
    (or to the end of the window).
    """
    rise_time, rise_sense = edges(time, rising, level, begin, end)
    fall_time, fall_sense = edges(time, falling, level, begin, end)
    worst = None
    for moment in fall_time[fall_sense < 0]:
        before = rise_time < moment
        if before.any() and rise_sense[before][-1] > 0:
            value = moment - rise_time[before][-1]
        elif not before.any() and np.interp(moment, time, rising) > level:
            continue
        else:
            later = rise_time[(rise_time > moment) & (rise_sense > 0)]
            value = -((later[0] if later.size else end) - moment)
        worst = value if worst is None else min(worst, value)
    if worst is None:
        raise MeasureError("no falling edge to judge")
    return worst


def low_pulses(time, value, level, begin, end):
    """Widths of the low pulses that start and end inside the window."""
    moment, sense = edges(time, value, level, begin, end)
    widths = [moment[index + 1] - moment[index] for index in range(len(moment) - 1)
              if sense[index] < 0 and sense[index + 1] > 0]
    return np.array(widths)


def events(time, table, level, begin, end):
    """First and last phase edge of each event, an event starting at each change of s0."""
    starts, _ = edges(time, table["xdut.s0"], level, begin, end)
    if starts.size == 0:
        raise MeasureError("no event in the window")
    bounds = list(starts) + [end]
    found = []
    for index, start in enumerate(starts):
        moments = []
        for phase in PHASES:
            moment, _ = edges(time, table[phase], level, start, bounds[index + 1])
            moments.extend(moment)
        if not moments:
            raise MeasureError(f"event at {start:g} s moves no phase")
        found.append((min(moments), max(moments)))
    return starts, found


def delays(time, source, target, level, begin, end):
    """Delay from each edge of source to the next edge of target in the same sense."""
    source_time, source_sense = edges(time, source, level, begin, end)
    target_time, target_sense = edges(time, target, level, begin, end)
    rise, fall = [], []
    for moment, sense in zip(source_time, source_sense):
        later = target_time[(target_time > moment) & (target_sense == sense)]
        if later.size == 0:
            raise MeasureError(f"edge at {moment:g} s does not arrive")
        (rise if sense > 0 else fall).append(later[0] - moment)
    if not rise or not fall:
        raise MeasureError("delay needs a rising and a falling edge")
    return np.array(rise), np.array(fall)


def supply_charge(time, current, begin, end):
    """Charge drawn from the supply between two times; ngspice gives a source's current as negative."""
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 2:
        raise MeasureError(f"too few points between {begin:g} s and {end:g} s")
    return -float(np.trapezoid(current[inside], time[inside])), time[inside][-1] - time[inside][0]


def figures(table, begin, end, rest_times, idle, quiet):
    missing = [name for name in ["time"] + SIGNALS if name not in table]
    if missing:
        raise MeasureError(f"signals missing: {', '.join(missing)}")
    time = table["time"]
    vdd = float(np.median(table["vdd_dut"]))
    if not vdd > 0:
        raise MeasureError("supply is not positive")
    level = vdd / 2
    result = {}

    rise, fall = delays(time, table["xdut.s0"], table["xdut.s1"], level, begin, end)
    result["delay_ns"] = 1e9 * float(np.mean(np.concatenate([rise, fall])))
    result["delay_rise_ns"] = 1e9 * float(np.mean(rise))
    result["delay_fall_ns"] = 1e9 * float(np.mean(fall))

    starts, found = events(time, table, level, begin, end)
    toggles = np.sort(np.concatenate([crossings(time, table[name], level)[0]
                                      for name in ("toggle0_hv", "toggle1_hv")]))
    launches = []
    for first, _last in found:
        before = toggles[toggles < first]
        if before.size == 0:
            raise MeasureError(f"event at {first:g} s has no toggle before it")
        launches.append(first - before[-1])
    result["launch_ns"] = 1e9 * min(launches)
    result["launch_max_ns"] = 1e9 * max(launches)
    result["event_ns"] = 1e9 * max(last - first for first, last in found)

    p1, p2, p3, p4 = (table[f"p{index}"] for index in (1, 2, 3, 4))
    result["gate_gap_ns"] = 1e9 * min(lead_time(time, p3, p4, level, begin, end),
                                      lead_time(time, p4, p3, level, begin, end))
    result["plate_overlap_ns"] = 1e9 * min(lead_time(time, p1, p2, level, begin, end),
                                           lead_time(time, p2, p1, level, begin, end))
    strobes = np.concatenate([low_pulses(time, table[phase], level, begin, end) for phase in ("p5", "p6")])
    if strobes.size == 0:
        raise MeasureError("no reset strobe in the window")
    result["strobe_ns"] = 1e9 * float(strobes.min())
    result["strobe_max_ns"] = 1e9 * float(strobes.max())
    result["events"] = len(starts)

    rest_ok = 1
    for moment in rest_times:
        if not time[0] <= moment <= time[-1]:
            raise MeasureError(f"rest time {moment:g} s is outside the run")
        for phase, rail in REST.items():
            if abs(np.interp(moment, time, table[phase]) - rail * vdd) > 0.05:
                rest_ok = 0
    result["rest_ok"] = rest_ok
    result["quiet_edges"] = sum(len(edges(time, table[name], level, *quiet)[0]) for name in ["xdut.s0"] + PHASES)

    idle_charge, idle_span = supply_charge(time, table["i(vdut)"], *idle)
    idle_current = idle_charge / idle_span
    result["idd_ua"] = 1e6 * idle_current
    charge, span = supply_charge(time, table["i(vdut)"], begin, end)
    result["charge_pc"] = 1e12 * (charge - idle_current * span) / len(starts)
    return result


def largest_pair(devices, names, data, settle):
    """(volts, device, pair) over every transistor of the generator, from `settle` to the end."""
    mine = [device for device in devices if device[0].startswith(GENERATOR)]
    if not mine:
        raise MeasureError("the deck holds no generator transistor")
    time = np.asarray(data[:, 0])
    first = int(np.searchsorted(time, settle))
    if first >= len(time) - 1:
        raise MeasureError(f"the run ends before {settle:g} s")
    volts, device, pair = worst_pairs(mine, names, data, {"run": (first, len(time))})["run"]
    return volts, device, pair, len(mine)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--raw", default="phase_gen.raw")
    parser.add_argument("--window", nargs=2, type=float, required=True, metavar=("BEGIN", "END"))
    parser.add_argument("--rest", nargs="+", type=float, required=True)
    parser.add_argument("--idle", nargs=2, type=float, required=True, metavar=("BEGIN", "END"))
    parser.add_argument("--quiet", nargs=2, type=float, required=True, metavar=("BEGIN", "END"),
                        help="disabled with the toggles moving, where nothing may switch")
    parser.add_argument("--settle", type=float, required=True, help="pairs are judged from here on")
    args = parser.parse_args(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        names, data = read(folder / args.raw)
        if names[0] != "time":
            raise MeasureError("the raw file's scale is not time")
        table = {name: np.asarray(data[:, index]) for index, name in enumerate(names)}
        result = figures(table, args.window[0], args.window[1], args.rest, args.idle, args.quiet)
        devices = transistors_of_files([folder / "run.sp", folder / "cells.spice"])
        volts, device, pair, count = largest_pair(devices, names, data, args.settle)
    except (MeasureError, NetlistError, RawError) as error:
        print(f"phase_gen_measure: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"transistors = {count}")
    print(f"vpair_max_v = {volts:.4f}")
    print(f"largest pair {pair} of {device}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
