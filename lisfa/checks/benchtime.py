# ──────────────────────────────────────────────────────────────
# benchtime.py   time of each bench run, by corner
# ──────────────────────────────────────────────────────────────

import argparse
import sys
from collections import defaultdict
from pathlib import Path

RUNS = "build/signoff/lisfa_sky130/spec"

# Core-minutes of each bench per kit in the CI budget; printed beside
# the runs, never judged, because the machine's load sets the seconds
SHARE = {"offset": 6.0, "decision": 2.5, "kickback": 2.5, "thresholds": 12.0, "fft": 7.0}


class BenchTimeError(Exception):
    """The run folders could not be read."""


def runs(folder):
    """{bench: {corner: [seconds of each run]}} from the run folders,
    each run lasting from its deck to the end of its log."""
    folder = Path(folder)
    if not folder.is_dir():
        raise BenchTimeError(f"no bench runs in {folder}; run signoff first")
    found = defaultdict(lambda: defaultdict(list))
    for deck in sorted(folder.glob("*/*/run.sp")):
        log = deck.with_name("run.log")
        if not log.is_file():
            raise BenchTimeError(f"{deck.parent} has a deck and no log")
        corner = deck.parent.name.split("_sample_")[0]
        found[deck.parent.parent.name][corner].append(log.stat().st_mtime - deck.stat().st_mtime)
    if not found:
        raise BenchTimeError(f"no bench runs in {folder}")
    return found


def report(found):
    lines = [f"{'bench':10s} {'corner':8s} {'runs':>5s} {'s per run':>10s} {'longest':>8s}"]
    for bench, corners in sorted(found.items()):
        total = 0.0
        for corner, seconds in sorted(corners.items()):
            total += sum(seconds)
            lines.append(f"{bench:10s} {corner:8s} {len(seconds):5d} {sum(seconds) / len(seconds):10.2f} "
                         f"{max(seconds):8.2f}")
        share = f", share {SHARE[bench]:.1f}" if bench in SHARE else ""
        lines.append(f"{bench:10s} {'all':8s} {sum(map(len, corners.values())):5d} "
                     f"{total / 60:10.2f} core-minutes{share}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the time of each bench run")
    parser.add_argument("folder", nargs="?", default=RUNS)
    args = parser.parse_args(argv)
    try:
        print("\n".join(report(runs(args.folder))))
    except BenchTimeError as error:
        print(f"bench time: ERROR {error}")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
