# ──────────────────────────────────────────────────────────────
# pins.py   column pin places of the flash cells on built GDS
# ──────────────────────────────────────────────────────────────

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from lisfa.checks import rings
from lisfa.kits import get_kit
from lisfa.layout.blocks import TRUNK_PITCH, TRUNK_WIDTH
from lisfa.layout.geometry import nm
from lisfa.quantizer import column

FOLDER = "build/gds"

# Cells of the column, by their name in the column table
CELLS = {
    "comparator": "lisfa_comparator",
    "bias":       "lisfa_bias",
    "clock":      "lisfa_clock",
}

# The clock block's own input switches as LATCH does
CLOCK_INPUT = "CLK"

# Two trunks this close stand beside each other, with no place between
BESIDE = 2 * nm(TRUNK_PITCH) - nm(TRUNK_WIDTH)


class PinCheckError(Exception):
    """The check could not be run on its input."""


# ── reading ───────────────────────────────────────────────────

def read_cell(folder, name):
    """The top cell of NAME.gds in folder, which must be named NAME."""
    path = Path(folder) / f"{name}.gds"
    layout = rings.read_gds(path, PinCheckError)
    tops = list(layout.top_cells())
    if len(tops) != 1 or tops[0].name != name:
        raise PinCheckError(f"GDS {path} has top cells {', '.join(cell.name for cell in tops) or 'none'}, not {name}")
    return layout, tops[0]


def shapes(layout, cell, layer):
    """Boxes and (name, point) texts on a layer, in the top cell's frame."""
    index = layout.find_layer(*layer)
    boxes, names = [], []
    if index is None:
        return boxes, names
    found = cell.begin_shapes_rec(index)
    while not found.at_end():
        shape, trans = found.shape(), found.trans()
        if shape.is_text():
            names.append((shape.text_string, trans * shape.text_trans.disp.to_p()))
        else:
            boxes.append(shape.bbox().transformed(trans))
        found.next()
    return boxes, names


def pins(layout, cell, layers, metal):
    """(name, box) of every pin shape of one metal, named by the text
    that lies in it, or None where no text or more than one does."""
    _, names = shapes(layout, cell, layers[f"{metal}_txt"])
    boxes, _ = shapes(layout, cell, layers[f"{metal}_pin"])
    found = []
    for box in boxes:
        inside = {name for name, point in names if box.contains(point)}
        found.append((inside.pop() if len(inside) == 1 else None, box))
    return found


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))


def pieces(layout, cell, layers):
    """met3 pieces with the net that their labels give them, through
    the met4 bridges and via3 that join them: (name, box) each, name
    None where no label reaches the piece; and a line for each piece
    that labels of two nets name."""
    metal3 = list(region(layout, cell, layers["met3"]).merged().each())
    metal4 = list(region(layout, cell, layers["met4"]).merged().each())
    cuts = list(region(layout, cell, layers["via3"]).each())
    parent = {}

    def root(node):
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    def holding(polygons, point):
        return [k for k, polygon in enumerate(polygons) if polygon.bbox().contains(point) and polygon.inside(point)]

    for cut in cuts:
        centre = cut.bbox().center()
        for lower in holding(metal3, centre):
            for upper in holding(metal4, centre):
                parent[root((3, lower))] = root((4, upper))
    names = {}
    for level, polygons, layer in ((3, metal3, "met3_txt"), (4, metal4, "met4_txt")):
        for name, point in shapes(layout, cell, layers[layer])[1]:
            for k in holding(polygons, point):
                names.setdefault(root((level, k)), set()).add(name)
    lines = [f"{cell.name}: labels {'/'.join(sorted(found))} name one piece of metal"
             for found in names.values() if len(found) > 1]
    found = [(min(names.get(root((3, k)), {None}) - {None}, default=None), polygon.bbox())
             for k, polygon in enumerate(metal3)]
    return found, lines


# ── checks ────────────────────────────────────────────────────

def expected(kind, trunks=column.TRUNKS):
    """(name in the cell, column net, x um) of each trunk the cell carries."""
    names = column.NAMES[kind]
    return [(names.get(net, net), net, x) for net, x, fed in trunks if fed or kind == "comparator"]


