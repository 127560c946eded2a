# ──────────────────────────────────────────────────────────────
# diffpair.py   common-centroid differential pair with dummies
# ──────────────────────────────────────────────────────────────

from dataclasses import dataclass

import klayout.db as kdb

from lisfa.errors import GeneratorError
from lisfa.layout.geometry import nm, rect, snap
from lisfa.netlist.circuit import Circuit

PORTS = ("DA", "DB", "GA", "GB")

# Spine and track spacing (um)
SPINE_PITCH = 0.46
TRACK_PITCH = 0.46
SPINE_CLEAR = 0.40     # row end to the first spine centre
CHANNEL_GAP = 0.20     # row top to the channel
ROW_GAP     = 0.26     # channel top to the next row


@dataclass(frozen=True)
class DiffPair:
    role:    str         # device map role of both devices
    fingers: int         # unit fingers per side
    rows:    int = 1
    dummies: int = 1     # dummy gates at each end of every row
    tail:    str = "TAIL"
    body:    str = "VSS"


def check(params):
    if params.fingers < 1:
        raise GeneratorError(f"finger count {params.fingers} per side must be at least 1")
    if params.rows < 1:
        raise GeneratorError(f"row count {params.rows} must be at least 1")
    if params.dummies < 1:
        raise GeneratorError(f"dummy count {params.dummies} per row end must be at least 1")
    if params.fingers % (2 * params.rows):
        raise GeneratorError(f"finger count {params.fingers} per side does not split into two-finger "
                             f"units over {params.rows} rows (needs a multiple of {2 * params.rows})")
    units = params.fingers // (2 * params.rows)
    if units % 2 and params.rows % 2:
        raise GeneratorError(f"finger count {params.fingers} per side gives {units} units per row, "
                             f"an odd count that the ABBA pattern needs in pairs with {params.rows} row(s)")
    if params.tail in PORTS or params.body in PORTS or params.tail == params.body:
        raise GeneratorError("tail and body need names of their own")


def pattern(params, row):
    """Unit order of one row: ABBA repeated, A and B swapped on odd rows."""
    units = params.fingers // (2 * params.rows)
    order = ("ABBA" * units)[:2 * units]
    if row % 2:
        order = order.translate(str.maketrans("AB", "BA"))
    return order


# ── netlist ───────────────────────────────────────────────────

def row_nets(params, row):
    """Gate and region nets of one row, left to right. Each unit is two
    fingers around its drain; every other region is the tail."""
    gates, regions = [], [params.tail]
    for _ in range(params.dummies):
        gates.append("dummy")
        regions.append(params.tail)
    for side in pattern(params, row):
        gates += [side, side]
        regions += [f"D{side}", params.tail]
    for _ in range(params.dummies):
        gates.append("dummy")
        regions.append(params.tail)
    return gates, regions


def netlist(name, params):
    check(params)
    circuit = Circuit(name, list(PORTS) + [params.tail, params.body])
    count = {"A": 0, "B": 0, "dummy": 0}
    for row in range(params.rows):
        gates, regions = row_nets(params, row)
        for i, gate in enumerate(gates):
            left, right = regions[i], regions[i + 1]
            if gate == "dummy":
                circuit.add(f"dummy{count[gate]}", params.role, params.tail, params.body, params.tail, params.body)
            else:
                drain = left if left != params.tail else right
                circuit.add(f"{gate.lower()}{count[gate]}", params.role, drain, f"G{gate}", params.tail, params.body)
            count[gate] += 1
    return circuit


# ── layout ────────────────────────────────────────────────────

