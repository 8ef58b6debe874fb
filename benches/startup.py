"""Start-up time to within 2% of the final output."""
import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import MeasureError, mean, read_table


def settle_time(time, vout, start, band, tail):
    """Time from start until vout stays within band of its mean over the last tail seconds."""
    final = mean(time, vout, time[-1] - tail, time[-1])
    outside = np.nonzero(np.abs(vout - final) > band * abs(final))[0]
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    if last + 1 >= len(time):
        raise MeasureError("the output never settled")
    settled = time[last + 1]
    if time[-1] - settled < tail:
        raise MeasureError("the output settled too late to read its final value")
    return max(settled - start, 0.0), final


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", default="startup.dat")
    parser.add_argument("--enable", type=float, required=True)
    parser.add_argument("--band", type=float, default=0.02)
    parser.add_argument("--tail", type=float, default=1e-6)
    args = parser.parse_args(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = read_table(folder / args.table, ["out"])
        settle, final = settle_time(table["time"], table["out"], args.enable, args.band, args.tail)
    except MeasureError as error:
        print(f"start-up measurement failed: {error}", file=sys.stderr)
        return 1
    peak = float(table["out"].max())
    print(f"t_settle_us = {1e6 * settle:.4g}")
    print(f"vout_final_v = {final:.5g}")
    print(f"overshoot_mv = {1e3 * (peak - final):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
