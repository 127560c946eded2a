# ──────────────────────────────────────────────────────────────
# ring_missing.py   deliberate test bug: a guard ring removed
# ──────────────────────────────────────────────────────────────
# This is a deliberate test bug. It deletes every shape of the top n+
# ring of lisfa_comparator, around the StrongARM's PMOS side, from the
# built GDS: tap, implant, licon, li1, mcon, metal 1, the supply's vias
# on the ring and the ring's port label.

import sys
from pathlib import Path

import klayout.db as kdb

CELL   = "lisfa_comparator"
TAP    = (65, 44)
MARGIN = 200     # nm around the tap band that counts as the ring

gds = Path("build/gds") / f"{CELL}.gds"
layout = kdb.Layout()
layout.read(str(gds))
cell = layout.cell(CELL)
tap = kdb.Region(cell.shapes(layout.find_layer(*TAP))).merged()
# the n+ rings are those whose tap lies inside the n-well
NWELL = (64, 20)
well = kdb.Region(cell.shapes(layout.find_layer(*NWELL))).merged()
rings = [polygon for polygon in tap.each() if polygon.holes()
         and not (kdb.Region(polygon) & well).is_empty()]
rings.sort(key=lambda polygon: polygon.bbox().bottom)
if not rings:
    sys.exit(f"ring_missing: no n+ tap ring in {CELL}")
rings = [rings[-1]]

# every shape that lies wholly in the band around the ring
outer = rings[0].bbox().enlarged(MARGIN, MARGIN)
inner = kdb.Polygon(list(rings[0].each_point_hole(0))).bbox().enlarged(-MARGIN, -MARGIN)
zone = kdb.Region(outer) - kdb.Region(inner)
removed = 0
for index in layout.layer_indexes():
    shapes = cell.shapes(index)
    doomed = []
    for shape in shapes.each():
        if shape.is_text():
            spot = kdb.Region(kdb.Box(shape.text_pos, shape.text_pos).enlarged(1, 1))
            inside = (spot - zone).is_empty()
        else:
            inside = (kdb.Region(shape.polygon) - zone).is_empty()
        if inside:
            doomed.append(shape)
    for shape in doomed:
        shapes.erase(shape)
    removed += len(doomed)
layout.write(str(gds))
print(f"ring_missing: removed {removed} shapes of the ring of {CELL}")
