"""Figures of the regulation and quiescent benches, from the table the deck writes."""
import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import (MeasureError, check_reservoirs, cycle_starts, efficiency_pct, event_launches, largest_step,
                     mean, output_energy, quiescent_current, read_table, ripple, whole_cycles)

CLOCK_PERIOD = 100e-9
COLUMNS = ["out", "idd", "idd_rail", "idd_gen", "idd_cmp", "idd_ls", "plate_a", "plate_b", "mid", "rail"]


def figures(table, vdd, iload, cload, begin, end, reservoirs):
    time = table["time"]
    launches = event_launches(time, table["plate_a"], table["plate_b"], 1.0)
    first, last = whole_cycles(cycle_starts(launches, CLOCK_PERIOD), begin, end)
    result = {
        "vout_mean_v": mean(time, table["out"], first, last),
        "vout_ripple_mv": 1e3 * ripple(time, table["out"], first, last),
        "idd_ua": 1e6 * mean(time, table["idd"], first, last),
        "window_us": 1e6 * (last - first),
        "events_per_us": 1e-6 * len(launches[(launches >= first) & (launches < last)]) / (last - first),
        "step_max_mv": 1e3 * largest_step(time, table["out"], launches[launches >= begin], 45e-9),
    }
    for block in ("rail", "gen", "cmp", "ls"):
        result[f"idd_{block}_ua"] = 1e6 * mean(time, table[f"idd_{block}"], first, last)
    if iload > 0:
        # an unsettled reservoir voids the efficiency alone; the mean, ripple and currents still stand
        stored = {name: (table[name], capacitance) for name, capacitance in reservoirs.items()}
        try:
            check_reservoirs(time, stored, output_energy(time, table["out"], iload, cload, first, last), first, last)
        except MeasureError as error:
            print(f"efficiency not measured: {error}", file=sys.stderr)
        else:
            result["eff_pct"] = efficiency_pct(time, table["out"], table["idd"], vdd, iload, cload, first, last)
    return result


def reservoir(text):
    """NAME=CAPACITANCE, NAME a column of the table."""
    name, _, value = text.partition("=")
    if name not in COLUMNS or not value:
        raise argparse.ArgumentTypeError(f"{text} is not COLUMN=CAPACITANCE")
    return name, float(value)


def quiescent(table, begin, end, settle=0.3e-6):
    """No load: one event after begin and the quiet time after it."""
    time = table["time"]
    launches = event_launches(time, table["plate_a"], table["plate_b"], 1.0)
    launches = launches[(launches >= begin) & (launches <= end)]
    if len(launches) == 0:
        raise MeasureError("no event after the settling time")
    last = launches[-1]
    following = launches[launches > launches[0] + settle]
    if len(following) and following[0] < end:
        last = launches[0]
        end = following[0]
    current, step, droop = quiescent_current(time, table["out"], table["idd"], last, settle, end)
    return {"idd_ua": 1e6 * current, "step_mv": 1e3 * step, "droop_mv_per_us": 1e-3 * droop,
            "cycle_us": 1e6 * step / droop}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", default="regulation.dat")
    parser.add_argument("--iload", type=float, required=True)
    parser.add_argument("--cload", type=float, default=100e-12)
    parser.add_argument("--begin", type=float, default=1.0e-6)
    parser.add_argument("--end", type=float, default=4.0e-6)
    parser.add_argument("--reservoir", type=reservoir, action="append", default=[],
                        help="an uncounted capacitor whose energy must not change over the window")
    args = parser.parse_args(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        table = read_table(folder / args.table, COLUMNS)
        if args.iload > 0:
            result = figures(table, vdd, args.iload, args.cload, args.begin, args.end, dict(args.reservoir))
        else:
            result = quiescent(table, args.begin, args.end)
    except MeasureError as error:
        print(f"regulation measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
