# ──────────────────────────────────────────────────────────────
# spectrum.py   SNDR and ENOB of the fft bench record
# ──────────────────────────────────────────────────────────────

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

POINTS   = 64         # samples in the record
BIN      = 13         # signal bin
CODES    = 16         # codes 0 to 15
LOG      = "run.log"  # deck output in the run folder
PREFIX   = "fft: sample"
ROUNDING = 1e-12      # power fraction that is rounding, not signal

ROW = re.compile(rf"^{PREFIX}\s+(\d+)\s+code\s+(\S+)\s*$")


class SpectrumError(Exception):
    """The record is missing or unreadable, or gives no figure."""


# ── record ────────────────────────────────────────────────────

def code_of(index, text):
    """One code from its printed value, whole and in range."""
    try:
        value = float(text)
    except ValueError:
        raise SpectrumError(f"sample {index} has the unreadable code {text!r}")
    if not math.isfinite(value) or value != round(value):
        raise SpectrumError(f"sample {index} has the code {text}, which is not a whole number")
    if not 0 <= value < CODES:
        raise SpectrumError(f"sample {index} has the code {text}, outside 0 to {CODES - 1}")
    return int(value)


def read(text):
    """Codes of the record, in sample order, from the deck's lines."""
    codes = []
    for line in text.splitlines():
        if not line.startswith(PREFIX):
            continue
        found = ROW.match(line.rstrip())
        if not found:
            raise SpectrumError(f"garbled record line {line.strip()!r}")
        index = int(found[1])
        if index != len(codes):
            raise SpectrumError(f"sample {index} stands where sample {len(codes)} was due")
        codes.append(code_of(index, found[2]))
    if not codes:
        raise SpectrumError("the log holds no record")
    if len(codes) != POINTS:
        raise SpectrumError(f"the record holds {len(codes)} codes where {POINTS} were due")
    return codes


def log_path(given=None):
    """The named log, or run.log in the sign-off run folder."""
    if given:
        return Path(given)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SpectrumError("no log named and SIGNOFF_DIR is not set")
    return Path(folder) / LOG


# ── spectrum ──────────────────────────────────────────────────

def bins(record):
    """One-sided power of bins 0 to Nyquist, mean square per bin."""
    values = np.asarray(record, dtype=float)
    power = np.abs(np.fft.rfft(values)) ** 2 / len(values) ** 2
    power[1:] *= 2
    if len(values) % 2 == 0:
        power[-1] /= 2
    return power


def powers(record, signal=BIN):
    """Signal power of its bin alone, and noise and distortion power
    of all other bins but DC. A power below ROUNDING of the record's
    power without DC counts as zero, and so does the record's power
    when every code is equal."""
    power = bins(record)
    if not np.all(np.isfinite(power)):
        raise SpectrumError("the spectrum is not finite")
    total = power[1:].sum()
    wanted = power[signal]
    unwanted = total - wanted
    if total <= 0 or wanted <= ROUNDING * total:
        raise SpectrumError(f"the record has no power in signal bin {signal} (a stuck flash)")
    if unwanted <= ROUNDING * total:
        raise SpectrumError("the record has no noise or distortion power")
    return wanted, unwanted


def figures(record, signal=BIN):
    """SNDR in dB and ENOB in bits."""
    wanted, unwanted = powers(record, signal)
    sndr = 10 * math.log10(wanted / unwanted)
    return sndr, (sndr - 1.76) / 6.02


def largest_spur(record, signal=BIN):
    """Bin and level in dBc of the largest bin other than DC and signal."""
    power = bins(record)
    others = [k for k in range(1, len(power)) if k != signal]
    worst = max(others, key=lambda k: power[k])
    if power[worst] <= 0:
        return worst, -math.inf
    return worst, 10 * math.log10(power[worst] / power[signal])


# ── command line ──────────────────────────────────────────────

def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR and ENOB of the fft bench record")
    parser.add_argument("log", nargs="?", help=f"deck output; default {LOG} in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    try:
        path = log_path(args.log)
        if not path.is_file():
            raise SpectrumError(f"no log {path}")
        codes = read(path.read_text(errors="replace"))
        sndr, enob = figures(codes)
    except SpectrumError as error:
        print(f"spectrum: ERROR {error}")
        return 2
    spur, level = largest_spur(codes)

    # ENOB is cut, not rounded, to four places, so that no record
    # reaches a minimum by rounding up onto it.
    print(f"spectrum: {POINTS} codes from {min(codes)} to {max(codes)}, largest spur in bin {spur} at {level:.1f} dBc")
    print(f"sndr_db = {sndr:.4f}")
    print(f"enob_bit = {math.floor(enob * 1e4) / 1e4:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
