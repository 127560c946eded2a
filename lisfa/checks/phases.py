# ──────────────────────────────────────────────────────────────
# phases.py   clock phases of the extracted flash
# ──────────────────────────────────────────────────────────────

import argparse
import re
import sys
from pathlib import Path

from lisfa.quantizer import loaded, tables

RUNS    = "build/phases/spec/phases"
NAMES   = ["isolate_up", "latch_up", "latch_down", "isolate_down", "equalize_on", "equalize_off"]
FIGURE  = re.compile(r"^(\w+)_ns\s*=\s*(\S+)\s*$", re.M)

# ── limits ────────────────────────────────────────────────────
# ISOLATE leads and trails LATCH, equalising starts at once after the
# falling edge, outlasts the 5 ns input ramp and ends 10 ns or more
# before the next rising edge at 25 MS/s.
GUARD        = 0.1       # ns, ISOLATE before and after LATCH
ON_LATEST    = 0.5       # ns
OFF_EARLIEST = 5.5       # ns
OFF_LATEST   = 10.0      # ns


class PhasesError(Exception):
    """A run is missing, voided or unreadable."""


def read_run(path):
    """The six crossings of a run, ns after their edges."""
    path = Path(path)
    if not path.is_file():
        raise PhasesError(f"no run log {path}")
    found = {}
    for name, value in FIGURE.findall(path.read_text()):
        if name in found:
            raise PhasesError(f"{path}: {name}_ns printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise PhasesError(f"{path}: unreadable {name}_ns {value!r}")
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise PhasesError(f"{path}: no {', '.join(name + '_ns' for name in missing)}; the run is void")
    return found


def misses(times):
    """The limits a run misses, as (limit, words); the limits are lead,
    trail, on and off."""
    said = []
    lead  = round(times["latch_up"] - times["isolate_up"], 6)
    trail = round(times["isolate_down"] - times["latch_down"], 6)
    if lead < GUARD:
        said.append(("lead", f"ISOLATE leads LATCH by {lead:.2f} ns (at least {GUARD})"))
    if trail < GUARD:
        said.append(("trail", f"ISOLATE trails LATCH by {trail:.2f} ns (at least {GUARD})"))
    if times["equalize_on"] > ON_LATEST:
        said.append(("on", f"equalising starts {times['equalize_on']:.2f} ns after the edge (at most {ON_LATEST})"))
    if not OFF_EARLIEST <= times["equalize_off"] <= OFF_LATEST:
        said.append(("off", f"equalising ends {times['equalize_off']:.2f} ns after the edge "
                            f"({OFF_EARLIEST} to {OFF_LATEST})"))
    return said


def judge(folder, names):
    """Rows (corner, times, misses) and whether every corner holds."""
    if not names:
        raise PhasesError("no corner to judge")
    rows = []
    for name in names:
        times = read_run(Path(folder) / name / "run.log")
        rows.append((name, times, misses(times)))
    return rows, not any(row[2] for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="clock phases of the extracted flash at every corner")
    parser.add_argument("folder", nargs="?", default=RUNS)
    parser.add_argument("--listed-miss", action="append", default=[], metavar="CORNER:LIMIT",
                        help="a limit (lead, trail, on or off) known to miss at a corner and listed in signoff/pending")
    args = parser.parse_args(argv)
    try:
        names = [corner["name"] for corner in loaded.corners()]
        rows, _ = judge(args.folder, names)
    except (PhasesError, tables.TableError, KeyError) as error:
        print(f"phases: ERROR {error}")
        return 2
    print(f"{'corner':8s} " + " ".join(f"{name:>12s}" for name in NAMES) + "   ns after the edge")
    failed = False
    missed = set()
    for name, times, said in rows:
        print(f"{name:8s} " + " ".join(f"{times[key]:12.2f}" for key in NAMES))
        for limit, words in said:
            listed = f"{name}:{limit}" in args.listed_miss
            missed.add(f"{name}:{limit}")
            print(f"{'MISS' if listed else 'FAIL'}  {name:8s} {words}{' (listed)' if listed else ''}")
            failed = failed or not listed
    for listed in args.listed_miss:
        if listed not in missed:
            print(f"phases: {listed} holds but is still listed as a miss; take it off the list")
            failed = True
    print(f"phases: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
