# ──────────────────────────────────────────────────────────────
# ladder.py   folded poly resistor string with end dummies
# ──────────────────────────────────────────────────────────────

from dataclasses import dataclass

import klayout.db as kdb

from lisfa.errors import GeneratorError
from lisfa.layout.geometry import nm, rect
from lisfa.layout.rows import Routed
from lisfa.netlist.circuit import Circuit

COLUMN_GAP = 1.00     # between the two columns, um
STRAP      = 0.50     # met2 strap across a dummy body, um


@dataclass(frozen=True)
class Ladder:
    role:     str
    segments: int = 16
    fold:     int = 8     # segments in the first column
    dummies:  int = 2     # dummy bodies at each end of a column
    body:     str = "VSS"


def check(params):
    if params.segments < 1:
        raise GeneratorError(f"segment count {params.segments} must be at least 1")
    if params.fold < 1 or params.segments % params.fold:
        raise GeneratorError(f"fold {params.fold} does not divide the string of {params.segments} segments")
    if params.segments // params.fold > 2:
        raise GeneratorError(f"fold {params.fold} gives {params.segments // params.fold} columns; "
                             f"the string folds once at most")
    if params.dummies < 0:
        raise GeneratorError(f"dummy count {params.dummies} is negative")
    if params.body.startswith("TAP"):
        raise GeneratorError(f"body net {params.body} clashes with a tap")


def taps(params):
    return [f"TAP{k}" for k in range(params.segments + 1)]


def netlist(name, params):
    check(params)
    circuit = Circuit(name, taps(params) + [params.body])
    for k in range(1, params.segments + 1):
        circuit.add(f"segment{k}", params.role, f"TAP{k - 1}", f"TAP{k}", params.body)
    columns = params.segments // params.fold
    for number in range(2 * params.dummies * columns):
        circuit.add(f"dummy{number}", params.role, params.body, params.body, params.body)
    return circuit


def placement(params):
    """Column, row and the side of its first tap, for each segment. The
    first column rises and the second falls, so taps k and N-k share a
    row; the first column starts on the side that ends at the fold."""
    columns = params.segments // params.fold
    first = "left" if columns == 1 or params.fold % 2 else "right"
    places = []
    for k in range(params.segments):
        column, step = divmod(k, params.fold)
        row = step if column == 0 else params.fold - 1 - step
        start = first if column == 0 else "left"
        if step % 2:
            start = "left" if start == "right" else "right"
        places.append((column, row, start))
    return places


def layout(painter, kit, unit, params, names=None, pins=True):
    """The string in one or two columns. names gives the net of each tap
    for its label, TAPk by default; without pins the labels are text
    only, for a string inside a larger cell."""
    check(params)
    names = names if names is not None else taps(params)
    if len(names) != params.segments + 1:
        raise GeneratorError(f"{len(names)} tap names for a string of {params.segments} segments")
    if not kit.is_resistor(unit):
        raise GeneratorError(f"role {params.role} maps to a {unit.kind}, not a resistor")
    rules = kit.RULES
    columns = params.segments // params.fold
    width = kit.resistor_length(unit)
    pitch = nm(unit.w) + nm(kit.RES_GAP)
    gap = nm(COLUMN_GAP)
    x_of = [c * (width + gap) for c in range(columns)]
    rows = params.fold + 2 * params.dummies

    # bodies
    drawn = {}
    for column in range(columns):
        for row in range(rows):
            drawn[(column, row)] = kit.draw_resistor(painter, unit, x_of[column], row * pitch)
    poly = kdb.Box()
    for resistor in drawn.values():
        poly += resistor.poly
    kit.draw_resistor_marks(painter, poly)

    # series straps and taps
    def head(column, row, side):
        resistor = drawn[(column, params.dummies + row)]
        return resistor.heads[0] if side == "left" else resistor.heads[1]

    places = placement(params)
    ends = []
    for column, row, start in places:
        end = "left" if start == "right" else "right"
        ends.append((head(column, row, start), head(column, row, end)))
    labels = {0: ends[0][0], params.segments: ends[-1][1]}
    for k in range(1, params.segments):
        lower, upper = ends[k - 1][1], ends[k][0]
        strap = lower + upper
        painter.box("met1", strap)
        labels[k] = strap
    label = nm(rules["mcon_size"]) + 2 * nm(rules["met1_mcon_end"])
    for k, box in labels.items():
        mark = rect(box.center().x, box.center().y, label, label)
        if pins:
            painter.label("met1", mark, names[k])
        else:
            painter.text("met1", mark, names[k])

    # dummies tied to the body: heads joined on met2, outer head to the ring
    via = nm(rules["via_size"])
    strap = nm(STRAP)
    stubs, straps = [], []
    for column in range(columns):
        outer = "left" if column == 0 else "right"
        dummy_rows = list(range(params.dummies)) + list(range(params.dummies + params.fold, rows))
        for row in dummy_rows:
            resistor = drawn[(column, row)]
            y = resistor.body.center().y
            for pad in resistor.heads:
                painter.box("via", rect(pad.center().x, y, via, via))
            tie = kdb.Box(resistor.heads[0].center().x - strap // 2, y - strap // 2,
                          resistor.heads[1].center().x + strap // 2, y + strap // 2)
            painter.box("met2", tie)
            straps.append(tie)
            pad = resistor.heads[0] if outer == "left" else resistor.heads[1]
            x = pad.left if outer == "left" else pad.right
            stubs.append(("met1", outer, x, (pad.bottom, pad.top)))
    return Routed(painter.cell.bbox(), stubs, {}, labels, straps)
