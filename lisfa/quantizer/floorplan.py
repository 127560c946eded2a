# ──────────────────────────────────────────────────────────────
# floorplan.py   flash top cell: column, folded ladder, channels
# ──────────────────────────────────────────────────────────────

import klayout.db as kdb

from lisfa.cells import enclose
from lisfa.errors import GeneratorError
from lisfa.layout.blocks import BAND_GAP, TRUNK_WIDTH
from lisfa.layout.geometry import nm, rect
from lisfa.primitives import ladder
from lisfa.quantizer import bias, clock, column, comparator, flash

# ── floorplan ─────────────────────────────────────────────────
# From the bottom: the clock block, the bias block, then the fifteen
# comparators, their left edges in line so that the column's trunks
# run straight through. The ladder stands at the bottom left, folded
# so that taps k and 16-k share a row, and each tap pair rises side by
# side in the channel between the ladder and the column to the two
# comparators that take it. A channel on the right brings D1 to D15
# down to the bottom edge in order.
#
# A VSS track runs up the column side of the tap channel, tied to the
# column's first VSS trunk in every gap between cells. Without it the
# last tap track lay 2 um from the OUTP trunk at each comparator's left
# edge, took 2.5 fF from every OUTP and was kicked by 9.4 mV at tt. The
# output tracks stand two tap pitches apart: at one, D8 took 258 fF
# from its neighbours over its 1.4 mm.
ROWS = [1, 15, 2, 14, 3, 13, 4, 12, 5, 11, 6, 10, 7, 9, 8]    # comparators from the bottom
TAPS = [1, 15, 2, 14, 3, 13, 4, 12, 5, 11, 6, 10, 7, 9, 8]    # tap tracks, left to right

CELL_GAP      = BAND_GAP  # between cells of the column, clears a well
TRACK_PITCH   = 0.70      # met3 tap tracks
OUTPUT_PITCH  = 1.40      # met3 output tracks
TRACK_WIDTH   = 0.34
CHANNEL_CLEAR = 1.00      # a channel's outer tracks to the cells beside it
TAP_OFFSET    = 0.70      # tap via above (left column) or below (right) the strap centre
WIRE          = 0.30      # met2 from a tap to its track
PIN_LENGTH    = 2.00      # port stubs beyond the cells
TIE_WIDTH     = 0.50      # met1 from the ladder's ring to the shield
TIE_HEIGHT    = 3.00      # above the bottom of the clock block
TIE_REACH     = 0.35      # into the ladder ring's met1 from its edge

LADDER_CELL = "lisfa_flash4_ladder"
PAD         = 0.38        # metal under a via of a stack, square

# Column ports pinned at the bottom of the clock block, by their place
BOTTOM_PINS = [("VSS", "VSS"), ("VDD", "VDD"), ("VBN", "IBIAS")]


# ── shapes ────────────────────────────────────────────────────

def via(painter, kit, x, y, low, high):
    """Vias from metal low to metal high at one point, with a pad on
    each metal between; the wires on low and high are the caller's."""
    sizes = {1: "via_size", 2: "via2_size", 3: "via3_size"}
    names = {1: "via", 2: "via2", 3: "via3"}
    pad = nm(PAD)
    for level in range(low, high):
        size = nm(kit.RULES[sizes[level]])
        painter.box(names[level], rect(x, y, size, size))
        if level > low:
            painter.box(f"met{level}", rect(x, y, pad, pad))


def pin_box(cell, painter, metal, net):
    """The pin shape of net on metal in cell, found by its label."""
    pins = [shape.box for shape in cell.shapes(painter.index(f"{metal}_pin")).each() if shape.is_box()]
    for shape in cell.shapes(painter.index(f"{metal}_txt")).each():
        if shape.is_text() and shape.text.string == net:
            point = shape.text.trans.disp
            for box in pins:
                if box.contains(point):
                    return box
    raise GeneratorError(f"{cell.name} has no {metal} pin {net}")


