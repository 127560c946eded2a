# ──────────────────────────────────────────────────────────────
# guardring.py   closed tap ring with well tie
# ──────────────────────────────────────────────────────────────

from dataclasses import dataclass

import klayout.db as kdb

from lisfa.errors import GeneratorError
from lisfa.layout.geometry import nm, rect, snap

KINDS = {
    "p+": {"implant": "psdm", "well": None},
    "n+": {"implant": "nsdm", "well": "nwell"},
}


@dataclass
class Ring:
    kind:   str
    net:    str
    outer:  kdb.Box     # tap band outside edge, nm
    centre: kdb.Box     # contact centre line, nm
    pitch:  int         # contact pitch, nm


def band(outer, width):
    """Closed band of a width inside a box."""
    polygon = kdb.Polygon(outer)
    polygon.insert_hole(outer.enlarged(-width, -width))
    return polygon


def ring_box(inner, width, pitch):
    """Centre line of a ring around inner, each side a whole number of
    contact pitches, so that contacts meet evenly at the corners."""
    half = width // 2
    sides = []
    for low, high in ((inner.left, inner.right), (inner.bottom, inner.top)):
        length = high - low + 2 * half
        steps = -(-length // pitch)
        extra = steps * pitch - length
        before = snap(extra // 2)
        sides.append((low - half - before, low - half - before + steps * pitch))
    (left, right), (bottom, top) = sides
    return kdb.Box(left, bottom, right, top)


def draw_ring(painter, kit, inner, kind, net, pitch=None):
    """Tap ring whose inside edge clears the box inner. Tap, contacts,
    li and met1 each form a closed loop; the net is labelled on met1."""
    if kind not in KINDS:
        raise GeneratorError(f"ring type {kind!r} is neither p+ nor n+")
    rules = kit.RULES
    width = nm(kit.RING_WIDTH)
    pitch = nm(pitch if pitch is not None else kit.RING_PITCH)
    minimum = max(nm(rules["licon_size"] + rules["licon_spacing"]),
                  nm(rules["mcon_size"] + rules["mcon_spacing"]))
    if pitch < minimum:
        raise GeneratorError(f"ring contact pitch {pitch / 1000} um is below the contact pitch rule {minimum / 1000} um")
    if inner.width() <= 0 or inner.height() <= 0:
        raise GeneratorError("a ring needs a box with area inside it")

    centre = ring_box(inner, width, pitch)
    half = width // 2
    outer = centre.enlarged(half, half)

    # tap, implant, well
    painter.box("tap", band(outer, width))
    implant = nm(rules["implant_enclosure"])
    painter.box(KINDS[kind]["implant"], band(outer.enlarged(implant, implant), width + 2 * implant))
    if KINDS[kind]["well"]:
        well = nm(rules["nwell_enclosure"])
        painter.box("nwell", outer.enlarged(well, well))

    # contacts along the centre line
    licon, mcon = nm(rules["licon_size"]), nm(rules["mcon_size"])
    for x, y in ring_points(centre, pitch):
        painter.box("licon", rect(x, y, licon, licon))
        painter.box("mcon", rect(x, y, mcon, mcon))

    # li and met1 bands
    li = licon + 2 * nm(rules["li_licon_end"])
    met1 = mcon + 2 * nm(rules["met1_mcon_end"])
    painter.box("li", band(centre.enlarged(li // 2, li // 2), li))
    painter.box("met1", band(centre.enlarged(met1 // 2, met1 // 2), met1))

    # port label on the bottom side
    painter.label("met1", rect(centre.center().x, centre.bottom, met1, met1), net)
    return Ring(kind, net, outer, centre, pitch)


def ring_points(centre, pitch):
    points = []
    for x in range(centre.left, centre.right + 1, pitch):
        points += [(x, centre.bottom), (x, centre.top)]
    for y in range(centre.bottom + pitch, centre.top, pitch):
        points += [(centre.left, y), (centre.right, y)]
    return points
