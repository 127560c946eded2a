# ──────────────────────────────────────────────────────────────
# wiring.py   extracted load on the preamplifier outputs
# ──────────────────────────────────────────────────────────────

import argparse
import re
import sys
from pathlib import Path

NETLIST = "build/signoff/lisfa_sky130/netlists/lisfa_comparator.spice"
PAIR    = ("OUTP", "OUTN")
VALUE   = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class WiringError(Exception):
    """The netlist could not be read or holds nothing to judge."""


def net_of(node):
    """Net of an extracted node: its name before the first '__'."""
    return node.split("__")[0].lower()


def read_capacitors(path):
    """(net, net, farad) of every capacitor line of the netlist."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"no extracted netlist {path}")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4 or not VALUE.match(words[3]):
            raise WiringError(f"{path.name} line {number}: unreadable capacitor {line.strip()!r}")
        found.append((net_of(words[1]), net_of(words[2]), float(words[3])))
    return found


def loads(capacitors, pair=PAIR):
    """Capacitance of each net of the pair to all other nets and to its
    partner, F. The partner's share counts twice in the effective load,
    since it swings the other way."""
    first, second = (name.lower() for name in pair)
    table = {}
    for net, partner in ((first, second), (second, first)):
        other = mutual = 0.0
        touched = False
        for a, b, value in capacitors:
            if net not in (a, b) or a == b:
                continue
            touched = True
            if partner in (a, b):
                mutual += value
            else:
                other += value
        if not touched:
            raise WiringError(f"no capacitor touches net {net.upper()}")
        table[net.upper()] = (other, mutual, other + 2 * mutual)
    return table


def judge(table, allowance):
    """Lines of the report, and whether every effective load is within
    the allowance."""
    lines = []
    for net, (other, mutual, effective) in table.items():
        lines.append(f"{net:6s} {other * 1e15:7.2f} fF to other nets, {mutual * 1e15:6.2f} fF to its partner, "
                     f"effective {effective * 1e15:7.2f} fF")
    worst = max(table, key=lambda net: table[net][2])
    effective = table[worst][2]
    held = effective <= allowance
    lines.append(f"wiring check: {'PASS' if held else 'FAIL'}, largest effective load {effective * 1e15:.2f} fF "
                 f"on {worst} (allowance {allowance * 1e15:.2f} fF)")
    return lines, held


def main(argv=None):
    from lisfa.quantizer.sizing import WIRING
    parser = argparse.ArgumentParser(description="extracted load on the preamplifier outputs")
    parser.add_argument("netlist", nargs="?", default=NETLIST)
    parser.add_argument("--allowance", type=float, default=WIRING, help="F on each output, the sizing's")
    args = parser.parse_args(argv)
    try:
        lines, held = judge(loads(read_capacitors(args.netlist)), args.allowance)
    except WiringError as error:
        print(f"wiring check: ERROR {error}")
        return 2
    print("\n".join(lines))
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
