# ──────────────────────────────────────────────────────────────
# benchtime.py   runs, cycles and core-minutes of each bench
# ──────────────────────────────────────────────────────────────

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

RUNS = "build/signoff/lisfa_sky130"

# Core-minutes a kit in the CI budget, first step and goal; printed
# beside the figures, never judged, because the machine's load sets
# the seconds
SHARE = {
    "thresholds": (30.0,  9.0),
    "fft":        (45.0, 13.0),
    "kickback":   (15.0,  4.0),
    "decision":   ( 5.0,  2.0),
    "offset":     (15.0,  4.0),
    "faults":     (15.0,  5.0),
}

# The flash benches count clock cycles, the comparator benches their
# short transients, each from an operating point
COUNT   = re.compile(r"^(\w+): ([0-9]+(?:\.[0-9]+)?) (cycles|transients)\b", re.M)
SUMMARY = re.compile(r"^bench time: (\w+) (\d+) runs ([0-9]+(?:\.[0-9]+)?) (cycles|transients) "
                     r"([0-9]+(?:\.[0-9]+)?) core-minutes$", re.M)


class BenchTimeError(Exception):
    """The run folders or fault logs could not be read."""


# ── bench runs ────────────────────────────────────────────────

def runs(folder):
    """{bench: {corner: [(seconds, count, unit) of each run]}} from the
    run folders, each run lasting from its deck to the end of its log
    and its count read from the line 'BENCH: N cycles' (or transients)
    of the log."""
    folder = Path(folder)
    if not folder.is_dir():
        raise BenchTimeError(f"no bench runs in {folder}; run signoff first")
    found = defaultdict(lambda: defaultdict(list))
    for deck in sorted(folder.glob("*/*/run.sp")):
        log = deck.with_name("run.log")
        if not log.is_file():
            raise BenchTimeError(f"{deck.parent} has a deck and no log")
        bench = deck.parent.parent.name
        counts = [(float(count), unit) for name, count, unit in COUNT.findall(log.read_text(errors="replace"))
                  if name == bench]
        if len(counts) != 1:
            said = "no cycle count" if not counts else f"{len(counts)} cycle counts"
            raise BenchTimeError(f"{log} gives {said} ('{bench}: N cycles' or 'N transients')")
        corner = deck.parent.name.split("_sample_")[0]
        found[bench][corner].append((log.stat().st_mtime - deck.stat().st_mtime, *counts[0]))
    if not found:
        raise BenchTimeError(f"no bench runs in {folder}")
    return found


def totals(corners):
    """(runs, count, unit, core-minutes) of one bench over its corners;
    a bench whose runs count in two units can't be summed."""
    every = [run for each in corners.values() for run in each]
    units = {unit for _, _, unit in every}
    if len(units) != 1:
        raise BenchTimeError(f"runs of one bench count both {' and '.join(sorted(units))}")
    return len(every), sum(count for _, count, _ in every), units.pop(), sum(run[0] for run in every) / 60


def summary(found):
    """One line a bench, read back by faults() from a fault's log."""
    lines = []
    for bench, corners in sorted(found.items()):
        count, cycles, unit, minutes = totals(corners)
        lines.append(f"bench time: {bench} {count} runs {cycles:g} {unit} {minutes:.2f} core-minutes")
    return lines


# ── fault runs ────────────────────────────────────────────────

def faults(folder):
    """{fault: [(bench, runs, count, core-minutes)]} from the summary
    lines that each fault's command printed into its log, and from the
    run folders of a fault that re-runs a row itself (fails = "spec:ROW");
    the clean runs that signoff makes of a command are named 'clean'. A
    fault whose command runs no bench has an empty list."""
    folder = Path(folder)
    found = {}
    if not folder.is_dir():
        return found
    for log in sorted(folder.glob("*/command.log")) + sorted(folder.glob("clean-*.log")):
        name = log.parent.name if log.name == "command.log" else f"clean {log.stem.split('-', 1)[1]}"
        text = log.read_text(errors="replace")
        said = re.findall(r"^bench time: .*$", text, re.M)
        found[name] = [(bench, int(count), float(cycles), float(minutes))
                       for bench, count, cycles, _, minutes in SUMMARY.findall(text)]
        if len(said) != len(found[name]):
            raise BenchTimeError(f"{log} has a bench time line that can't be read")
    for spec in sorted(folder.glob("*/run/spec")):
        if any(spec.glob("*/*/run.sp")):
            name = spec.parent.parent.name
            found[name] = []
            for bench, corners in sorted(runs(spec).items()):
                count, cycles, _, minutes = totals(corners)
                found[name].append((bench, count, cycles, minutes))
    return found


# ── report ────────────────────────────────────────────────────

def share(name):
    first, goal = SHARE[name]
    return f"{first:6.1f} {goal:5.1f}"


def report(found, fault_runs=None):
    fault_runs = fault_runs or {}
    lines = [f"{'bench':12s} {'corner':8s} {'runs':>5s} {'count':>8s} {'s per run':>10s} {'longest':>8s}"]
    total = 0.0
    for bench, corners in sorted(found.items()):
        for corner, each in sorted(corners.items()):
            seconds = [run[0] for run in each]
            lines.append(f"{bench:12s} {corner:8s} {len(each):5d} {sum(run[1] for run in each):8g} "
                         f"{sum(seconds) / len(seconds):10.2f} {max(seconds):8.2f}")
    lines += ["", f"{'bench':12s} {'runs':>5s} {'count':>8s} {'core-min':>9s} {'share':>6s} {'goal':>5s}  unit"]
    for bench, corners in sorted(found.items()):
        count, cycles, unit, minutes = totals(corners)
        total += minutes
        lines.append(f"{bench:12s} {count:5d} {cycles:8g} {minutes:9.2f} "
                     f"{share(bench) if bench in SHARE else '     -     -'}  {unit}")
    fault_minutes = 0.0
    for fault, benches in sorted(fault_runs.items()):
        count = sum(each[1] for each in benches)
        cycles = sum(each[2] for each in benches)
        minutes = sum(each[3] for each in benches)
        fault_minutes += minutes
        lines.append(f"  {fault:10s} {count:5d} {cycles:8g} {minutes:9.2f}"
                     + ("" if benches else "   no bench runs"))
    if fault_runs:
        total += fault_minutes
        count = sum(each[1] for benches in fault_runs.values() for each in benches)
        cycles = sum(each[2] for benches in fault_runs.values() for each in benches)
        lines.append(f"{'faults':12s} {count:5d} {cycles:8g} {fault_minutes:9.2f} {share('faults')}")
    lines.append(f"{'total':12s} {'':5s} {'':8s} {total:9.2f} core-minutes in benches and faults")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the runs, cycles and core-minutes of each bench")
    parser.add_argument("folder", nargs="?", default=RUNS, help="a signoff run's folder")
    parser.add_argument("--summary", metavar="SPEC", help="print one summary line a bench of these run folders")
    args = parser.parse_args(argv)
    try:
        if args.summary:
            print("\n".join(summary(runs(args.summary))))
        else:
            folder = Path(args.folder)
            print("\n".join(report(runs(folder / "spec"), faults(folder / "faults"))))
    except BenchTimeError as error:
        print(f"bench time: ERROR {error}")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
