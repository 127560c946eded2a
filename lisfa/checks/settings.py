# ──────────────────────────────────────────────────────────────
# settings.py   bench figures under two simulator settings
# ──────────────────────────────────────────────────────────────

import argparse
import math
import re
import sys
from pathlib import Path

# Largest difference allowed between the reference and the chosen
# settings: (absolute, relative); the fft codes must be identical
TOLERANCE = {f"t{k}_mv": (0.2, 0.0) for k in range(1, 16)}
TOLERANCE.update({
    "tap_mv":      (0.1, 0.0),
    "mid_mv":      (0.1, 0.0),
    "top_mv":      (0.1, 0.0),
    "decision_ns": (0.0, 0.02),
})

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", re.M)
CODE   = re.compile(r"^fft: sample (\d+) code (\S+)\s*$", re.M)

# Each case of the decision bench, so that a run voided by one wrong
# case still compares the others; a wrong case must stay wrong
CASE   = re.compile(r"^decision: case (\d) sign (-?1) (?:delay ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?) ns|(wrong or missing))\s*$",
                    re.M)


class SettingsError(Exception):
    """A run folder or log could not be read."""


# ── reading ───────────────────────────────────────────────────

def figures(log):
    """{name: value} of the judged figures and {sample: code} of an fft
    record printed in one run log."""
    log = Path(log)
    if not log.is_file():
        raise SettingsError(f"no log {log}")
    text = log.read_text(errors="replace")
    found = {}
    for name, value in FIGURE.findall(text):
        if name in TOLERANCE:
            if name in found:
                raise SettingsError(f"{log} prints {name} twice")
            found[name] = float(value)
    for case, sign, delay, wrong in CASE.findall(text):
        name = f"case {case} sign {sign}"
        if name in found:
            raise SettingsError(f"{log} prints {name} twice")
        found[name] = math.inf if wrong else float(delay)
    codes = {}
    for sample, code in CODE.findall(text):
        if not re.fullmatch(r"\d+", code):
            raise SettingsError(f"{log}: code {code!r} of sample {sample} is no whole number")
        codes[int(sample)] = int(code)
    return found, codes


def runs(folder):
    """{run: (figures, codes)} of every BENCH/RUN/run.log in a spec folder."""
    folder = Path(folder)
    logs = sorted(folder.glob("*/*/run.log"))
    if not logs:
        raise SettingsError(f"no runs in {folder}")
    return {f"{log.parent.parent.name}/{log.parent.name}": figures(log) for log in logs}


# ── comparison ────────────────────────────────────────────────

def differences(reference, chosen):
    """Rows (run, figure, reference, chosen, difference, held), worst
    first within each run. Raises where the two sets of runs or figures
    differ, since an unpaired figure can't be compared."""
    if sorted(reference) != sorted(chosen):
        odd = sorted(set(reference) ^ set(chosen))
        raise SettingsError(f"the runs differ between the two settings: {', '.join(odd)}")
    rows = []
    for run in sorted(reference):
        (before, codes_before), (after, codes_after) = reference[run], chosen[run]
        if sorted(before) != sorted(after):
            odd = sorted(set(before) ^ set(after))
            raise SettingsError(f"{run}: a figure is printed under one setting only: {', '.join(odd)}")
        if not before and not codes_before:
            raise SettingsError(f"{run}: no figure to compare")
        for name in sorted(before):
            absolute, relative = TOLERANCE["decision_ns" if name.startswith("case") else name]
            if math.isinf(before[name]) or math.isinf(after[name]):
                difference = 0.0 if before[name] == after[name] else math.inf
                held = difference == 0.0
            else:
                difference = abs(after[name] - before[name])
                held = difference <= absolute + relative * abs(before[name])
            rows.append((run, name, before[name], after[name], difference, held))
        if codes_before or codes_after:
            if sorted(codes_before) != list(range(64)) or sorted(codes_after) != list(range(64)):
                raise SettingsError(f"{run}: an fft record is not 64 samples")
            changed = sum(codes_before[n] != codes_after[n] for n in range(64))
            rows.append((run, "fft codes", 64, 64 - changed, changed, changed == 0))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare bench figures under the reference and the chosen settings")
    parser.add_argument("reference", help="spec folder of the runs under the reference settings")
    parser.add_argument("chosen", help="spec folder of the same runs under the chosen settings")
    args = parser.parse_args(argv)
    try:
        rows = differences(runs(args.reference), runs(args.chosen))
    except SettingsError as error:
        print(f"settings: ERROR {error}")
        return 2
    for run, name, before, after, difference, held in rows:
        print(f"{'PASS' if held else 'FAIL'}  {run:28s} {name:12s} {before:12.6g} {after:12.6g} "
              f"difference {difference:.6g}")
    held = all(row[5] for row in rows)
    print(f"settings: {'PASS' if held else 'FAIL'}, {len(rows)} figures in {len({row[0] for row in rows})} runs")
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
