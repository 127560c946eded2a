# ──────────────────────────────────────────────────────────────
# linearity.py   DNL and INL of the flash thresholds
# ──────────────────────────────────────────────────────────────

import argparse
import math
import os
import re
import sys
from pathlib import Path

COMPARATORS = 15
MIDDLE      = 8          # comparator whose ideal threshold is zero

THRESHOLD = re.compile(r"^t(\d+)_mv\s*=\s*(\S+)\s*$")


class LinearityError(Exception):
    """The thresholds could not be read or judged."""


# ── reading ───────────────────────────────────────────────────

def read(text):
    """Thresholds of comparators 1 to 15 in mV from the bench's lines
    't<k>_mv = <value>'; every comparator once, each a finite number."""
    found = {}
    for line in text.splitlines():
        match = THRESHOLD.match(line.strip())
        if not match:
            if line.strip().startswith("t") and "_mv" in line.split("=")[0]:
                raise LinearityError(f"unreadable threshold line: {line.strip()!r}")
            continue
        index, value = int(match.group(1)), match.group(2)
        if not 1 <= index <= COMPARATORS:
            raise LinearityError(f"threshold of comparator {index}, which the flash does not have")
        if index in found:
            raise LinearityError(f"threshold of comparator {index} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise LinearityError(f"threshold of comparator {index} is not a number: {value!r}")
        if not math.isfinite(number):
            raise LinearityError(f"threshold of comparator {index} is {value}")
        found[index] = number
    missing = [index for index in range(1, COMPARATORS + 1) if index not in found]
    if missing:
        raise LinearityError(f"no threshold for comparator {', '.join(map(str, missing))}")
    return [found[index] for index in range(1, COMPARATORS + 1)]


# ── figures ───────────────────────────────────────────────────

def check_lsb(lsb_mv):
    if not (isinstance(lsb_mv, (int, float)) and math.isfinite(lsb_mv) and lsb_mv > 0):
        raise LinearityError(f"LSB of {lsb_mv!r} mV is not a positive number")


def dnl(thresholds, lsb_mv):
    """DNL of codes 2 to 15: (T_k - T_(k-1)) / LSB - 1."""
    check_lsb(lsb_mv)
    return [(high - low) / lsb_mv - 1 for low, high in zip(thresholds, thresholds[1:])]


def inl(thresholds, lsb_mv):
    """INL of comparators 1 to 15: (T_k - (k - 8) LSB) / LSB."""
    check_lsb(lsb_mv)
    return [(threshold - (index - MIDDLE) * lsb_mv) / lsb_mv
            for index, threshold in enumerate(thresholds, 1)]


def worst(values, first):
    """Index (counted from first) and value of the largest magnitude;
    the earlier one on a tie, with magnitudes rounded to 1e-9 LSB so
    that rounding in the subtraction does not decide it."""
    if not values:
        raise LinearityError("no values to judge")
    position = max(range(len(values)), key=lambda index: (round(abs(values[index]), 9), -index))
    return first + position, values[position]


def figures(thresholds, lsb_mv):
    """Largest |DNL| and |INL|, with the code and comparator of each."""
    if len(thresholds) != COMPARATORS:
        raise LinearityError(f"{len(thresholds)} thresholds, not {COMPARATORS}")
    code, step = worst(dnl(thresholds, lsb_mv), 2)
    comparator, error = worst(inl(thresholds, lsb_mv), 1)
    return {"dnl_lsb": abs(step), "dnl_code": code, "inl_lsb": abs(error), "inl_comparator": comparator}


# ── command line ──────────────────────────────────────────────

def rounded_up(value):
    """Four decimals, rounded up so that no figure meets a maximum by
    rounding down onto it."""
    return math.ceil(round(value * 1e4, 6)) / 1e4


def lsb_from_corner():
    value = os.environ.get("SIGNOFF_LSB")
    if value is None:
        raise LinearityError("SIGNOFF_LSB is not set and no --lsb was given")
    try:
        return float(value) * 1000
    except ValueError:
        raise LinearityError(f"SIGNOFF_LSB is not a number: {value!r}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="DNL and INL from the thresholds bench's output")
    parser.add_argument("--log", help="the bench's output; default $SIGNOFF_DIR/run.log")
    parser.add_argument("--lsb", type=float, help="LSB in V; default $SIGNOFF_LSB")
    args = parser.parse_args(argv)
    try:
        if args.log:
            log = Path(args.log)
        elif os.environ.get("SIGNOFF_DIR"):
            log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        else:
            raise LinearityError("SIGNOFF_DIR is not set and no --log was given")
        if not log.is_file():
            raise LinearityError(f"no bench output at {log}")
        lsb_mv = args.lsb * 1000 if args.lsb is not None else lsb_from_corner()
        result = figures(read(log.read_text()), lsb_mv)
    except LinearityError as error:
        print(f"linearity: ERROR {error}")
        return 2
    print(f"linearity: largest DNL at code {result['dnl_code']}, largest INL at comparator {result['inl_comparator']}")
    print(f"dnl_lsb = {rounded_up(result['dnl_lsb']):.4f}")
    print(f"inl_lsb = {rounded_up(result['inl_lsb']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
