# ──────────────────────────────────────────────────────────────
# rows.py   MOS rows with track channels and side spines
# ──────────────────────────────────────────────────────────────

from dataclasses import dataclass

import klayout.db as kdb

from lisfa.errors import GeneratorError
from lisfa.layout.geometry import nm, rect, snap

# Spine and track spacing (um)
SPINE_PITCH = 0.46
TRACK_PITCH = 0.46
SPINE_CLEAR = 0.40     # row end to the first spine centre
CHANNEL_GAP = 0.20     # gate pads to the first track
ROW_GAP     = 0.26     # one row's reach to the next row's

# Each row's gate straps run on li to a spine: top pads to the left,
# bottom pads to the right, away from the dummy pads at that side.
STRAP_SIDE = {"top": "left", "bottom": "right"}


@dataclass
class Row:
    gates:   list     # gate net of each finger, None for a dummy
    regions: list     # net of each source or drain, None left uncontacted
    pads:    list     # top or bottom, for each finger that is no dummy
    above:   list     # track nets in the channel above, nearest first
    below:   list     # track nets in the channel below, nearest first


@dataclass
class Routed:
    extent: kdb.Box      # everything drawn, nm
    stubs:  list         # (layer, side, x, (low, high)) stubs that the ring meets
    spines: dict         # (side, net) -> met1 box of each spine
    taps:   dict = None  # tap number -> met1 box, for a resistor string
    straps: list = None  # met2 straps that tie dummy bodies, for a resistor string


def dummy_pads(row):
    """Pad sides with the dummies set: leading dummies at the bottom,
    trailing ones at the top, so both strap paths stay free."""
    lead = next((i for i, gate in enumerate(row.gates) if gate is not None), len(row.gates))
    tail = next((i for i, gate in enumerate(reversed(row.gates)) if gate is not None), len(row.gates))
    if any(gate is None for gate in row.gates[lead:len(row.gates) - tail]):
        raise GeneratorError("dummy gates may only stand at the ends of a row")
    pads, real = [], iter(row.pads)
    for i, gate in enumerate(row.gates):
        if gate is None:
            pads.append("bottom" if i < lead else "top")
        else:
            pads.append(next(real))
    return pads, lead, tail


