# ──────────────────────────────────────────────────────────────
# ladder.py   extracted ladder segment resistance against hand
# ──────────────────────────────────────────────────────────────

import argparse
import math
import re
import sys
from pathlib import Path

from lisfa import ngspice
from lisfa.kits import get_kit, sky130

# res_high_po hand figures
SHEET     = 325.0     # body sheet resistance, ohm per square
HEAD      = 345.8     # both contact heads, ohm um, over the width below
HEAD_WIDE = 0.156     # um added to the body width for the heads
LIMIT     = 0.10      # largest relative difference
STEPS     = 2000      # ngspice iteration limit for the operating point

NETLIST = "build/signoff/lisfa_sky130/netlists/lisfa_ladder.spice"


class LadderCheckError(Exception):
    """The check could not be run on its input."""


def hand(unit):
    """Body, heads and total of one segment, ohm."""
    body = SHEET * unit.l / unit.w
    heads = HEAD / (unit.w + HEAD_WIDE)
    return body, heads, body + heads


def deck(netlist, segments, corner="tt"):
    """Operating point of the ladder with 1 V across it. corner None
    loads no kit models, for a netlist of plain resistors."""
    taps = " ".join(f"t{k}" for k in range(segments + 1))
    probes = " ".join(f"v(t{k})" for k in range(segments + 1))
    return "\n".join([
        "* ladder segment resistance",
        f".lib {sky130.model_library()} {corner}" if corner else "* no kit models",
        f".include {Path(netlist).resolve()}",
        f"xladder {taps} 0 lisfa_ladder",
        f"vtop t{segments} 0 1.0",
        "vbottom t0 0 0",
        f".options itl1={STEPS}",
        ".control",
        "set num_threads=1",
        "op",
        f"print {probes} i(vtop)",
        ".endc",
        ".end",
        "",
    ])


def parse(text, segments):
    """Tap voltages and the supply current from ngspice's print."""
    values = {}
    for name, value in re.findall(r"^\s*(v\(t\d+\)|i\(vtop\))\s*=\s*(\S+)\s*$", text, re.M):
        try:
            values[name] = float(value)
        except ValueError:
            raise LadderCheckError(f"unreadable value {value!r} of {name}")
    wanted = [f"v(t{k})" for k in range(segments + 1)] + ["i(vtop)"]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise LadderCheckError(f"ngspice printed no {', '.join(missing)}")
    if not all(math.isfinite(values[name]) for name in wanted):
        raise LadderCheckError("ngspice printed a value that is not finite")
    current = -values["i(vtop)"]
    if current <= 0:
        raise LadderCheckError(f"ladder current {current} A is not positive")
    volts = [values[f"v(t{k})"] for k in range(segments + 1)]
    return [(volts[k + 1] - volts[k]) / current for k in range(segments)]


def simulate(netlist, segments, folder, corner="tt"):
    if not Path(netlist).is_file():
        raise LadderCheckError(f"no extracted netlist {netlist}; run signoff first")
    try:
        return parse(ngspice.run(folder, "ladder", deck(netlist, segments, corner)), segments)
    except ngspice.NgspiceError as error:
        raise LadderCheckError(str(error))


def compare(measured, expected, limit=LIMIT):
    """Worst relative difference, its segment, and whether all hold."""
    if not measured:
        raise LadderCheckError("no segment was measured")
    errors = [(value - expected) / expected for value in measured]
    worst = max(range(len(errors)), key=lambda k: abs(errors[k]))
    return errors[worst], worst + 1, abs(errors[worst]) <= limit


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare extracted ladder segments with the hand figure")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--role", default="ladder_segment")
    parser.add_argument("--segments", type=int, default=16)
    parser.add_argument("--folder", default="build/ladder")
    parser.add_argument("--corner", default="tt", help="kit model corner, or none for a netlist of plain resistors")
    args = parser.parse_args(argv)
    corner = None if args.corner == "none" else args.corner
    try:
        kit = get_kit(args.kit)
        if args.role not in kit.DEVICE_MAP:
            raise LadderCheckError(f"role {args.role} is not in the {kit.NAME} device map")
        unit = kit.DEVICE_MAP[args.role]
        body, heads, total = hand(unit)
        measured = simulate(args.netlist, args.segments, args.folder, corner)
    except LadderCheckError as error:
        print(f"ladder check: ERROR {error}")
        return 2
    error, segment, held = compare(measured, total)
    print(f"hand figure      {total:8.1f} ohm   body {body:.1f} + heads {heads:.1f}, w {unit.w} l {unit.l} um")
    print(f"{'extracted, ' + args.corner:16s} {min(measured):8.1f} to {max(measured):.1f} ohm over {len(measured)} segments")
    print(f"worst difference {100 * error:+8.1f} %     segment {segment}, limit {100 * LIMIT:.0f} %")
    print(f"ladder check: {'PASS' if held else 'FAIL'}")
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