def layout(painter, kit, unit, params):
    """Draws the pair with its lower left diffusion corner at the origin.
    Returns the bounding box and the li stubs that tie the dummy gates to
    the body, which the enclosing ring reaches."""
    check(params)
    rules = kit.RULES
    gates0, _ = row_nets(params, 0)
    length = kit.row_width(unit, len(gates0))
    w = nm(unit.w)

    # vertical plan of one row: drain A and the tail in a channel above,
    # drain B and the tail in a channel below, mirror images of each other
    track_width = nm(rules["via_size"]) + 2 * nm(rules["met2_via_enclosure"])
    track_pitch = nm(TRACK_PITCH)
    via = nm(rules["via_size"])
    mcon = nm(rules["mcon_size"])
    via_end = nm(rules["met1_via_end"])
    offset = nm(kit.PAD_GAP) + nm(kit.PAD_HEIGHT) + nm(CHANNEL_GAP) + track_width // 2
    tracks = {
        ("top", "DA"):            w + offset,
        ("top", params.tail):     w + offset + track_pitch,
        ("bottom", "DB"):         -offset,
        ("bottom", params.tail):  -offset - track_pitch,
    }
    reach_top = tracks[("top", params.tail)] + via // 2 + via_end
    reach_bottom = tracks[("bottom", params.tail)] - via // 2 - via_end
    row_pitch = snap(reach_top - reach_bottom + nm(ROW_GAP))

    # spine columns, left and right of the rows
    spine_pitch, spine_clear = nm(SPINE_PITCH), nm(SPINE_CLEAR)
    spine_x = {
        ("left", params.tail):  -spine_clear,
        ("left", "DA"):         -spine_clear - spine_pitch,
        ("left", "GA"):         -spine_clear - 2 * spine_pitch,
        ("right", params.tail): length + spine_clear,
        ("right", "DB"):        length + spine_clear + spine_pitch,
        ("right", "GB"):        length + spine_clear + 2 * spine_pitch,
    }
    joints = {key: [] for key in spine_x}
    stubs = []

    for row in range(params.rows):
        y0 = row * row_pitch
        gates, regions = row_nets(params, row)
        pads = []
        for i, gate in enumerate(gates):
            left_dummy = gate == "dummy" and i < params.dummies
            pads.append("bottom" if gate == "B" or left_dummy else "top")
        mos = kit.draw_mos_row(painter, unit, 0, y0, pads)

        # source and drain columns out to their tracks
        low_end = mos.mcon_y[0] - mcon // 2 - nm(rules["met1_mcon_end"])
        high_end = mos.mcon_y[-1] + mcon // 2 + nm(rules["met1_mcon_end"])
        for x, net in zip(mos.regions, regions):
            taps = [key for key in tracks if key[1] == net]
            bottom = min([low_end] + [y0 + tracks[key] - via // 2 - via_end for key in taps])
            top = max([high_end] + [y0 + tracks[key] + via // 2 + via_end for key in taps])
            painter.box("met1", kdb.Box(x - nm(kit.SD_METAL) // 2, bottom, x + nm(kit.SD_METAL) // 2, top))
            for key in taps:
                painter.box("via", rect(x, y0 + tracks[key], via, via))

        # met2 tracks, the two drains over the same span
        drain_span = (spine_x[("left", "DA")], spine_x[("right", "DB")])
        tail_span = (spine_x[("left", params.tail)], spine_x[("right", params.tail)])
        end = nm(rules["met2_via_end"]) + via // 2
        for (side, net), y in tracks.items():
            x_low, x_high = tail_span if net == params.tail else drain_span
            painter.box("met2", kdb.Box(x_low - end, y0 + y - track_width // 2,
                                        x_high + end, y0 + y + track_width // 2))
            for key in spine_x:
                if key[1] == net:
                    joints[key].append(("via", y0 + y))

        # gate straps on li
        for side, (low, high), spine in (("A", mos.pad_top, ("left", "GA")),
                                         ("B", mos.pad_bottom, ("right", "GB"))):
            xs = [x for x, gate in zip(mos.fingers, gates) if gate == side]
            x_low = min(xs + [spine_x[spine]]) - mcon // 2
            x_high = max(xs + [spine_x[spine]]) + mcon // 2
            painter.box("li", kdb.Box(x_low, low, x_high, high))
            joints[spine].append(("mcon", (low + high) // 2))

        # dummy gates towards the ring
        left = [x for i, x in enumerate(mos.fingers) if i < params.dummies]
        right = [x for i, x in enumerate(mos.fingers) if i >= len(gates) - params.dummies]
        stubs.append(("left", max(left) + mcon // 2, mos.pad_bottom))
        stubs.append(("right", min(right) - mcon // 2, mos.pad_top))

    # spines on met1
    spine_width = nm(kit.SD_METAL)
    labels = {}
    for key, x in spine_x.items():
        ys = [y for _, y in joints[key]]
        end = max(nm(rules["met1_via_end"]) + via // 2, nm(rules["met1_mcon_end"]) + mcon // 2)
        box = kdb.Box(x - spine_width // 2, min(ys) - end, x + spine_width // 2, max(ys) + end)
        painter.box("met1", box)
        for kind, y in joints[key]:
            if kind == "via":
                painter.box("via", rect(x, y, via, via))
            else:
                painter.box("mcon", rect(x, y, mcon, mcon))
        labels[key] = box
    for (side, net), box in labels.items():
        top = kdb.Box(box.left, box.top - spine_width, box.right, box.top)
        painter.label("met1", top, net)

    return painter.cell.bbox(), stubs
