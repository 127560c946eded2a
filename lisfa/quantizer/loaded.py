# ──────────────────────────────────────────────────────────────
# loaded.py   kickback, decision and history with wiring load
# ──────────────────────────────────────────────────────────────

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lisfa.quantizer import sizing, tables
from lisfa.quantizer.harness import HarnessError, run, with_wiring

RUNS   = "build/loaded"
SPICE  = Path("build/spice")
WIRING = sizing.WIRING     # F on each preamplifier output

# Design targets on the schematic: half of the kickback row, a third
# of the decision row, so that the layout has the rest, and a tenth of
# the decision's 1 mV overdrive for the threshold shift of a history
TARGETS = {
    "kickback": ("tap_mv",      5.0, "mV"),
    "decision": ("decision_ns", 5.0, "ns"),
    "history":  ("history_mv",  0.1, "mV"),
}

# bench, added wiring capacitance, cells
CASES = [
    ("kickback", 0.0,    ["lisfa_flash4"]),
    ("kickback", WIRING, ["lisfa_flash4"]),
    ("decision", WIRING, ["lisfa_comparator", "lisfa_bias", "lisfa_clock"]),
    ("history",  WIRING, ["lisfa_comparator", "lisfa_bias", "lisfa_clock"]),
]


class LoadedError(Exception):
    """A run could not be made or printed no figure."""


def corners(path=tables.LIMITS):
    """Each locked corner as the harness takes it."""
    return [dict(corner.params, name=corner.name, process=corner.process, temp=corner.temp, vdd=corner.vdd,
                 res=corner.res, cap=corner.cap) for corner in tables.read_corners(path)]


def cells(names, capacitance, folder=SPICE):
    texts = []
    for name in names:
        path = Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise LoadedError(f"no netlist {path}; run make build")
        texts.append(path.read_text())
    text = "\n".join(texts)
    return with_wiring(text, capacitance) if capacitance else text


def one(bench, capacitance, names, corner, folder):
    figure = TARGETS[bench][0]
    tag = f"{bench}_{corner['name']}_{round(capacitance * 1e15)}f"
    try:
        figures, output = run(f"benches/{bench}.sp", cells(names, capacitance, SPICE), Path(folder) / tag, corner)
    except HarnessError as error:
        raise LoadedError(f"{tag}: {error}")
    # a wrong decision misses the target; any other void is an error
    if figure not in figures and bench == "decision" and "wrong or missing" in output:
        return math.inf
    if figure not in figures:
        raise LoadedError(f"{tag}: the bench printed no {figure}; see {Path(folder) / tag}")
    return figures[figure]


def judge(values):
    """Rows (bench, wiring, corner, value, limit, passed) and whether all pass."""
    rows = []
    for (bench, capacitance, corner), value in sorted(values.items()):
        limit = TARGETS[bench][1]
        rows.append((bench, capacitance, corner, value, limit, value <= limit))
    if not rows:
        raise LoadedError("nothing was run")
    return rows, all(row[5] for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="kickback and decision against the design targets")
    parser.add_argument("--folder", default=RUNS)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")
    parser.add_argument("--listed-miss", action="append", default=[], metavar="BENCH",
                        help="a bench that is known to miss its target and listed in signoff/pending")
    args = parser.parse_args(argv)
    try:
        jobs = {}
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            for corner in corners():
                for bench, capacitance, names in CASES:
                    jobs[(bench, capacitance, corner["name"])] = pool.submit(one, bench, capacitance, names, corner,
                                                                             args.folder)
            values = {key: job.result() for key, job in jobs.items()}
        rows, passed = judge(values)
    except (LoadedError, tables.TableError, KeyError, ValueError) as error:
        print(f"loaded: ERROR {error}")
        return 2
    for bench, capacitance, corner, value, limit, held in rows:
        figure, _, unit = TARGETS[bench]
        print(f"{'PASS' if held else 'FAIL'}  {bench:9s} {1e15 * capacitance:4.0f} fF  {corner:8s} "
              f"{figure:12s} {value:8.3f} {unit} (target {limit} {unit})")
    failed = {row[0] for row in rows if not row[5]}
    unexpected = failed - set(args.listed_miss)
    mended = set(args.listed_miss) - failed
    for name in sorted(mended):
        print(f"loaded: {name} meets its target but is still listed as a miss; take it off the list")
    print(f"loaded: {'PASS' if passed else 'FAIL'}")
    return 1 if unexpected or mended else 0


if __name__ == "__main__":
    sys.exit(main())
