"""Prints how long each bench run of a sign-off took, from its run folder."""
import collections
import pathlib
import re
import sys

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def run_times(spec):
    """Seconds of each run folder under spec/BENCH/RUN, from its deck to its log, or from a command
    bench's command line to its log."""
    starts = [(deck, deck.with_name("run.log")) for deck in spec.glob("*/*/run.sp")]
    starts += [(line, line.with_name("command.log")) for line in spec.glob("*/*/command.log.cmd")]
    times = []
    for start, log in sorted(starts):
        simulated = simulated_seconds(start.read_text(errors="replace")) if start.suffix == ".sp" else None
        seconds = log.stat().st_mtime - start.stat().st_mtime if log.is_file() else None
        times.append((start.parent.parent.name, start.parent.name, seconds, simulated))
    return times


def simulated_seconds(deck_text):
    """Stop time of the deck's one transient, or None where it has none or several or runs in a loop."""
    if re.search(r"^\s*(foreach|while|repeat|dowhile)\b", deck_text, flags=re.IGNORECASE | re.MULTILINE):
        return None
    stops = re.findall(r"^\s*tran\s+\S+\s+([0-9.]+(?:e-?[0-9]+)?)([fpnum]?)\b", deck_text,
                       flags=re.IGNORECASE | re.MULTILINE)
    if len(stops) != 1:
        return None
    value, suffix = stops[0]
    return float(value) * SUFFIXES.get(suffix.lower(), 1.0)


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
    for bench, run, seconds, simulated in times:
        if seconds is None:
            print(f"{bench:16s} {run:24s} no log")
            continue
        totals[bench] += seconds
        rate = f"{seconds / (simulated * 1e6):8.0f} s a simulated us" if simulated else ""
        print(f"{bench:16s} {run:24s} {seconds:8.0f} s {rate}")
    for bench, seconds in sorted(totals.items()):
        print(f"{bench:16s} {'all runs':24s} {seconds:8.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