def vertical(x, low, high, width):
    return kdb.Box(x - width // 2, low, x + width // 2, high)


def horizontal(y, low, high, width):
    return kdb.Box(low, y - width // 2, high, y + width // 2)


# ── cells ─────────────────────────────────────────────────────

def draw_cells(layout, painter, kit, device_map, counts):
    """The comparator, bias and clock cells and the ringed ladder."""
    cells = {}
    for name, module in ((flash.COMPARATOR_CELL, comparator), (flash.BIAS_CELL, bias), (flash.CLOCK_CELL, clock)):
        cell = layout.create_cell(name)
        module.layout(type(painter)(cell, painter.layers), kit, device_map, counts, name)
        cells[name] = cell
    cell = layout.create_cell(LADDER_CELL)
    local = type(painter)(cell, painter.layers)
    names = ["VREFN"] + [f"TAP{k}" for k in range(1, flash.LADDER.segments)] + ["VREFP"]
    routed = ladder.layout(local, kit, device_map[flash.LADDER.role], flash.LADDER, names, pins=False)
    enclose(local, kit, routed, "p+", flash.LADDER.body)
    cells[LADDER_CELL] = cell
    return cells, routed.taps


def place(top, cell, x, y):
    """Instance with its bounding box's lower left corner at (x, y)."""
    box = cell.bbox()
    shift = kdb.Trans(x - box.left, y - box.bottom)
    top.insert(kdb.CellInstArray(cell.cell_index(), shift))
    return box.transformed(shift), shift


# ── top cell ──────────────────────────────────────────────────

def layout(painter, kit, device_map, counts, name="lisfa_flash4"):
    top = painter.cell
    cells, tap_boxes = draw_cells(top.layout(), painter, kit, device_map, counts)
    gap = nm(CELL_GAP)
    pitch = nm(TRACK_PITCH)
    width = nm(TRACK_WIDTH)
    clear = nm(CHANNEL_CLEAR)
    pin = nm(PIN_LENGTH)

    # ladder at the bottom left, tap channel, column
    ladder_box, ladder_shift = place(top, cells[LADDER_CELL], 0, 0)
    tap_x = {k: ladder_box.right + clear + width // 2 + number * pitch for number, k in enumerate(TAPS)}
    shield_x = max(tap_x.values()) + pitch
    left = shield_x + width // 2 + clear

    stack = [("clock", cells[flash.CLOCK_CELL])] + [("bias", cells[flash.BIAS_CELL])] + \
            [(f"comparator{k}", cells[flash.COMPARATOR_CELL]) for k in ROWS]
    placed, y = [], 0
    for role, cell in stack:
        box, shift = place(top, cell, left, y)
        placed.append((role, cell, box, shift))
        y = box.top + gap
    column_top = placed[-1][2].top

    # trunks joined across the gaps, the shield tied to the first VSS
    # trunk in each
    first_vss = left + place_of("VSS")
    for (_, lower, below, _), (upper_role, upper, above, _) in zip(placed, placed[1:]):
        for net, x, fed in column.TRUNKS:
            if not fed and not (upper_role.startswith("comparator") and lower.name == flash.COMPARATOR_CELL):
                continue
            painter.box("met3", vertical(left + nm(x), below.top, above.bottom, nm(TRUNK_WIDTH)))
        middle = (below.top + above.bottom) // 2
        painter.box("met3", horizontal(middle, shield_x - width // 2, first_vss, width))
    check_bridges(top, painter, placed, left)

    # ports at the bottom of the clock block and the top of the column;
    # the supplies at both ends
    clock_box = placed[0][2]
    bottom = clock_box.bottom - pin - width // 2
    for place_name, port in BOTTOM_PINS:
        x = left + place_of(place_name)
        pin_stub(painter, vertical(x, bottom, clock_box.bottom, nm(TRUNK_WIDTH)), "met3", port)
    clk = pin_box(cells[flash.CLOCK_CELL], painter, "met3", "CLK").transformed(placed[0][3])
    pin_stub(painter, vertical(clk.center().x, bottom, clock_box.bottom, clk.width()), "met3", "CLK")
    for net in ("VSS", "VDD", "VINP", "VINN"):
        x = left + place_of(net)
        pin_stub(painter, vertical(x, column_top, column_top + pin, nm(TRUNK_WIDTH)), "met3", net)

    # taps: met2 from each strap to its track, met3 up the channel, met4
    # across to REFP and REFN of the two comparators that take it
    rows = {role: (box, shift) for role, _, box, shift in placed}
    refp = pin_box(cells[flash.COMPARATOR_CELL], painter, "met4", "REFP")
    refn = pin_box(cells[flash.COMPARATOR_CELL], painter, "met4", "REFN")
    reaches = {k: [] for k in TAPS}
    for k in ROWS:
        box, shift = rows[f"comparator{k}"]
        reaches[k].append(refp.transformed(shift))
        reaches[flash.LADDER.segments - k].append(refn.transformed(shift))
    half = flash.LADDER.segments // 2
    for k in TAPS:
        strap = tap_boxes[k].transformed(ladder_shift)
        centre = strap.center()
        offset = 0 if k == half else nm(TAP_OFFSET) if k < half else -nm(TAP_OFFSET)
        y_tap = centre.y + offset
        via(painter, kit, centre.x, y_tap, 1, 2)
        painter.box("met2", horizontal(y_tap, centre.x - nm(PAD) // 2, tap_x[k] + nm(PAD) // 2, nm(WIRE)))
        via(painter, kit, tap_x[k], y_tap, 2, 3)
        highest = max(reach.center().y for reach in reaches[k])
        end = nm(PAD) // 2
        painter.box("met3", vertical(tap_x[k], y_tap - end, highest + end, width))
        painter.text("met3", rect(tap_x[k], y_tap, width, width), f"TAP{k}")
        for reach in reaches[k]:
            y_pin = reach.center().y
            via(painter, kit, tap_x[k], y_pin, 3, 4)
            painter.box("met4", kdb.Box(tap_x[k] - end, reach.bottom, reach.right, reach.top))

    # ladder ends out to the left edge on met3
    outside = ladder_box.left - pin
    vrefn = tap_boxes[0].transformed(ladder_shift).center()
    vrefp = tap_boxes[flash.LADDER.segments].transformed(ladder_shift).center()
    via(painter, kit, vrefn.x, vrefn.y, 1, 3)
    pin_stub(painter, horizontal(vrefn.y, outside, vrefn.x + nm(PAD) // 2, width), "met3", "VREFN")
    via(painter, kit, vrefp.x, vrefp.y, 1, 3)
    low = ladder_box.bottom - pin
    painter.box("met3", vertical(vrefp.x, low - width // 2, vrefp.y + nm(PAD) // 2, width))
    pin_stub(painter, horizontal(low, outside, vrefp.x + width // 2, width), "met3", "VREFP")

    # ladder ring tied to the shield between the tap channel and the
    # column, which meets VSS in every gap of the column
    tie_y = clock_box.bottom + nm(TIE_HEIGHT)
    painter.box("met1", horizontal(tie_y, ladder_box.right - nm(TIE_REACH), shield_x + nm(PAD) // 2, nm(TIE_WIDTH)))
    via(painter, kit, shield_x, tie_y, 1, 3)
    painter.box("met3", vertical(shield_x, tie_y - nm(PAD) // 2, column_top, width))

    # outputs: met4 from each OUT trunk to its track, met3 down to the
    # bottom edge, D1 to D15 left to right
    widest = max(box.right for _, _, box, _ in placed)
    out = pin_box(cells[flash.COMPARATOR_CELL], painter, "met3", "OUT")
    for k in range(1, flash.COMPARATORS + 1):
        box, shift = rows[f"comparator{k}"]
        trunk = out.transformed(shift)
        x = widest + clear + width // 2 + (k - 1) * nm(OUTPUT_PITCH)
        y_out = trunk.center().y
        via(painter, kit, trunk.center().x, y_out, 3, 4)
        via(painter, kit, x, y_out, 3, 4)
        painter.box("met4", horizontal(y_out, trunk.center().x - nm(PAD) // 2, x + nm(PAD) // 2, width))
        pin_stub(painter, vertical(x, bottom, y_out + nm(PAD) // 2, width), "met3", f"D{k}",
                 vertical(x, bottom, bottom + pin // 2, width))
    return top


def place_of(net):
    """The first column place of net from the cells' left edge, nm."""
    return nm(next(x for name, x, _ in column.TRUNKS if name == net))


def pin_stub(painter, box, metal, net, pin=None):
    """A wire of the top cell pinned over pin, by default its whole length."""
    painter.box(metal, box)
    painter.label(metal, pin if pin is not None else box, net)


def check_bridges(top, painter, placed, left):
    """Every bridge lands on met3 of the cells above and below it."""
    metal = kdb.Region(top.begin_shapes_rec(painter.index("met3")))
    for net, x, fed in column.TRUNKS:
        for _, cell, box, _ in placed:
            if not fed and cell.name != flash.COMPARATOR_CELL:
                continue
            for y in (box.bottom, box.top - 1):
                probe = kdb.Region(kdb.Box(left + nm(x) - 1, y, left + nm(x) + 1, y + 1))
                if (probe & metal).is_empty():
                    raise GeneratorError(f"{cell.name} has no {net} trunk at {x} um on its edge")


def ring_counts():
    """Rings the generators place in each cell of the flash."""
    return {"lisfa_flash4": 0, flash.COMPARATOR_CELL: len(comparator.FLOORPLAN), flash.BIAS_CELL: len(bias.FLOORPLAN),
            flash.CLOCK_CELL: len(clock.FLOORPLAN), LADDER_CELL: 1}