def column_pins(cell, found, places):
    """Lines on the full-height met3 pins against the places, and the x
    extent of each column net's pins from the cell's left edge."""
    box = cell.bbox()
    half = nm(TRUNK_WIDTH) // 2
    lines = []
    extents = {}
    for name, net, x in places:
        want = kdb.Box(box.left + nm(x) - half, box.bottom, box.left + nm(x) + half, box.top)
        if not any(pin_name == name and pin == want for pin_name, pin in found):
            lines.append(f"{cell.name}: no full-height met3 pin of {name} at {x:.3f} um")
    names = {name: net for name, net, _ in places}
    for pin_name, pin in found:
        if pin_name in names and pin.bottom == box.bottom and pin.top == box.top:
            extents.setdefault(names[pin_name], []).append((pin.left - box.left, pin.right - box.left))
    unnamed = sum(1 for pin_name, _ in found if pin_name is None)
    if unnamed:
        lines.append(f"{cell.name}: {unnamed} met3 pin shape(s) without one name")
    return lines, {net: sorted(spans) for net, spans in extents.items()}


def order(extents):
    """Column nets left to right by their pins."""
    return [net for _, net in sorted((span[0], net) for net, spans in extents.items() for span in spans)]


def taps_out(cell, found):
    """Lines on REFP and REFN, which must be pinned on metal 4 at the
    cell's left edge."""
    lines = []
    for name in ("REFP", "REFN"):
        if not any(pin_name == name and pin.left == cell.bbox().left for pin_name, pin in found):
            lines.append(f"{cell.name}: no met4 pin of {name} at the left edge")
    return lines


def beside(cell, kind, found):
    """Lines for each piece of a bias net or an input with a piece of a
    clock beside it, with no place between."""
    names = column.NAMES[kind]
    clocks = {names.get(net, net) for net in column.CLOCKS} | {CLOCK_INPUT}
    quiet = {names.get(net, net) for net in column.QUIET}
    lines = []
    for clock, clock_box in found:
        if clock not in clocks:
            continue
        for net, box in found:
            if net not in quiet:
                continue
            overlap = min(box.top, clock_box.top) - max(box.bottom, clock_box.bottom)
            gap = max(box.left - clock_box.right, clock_box.left - box.right)
            if overlap > 0 and gap < BESIDE:
                lines.append(f"{cell.name}: {net} beside {clock}, {gap / 1000:.3f} um apart at "
                             f"{(box.center().x - cell.bbox().left) / 1000:.3f} um")
    return lines


def check(folder, trunks=column.TRUNKS):
    """Lines of findings for the three cells, and whether all hold."""
    layers = get_kit("sky130").read_layer_map()
    lines, failed, extents, orders = [], [], {}, {}
    for kind, name in CELLS.items():
        layout, cell = read_cell(folder, name)
        places = expected(kind, trunks)
        found = pins(layout, cell, layers, "met3")
        found_lines, extents[kind] = column_pins(cell, found, places)
        orders[kind] = order(extents[kind])
        if kind == "comparator":
            found_lines += taps_out(cell, pins(layout, cell, layers, "met4"))
        named, joined = pieces(layout, cell, layers)
        found_lines += joined + beside(cell, kind, named)
        failed += found_lines
        if not found_lines:
            lines.append(f"{name}: {len(places)} column pins in place, no bias net or input beside a clock")

    # the same extents and order in every cell that carries a net
    for net, _, _ in trunks:
        spans = {kind: extents[kind].get(net) for kind in CELLS if any(n == net for _, n, _ in expected(kind, trunks))}
        if len({str(span) for span in spans.values()}) > 1:
            failed.append(f"{net}: pins differ between cells, "
                          + ", ".join(f"{CELLS[kind]} {span}" for kind, span in spans.items()))
    table = [net for net, *_ in sorted(trunks, key=lambda trunk: trunk[1])]
    for kind, found_order in orders.items():
        carried = [net for net in table if any(n == net for _, n, _ in expected(kind, trunks))]
        if found_order != carried:
            failed.append(f"{CELLS[kind]}: pins in the order {' '.join(found_order)}, not {' '.join(carried)}")
    return lines + failed, not failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="check the column pins of the flash cells")
    parser.add_argument("folder", nargs="?", default=FOLDER, help="folder of the built GDS files")
    args = parser.parse_args(argv)
    try:
        lines, passed = check(args.folder)
    except PinCheckError as error:
        print(f"pin check: ERROR {error}")
        return 2
    print("\n".join(lines))
    print(f"pin check: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
