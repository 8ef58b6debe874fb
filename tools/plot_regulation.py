"""Draws the output and the bottom plates of a regulation run, for the README.

    python3 tools/plot_regulation.py RUN_FOLDER doc/plots/regulation_tt.png
"""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
from measure import read_table  # noqa: E402


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    table = read_table(pathlib.Path(argv[0]) / "regulation.dat", ["out", "plate_a", "plate_b"])
    time = 1e6 * table["time"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4), sharex=True, height_ratios=(2, 1))
    top.plot(time, table["out"], linewidth=0.8)
    top.set_ylabel("vout (V)")
    top.grid(alpha=0.3)
    bottom.plot(time, table["plate_a"], linewidth=0.6, label="bp_a")
    bottom.plot(time, table["plate_b"], linewidth=0.6, label="bp_b")
    bottom.set_ylabel("plates (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right", fontsize=7)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(argv[1], dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
