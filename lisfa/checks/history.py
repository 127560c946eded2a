# ──────────────────────────────────────────────────────────────
# history.py   threshold shift of the extracted comparator
# ──────────────────────────────────────────────────────────────

import argparse
import re
import sys
from pathlib import Path

from lisfa.quantizer import loaded, tables

RUNS   = "build/history/spec/history"
LIMIT  = 0.3       # mV, under the decision's 1 mV overdrive
FIGURE = re.compile(r"^history_mv\s*=\s*(\S+)\s*$", re.M)
SHIFT  = re.compile(r"^history: case (\d) history (\S+) shift (\S+) mV$", re.M)


class HistoryError(Exception):
    """A run is missing, voided or unreadable."""


def read_run(path):
    """The run's figure and its shifts as (case, history, mV)."""
    path = Path(path)
    if not path.is_file():
        raise HistoryError(f"no run log {path}")
    text = path.read_text()
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise HistoryError(f"{path}: {'no' if not found else 'more than one'} history_mv line; the run is void")
    try:
        figure = float(found[0])
        shifts = [(int(case), float(history), float(shift)) for case, history, shift in SHIFT.findall(text)]
    except ValueError:
        raise HistoryError(f"{path}: unreadable figure {found[0]!r}")
    if len(shifts) != 4:
        raise HistoryError(f"{path}: {len(shifts)} shift lines where four are printed")
    if abs(figure - max(shift for _, _, shift in shifts)) > 1e-5:
        raise HistoryError(f"{path}: history_mv {figure} is not the largest shift")
    return figure, shifts


def judge(folder, names, limit=LIMIT):
    """Rows (corner, figure, held), worst first, and whether all hold."""
    if not names:
        raise HistoryError("no corner to judge")
    rows = []
    for name in names:
        figure, _ = read_run(Path(folder) / name / "run.log")
        rows.append((name, figure, figure <= limit))
    rows.sort(key=lambda row: -row[1])
    return rows, all(row[2] for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="history shift of the extracted comparator at every corner")
    parser.add_argument("folder", nargs="?", default=RUNS)
    parser.add_argument("--listed-miss", action="store_true",
                        help="the shift is known to miss and listed in signoff/pending")
    args = parser.parse_args(argv)
    try:
        names = [corner["name"] for corner in loaded.corners()]
        rows, held = judge(args.folder, names)
    except (HistoryError, tables.TableError, KeyError) as error:
        print(f"history: ERROR {error}")
        return 2
    for name, figure, passed in rows:
        print(f"{'PASS' if passed else 'FAIL'}  {name:8s} history_mv {figure:7.3f} mV (limit {LIMIT} mV)")
    print(f"history: {'PASS' if held else 'FAIL'}")
    if held and args.listed_miss:
        print("history: the shift holds but is still listed as a miss; take it off the list")
        return 1
    return 0 if held or args.listed_miss else 1


if __name__ == "__main__":
    sys.exit(main())
