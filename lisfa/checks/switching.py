# ──────────────────────────────────────────────────────────────
# switching.py   power of the extracted wiring at the clock rate
# ──────────────────────────────────────────────────────────────

import argparse
import sys
from pathlib import Path

from lisfa.checks.wiring import WiringError, read_capacitors

FOLDER   = "build/signoff/lisfa_sky130/netlists"
SUPPLY   = 1.98      # V, ff_hot
CLOCK    = 25e6      # Hz
COUNT    = 15        # comparators of the flash

# Nets that make one full swing up and down in every cycle. The
# StrongARM's inner nodes and its buffers are reset each cycle, so both
# sides of each pair count, which bounds the power from above; the held
# outputs change only with the decision. Every net of the clock block
# but its supplies and the column's bias feeds switches. A capacitor
# between two nets that switch at once in opposite senses draws 4CV^2
# and counts 2CV^2 here, and one side of each StrongARM pair swings
# only partly, so the figure is an estimate within about 0.1 mW, not a
# bound.
SWITCHED = {
    "lisfa_comparator": {"clk", "isolate", "equalizeb", "t", "p1", "p2", "xn", "xp", "bn", "bp", "sn", "sp"},
    "lisfa_clock":      None,
}
HELD     = {"lisfa_comparator": {"out", "outb", "na", "nb"}}
STATIC   = {"vdd", "vss", "vbn", "vbp", "vcmo"}


def switched_capacitance(capacitors, switched, held=(), activity=0.5):
    """Capacitance charged in a cycle, F: every capacitor at each
    switched end once, and at a held end the activity's share. A
    capacitor between two switched nets counts at both ends, as the
    two ends move at different times."""
    if not capacitors:
        raise WiringError("no capacitor to sum")
    total = 0.0
    for first, second, value in capacitors:
        for net in (first, second):
            if net in switched:
                total += value
            elif net in held:
                total += activity * value
    return total


def power(capacitance, supply=SUPPLY, clock=CLOCK):
    """C V^2 f, W."""
    return capacitance * supply ** 2 * clock


def estimate(folder=FOLDER, count=COUNT):
    """Rows (cell, switched F, copies, W) and the flash total, W."""
    rows = []
    for cell, copies in (("lisfa_comparator", count), ("lisfa_clock", 1)):
        path = Path(folder) / f"{cell}.spice"
        capacitors = read_capacitors(path)
        nets = {net for first, second, _ in capacitors for net in (first, second)}
        switched = SWITCHED[cell] if SWITCHED[cell] is not None else nets - STATIC
        missing = sorted(switched - nets)
        if missing:
            raise WiringError(f"{path.name}: no capacitor on {', '.join(missing)}")
        capacitance = switched_capacitance(capacitors, switched, HELD.get(cell, ()))
        rows.append((cell, capacitance, copies, copies * power(capacitance)))
    return rows, sum(row[3] for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="power of the extracted wiring of the flash's cells")
    parser.add_argument("folder", nargs="?", default=FOLDER)
    args = parser.parse_args(argv)
    try:
        rows, total = estimate(args.folder)
    except WiringError as error:
        print(f"switching: ERROR {error}")
        return 2
    for cell, capacitance, copies, watts in rows:
        print(f"switching: {cell:18s} {capacitance * 1e15:7.1f} fF x {copies:2d}  {watts * 1e6:6.1f} uW")
    print(f"switching: wiring of the flash at {SUPPLY} V and {CLOCK / 1e6:.0f} MHz {total * 1e3:.3f} mW")
    return 0


if __name__ == "__main__":
    sys.exit(main())