def route(painter, kit, unit, rows, spines, ports):
    """Draws the rows bottom up from the origin, with their columns,
    met2 tracks, li gate straps and met1 spines. spines maps 'left' and
    'right' to nets, nearest the rows first; ports are labelled."""
    rules = kit.RULES
    w = nm(unit.w)
    track_width = nm(rules["via_size"]) + 2 * nm(rules["met2_via_enclosure"])
    track_pitch = nm(TRACK_PITCH)
    via, mcon = nm(rules["via_size"]), nm(rules["mcon_size"])
    via_end = nm(rules["met1_via_end"])
    pads_depth = nm(kit.PAD_GAP) + nm(kit.PAD_HEIGHT) + nm(rules["npc_licon_enclosure"] - rules["licon_poly_end"])
    offset = nm(kit.PAD_GAP) + nm(kit.PAD_HEIGHT) + nm(CHANNEL_GAP) + track_width // 2

    lengths = {kit.row_width(unit, len(row.gates)) for row in rows}
    if len(lengths) != 1:
        raise GeneratorError("every row of a cell needs the same number of fingers")
    length = lengths.pop()

    # spine columns
    spine_x = {}
    for side, nets in spines.items():
        for k, net in enumerate(nets):
            step = nm(SPINE_CLEAR) + k * nm(SPINE_PITCH)
            spine_x[(side, net)] = -step if side == "left" else length + step
    joints = {key: [] for key in spine_x}
    span = (min(spine_x.values()), max(spine_x.values()))
    stubs = []

    y0 = 0
    for number, row in enumerate(rows):
        if len(row.regions) != len(row.gates) + 1:
            raise GeneratorError(f"row {number} needs one region more than gates")
        tracks = {}
        for k, net in enumerate(row.above):
            tracks[("above", net)] = w + offset + k * track_pitch
        for k, net in enumerate(row.below):
            tracks[("below", net)] = -offset - k * track_pitch
        depth = offset + (len(row.below) - 1) * track_pitch + via // 2 + via_end if row.below else pads_depth
        if number:
            y0 += depth
        pads, lead, tail = dummy_pads(row)
        contacts = [net is not None for net in row.regions]
        mos = kit.draw_mos_row(painter, unit, 0, y0, pads, contacts)

        # source and drain columns out to their tracks
        low_end = mos.mcon_y[0] - mcon // 2 - nm(rules["met1_mcon_end"])
        high_end = mos.mcon_y[-1] + mcon // 2 + nm(rules["met1_mcon_end"])
        for x, net in zip(mos.regions, row.regions):
            if net is None:
                continue
            taps = [key for key in tracks if key[1] == net]
            if not taps:
                raise GeneratorError(f"net {net} of row {number} has no track")
            bottom = min([low_end] + [y0 + tracks[key] - via // 2 - via_end for key in taps])
            top = max([high_end] + [y0 + tracks[key] + via // 2 + via_end for key in taps])
            painter.box("met1", kdb.Box(x - nm(kit.SD_METAL) // 2, bottom, x + nm(kit.SD_METAL) // 2, top))
            for key in taps:
                painter.box("via", rect(x, y0 + tracks[key], via, via))

        # met2 tracks across every spine
        end = nm(rules["met2_via_end"]) + via // 2
        for (_, net), y in tracks.items():
            painter.box("met2", kdb.Box(span[0] - end, y0 + y - track_width // 2,
                                        span[1] + end, y0 + y + track_width // 2))
            for key in spine_x:
                if key[1] == net:
                    joints[key].append(("via", y0 + y))

        # gate straps on li
        for pad_side, (low, high) in (("top", mos.pad_top), ("bottom", mos.pad_bottom)):
            nets = {gate for gate, side in zip(row.gates, pads) if gate is not None and side == pad_side}
            if not nets:
                continue
            if len(nets) > 1:
                raise GeneratorError(f"row {number} has gates of {sorted(nets)} on its {pad_side} side")
            net = nets.pop()
            spine = (STRAP_SIDE[pad_side], net)
            if spine not in spine_x:
                raise GeneratorError(f"gate net {net} on the {pad_side} side needs a {spine[0]} spine")
            xs = [x for x, gate, side in zip(mos.fingers, row.gates, pads) if gate == net and side == pad_side]
            painter.box("li", kdb.Box(min(xs + [spine_x[spine]]) - mcon // 2, low,
                                      max(xs + [spine_x[spine]]) + mcon // 2, high))
            joints[spine].append(("mcon", (low + high) // 2))

        # dummy gates towards the ring
        if lead:
            stubs.append(("li", "left", mos.fingers[lead - 1] + mcon // 2, mos.pad_bottom))
        if tail:
            stubs.append(("li", "right", mos.fingers[len(row.gates) - tail] - mcon // 2, mos.pad_top))

        reach = offset + (len(row.above) - 1) * track_pitch + via // 2 + via_end if row.above else pads_depth
        y0 = snap(y0 + w + reach + nm(ROW_GAP))

    # spines on met1
    spine_width = nm(kit.SD_METAL)
    end = max(nm(rules["met1_via_end"]) + via // 2, nm(rules["met1_mcon_end"]) + mcon // 2)
    boxes = {}
    for key, x in spine_x.items():
        if not joints[key]:
            raise GeneratorError(f"the {key[0]} spine of {key[1]} joins nothing")
        ys = [y for _, y in joints[key]]
        box = kdb.Box(x - spine_width // 2, min(ys) - end, x + spine_width // 2, max(ys) + end)
        painter.box("met1", box)
        for kind, y in joints[key]:
            painter.box(kind, rect(x, y, via, via) if kind == "via" else rect(x, y, mcon, mcon))
        boxes[key] = box
        if key[1] in ports:
            painter.label("met1", kdb.Box(box.left, box.top - spine_width, box.right, box.top), key[1])
    return Routed(painter.cell.bbox(), stubs, boxes)
