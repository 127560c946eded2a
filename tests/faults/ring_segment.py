# ──────────────────────────────────────────────────────────────
# ring_segment.py   deliberate test bug: gap in a ring's tap
# ──────────────────────────────────────────────────────────────
# This is a deliberate test bug. It cuts one contact pitch of tap
# diffusion out of the left side of the lowest p+ ring of
# lisfa_comparator, around the sinks and tails, in the built GDS. Licon,
# li1, mcon and metal 1 stay whole, so only the tap diffusion is open.

import json
import sys
from pathlib import Path

import klayout.db as kdb

CELL = "lisfa_comparator"
TAP  = (65, 44)

gds = Path("build/gds") / f"{CELL}.gds"
pitch = json.loads(gds.with_name(f"{CELL}.rings.json").read_text())["contact_pitch_um"]
layout = kdb.Layout()
layout.read(str(gds))
cell = layout.cell(CELL)
index = layout.find_layer(*TAP)
tap = kdb.Region(cell.shapes(index)).merged()
# the p+ rings are those whose tap lies outside the n-well
NWELL = (64, 20)
well = kdb.Region(cell.shapes(layout.find_layer(*NWELL))).merged()
rings = [polygon for polygon in tap.each() if polygon.holes()
         and (kdb.Region(polygon) & well).is_empty()]
rings.sort(key=lambda polygon: polygon.bbox().bottom)
if not rings:
    sys.exit(f"ring_segment: no p+ tap ring in {CELL}")
rings = [rings[0]]

# cut across the left side, one pitch tall, at mid height
outer = rings[0].bbox()
hole = kdb.Polygon(list(rings[0].each_point_hole(0))).bbox()
middle = outer.center().y
half = int(round(pitch / layout.dbu)) // 2
cut = kdb.Box(outer.left - 10, middle - half, hole.left + 10, middle + half)
cell.shapes(index).clear()
cell.shapes(index).insert(tap - kdb.Region(cut))
layout.write(str(gds))
print(f"ring_segment: cut {2 * half * layout.dbu:.3f} um of tap diffusion from the ring of {CELL}")
