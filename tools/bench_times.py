"""Prints how long each bench run of a sign-off took, from its run folder."""
import collections
import pathlib
import sys


def run_times(spec):
    """Seconds of each run folder under spec/BENCH/RUN, from its deck to its log."""
    times = []
    for deck in sorted(spec.glob("*/*/run.sp")):
        log = deck.with_name("run.log")
        if not log.is_file():
            times.append((deck.parent.parent.name, deck.parent.name, None))
            continue
        times.append((deck.parent.parent.name, deck.parent.name, log.stat().st_mtime - deck.stat().st_mtime))
    return times


def main(argv):
    if len(argv) != 1:
        print("usage: bench_times.py build/signoff/NAME", file=sys.stderr)
        return 2
    spec = pathlib.Path(argv[0]) / "spec"
    times = run_times(spec)
    if not times:
        print(f"no bench runs under {spec}", file=sys.stderr)
        return 1
    totals = collections.defaultdict(float)
    for bench, run, seconds in times:
        if seconds is None:
            print(f"{bench:16s} {run:24s} no log")
            continue
        totals[bench] += seconds
        print(f"{bench:16s} {run:24s} {seconds:8.0f} s")
    for bench, seconds in sorted(totals.items()):
        print(f"{bench:16s} {'all runs':24s} {seconds:8.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
