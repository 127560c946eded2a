# ──────────────────────────────────────────────────────────────
# column.py   trunk places shared by the flash column's cells
# ──────────────────────────────────────────────────────────────

from lisfa.errors import GeneratorError
from lisfa.layout.blocks import TRUNK_PITCH, Place
from lisfa.layout.geometry import GRID, nm

# ── trunks through the column ─────────────────────────────────
# The comparators, the bias block and the clock block abut in one
# column with their left edges in line and the ladder to their left.
# Each trunk below runs the full height of every cell at its x from
# the cell's left edge. A cell that lacks the net carries a bare pinned
# trunk there, except for the inputs, which end at the bottom of the
# comparators. ISOLATE, VBN with VBP, and the inputs each have a supply
# trunk on either side, because ISOLATE beside VBN and VBP kicked VBP
# by 37 mV at each of its edges; EQUALIZEB, LATCH and VCMO stand
# several places from every other trunk of the table. The VSS trunk at
# the left keeps the comparator's CMS off GP.
TRUNKS = [
    # net          x (um)   fed through
    ("VSS",         3.93,   True),
    ("VDD",         6.03,   True),
    ("ISOLATE",     6.73,   True),
    ("VSS",         7.43,   True),
    ("VBN",         8.13,   True),
    ("VBP",         8.83,   True),
    ("VDD",         9.53,   True),
    ("VINP",       10.23,   False),
    ("VINN",       10.93,   False),
    ("VSS",        11.63,   True),
    ("EQUALIZEB",  16.53,   True),
    ("LATCH",      25.73,   True),
    ("VCMO",       30.73,   True),
]

# Places of the comparator alone, each spanning the tracks that it
# reaches: a VDD piece between the outputs and CMS, and the taps, which
# come out to the left edge on metal 4 over the trunks between.
LOCAL = [
    # net          x (um)
    ("VDD",         2.53),
    ("REFP",       12.33),
    ("REFN",       13.03),
]

CLOCKS   = ["LATCH", "ISOLATE", "EQUALIZEB"]
QUIET    = ["VBN", "VBP", "VCMO", "VINP", "VINN", "REFP", "REFN"]
SUPPLIES = ["VDD", "VSS"]

# Column nets under another name in a cell
NAMES = {
    "comparator": {"LATCH": "CLK"},
    "bias":       {"VBN": "IBIAS"},
    "clock":      {},
}


def check(trunks=TRUNKS, local=LOCAL):
    """The places on the grid, a pitch apart or more, and each clock two
    pitches or more from every quiet net, so that a supply or a free
    place stands between them."""
    pitch = nm(TRUNK_PITCH)
    every = [(net, x) for net, x, _ in trunks] + list(local)
    nets = [net for net, _ in every if net not in SUPPLIES]
    twice = sorted({net for net in nets if nets.count(net) > 1})
    if twice:
        raise GeneratorError(f"the column names {', '.join(twice)} twice")
    for net, x in every:
        if nm(x) % GRID or nm(x) <= 0:
            raise GeneratorError(f"the place of {net} at {x} um is off the {GRID} nm grid or not right of the edge")
    ordered = sorted(every, key=lambda place: place[1])
    for (first, first_x), (second, second_x) in zip(ordered, ordered[1:]):
        if nm(second_x) - nm(first_x) < pitch:
            raise GeneratorError(f"{first} at {first_x} um and {second} at {second_x} um are less than a trunk "
                                 f"pitch apart")
    for clock, clock_x in every:
        for net, x in every:
            if clock in CLOCKS and net in QUIET and abs(nm(x) - nm(clock_x)) < 2 * pitch:
                raise GeneratorError(f"{net} at {x} um stands beside the clock {clock} at {clock_x} um")


def places(cell, ports, trunks=TRUNKS, local=LOCAL):
    """The column's places in one cell, under the cell's own names: its
    own nets through, the other nets but the inputs fed through, and
    the comparator's local places."""
    check(trunks, local)
    if cell not in NAMES:
        raise GeneratorError(f"no cell {cell!r} in the column")
    found = []
    for net, x, fed in trunks:
        name = NAMES[cell].get(net, net)
        if name in ports:
            found.append(Place(name, x, "through"))
        elif fed:
            found.append(Place(net, x, "feed"))
    if cell == "comparator":
        found += [Place(net, x, "local") for net, x in local]
    return found
