# ──────────────────────────────────────────────────────────────
# rings.py   guard-ring closure check on built GDS
# ──────────────────────────────────────────────────────────────

import argparse
import json
import sys
from pathlib import Path

import klayout.db as kdb

from lisfa.errors import GeneratorError
from lisfa.kits import get_kit

# Layers traced, each on its own
TRACED = (
    ("tap",   "tap diffusion", None),
    ("licon", "licon",         "licon_size"),
    ("li",    "li1",           None),
    ("mcon",  "mcon",          "mcon_size"),
    ("met1",  "metal 1",       None),
)

ZONE = 0.30     # how far from the tap a ring's other layers may lie, um


class RingCheckError(Exception):
    """The check could not be run on its input."""


def count_file(gds):
    return gds.with_name(gds.name[:-len(".gds")] + ".rings.json")


def read_counts(path):
    if not path.is_file():
        raise RingCheckError(f"no ring count file {path}")
    try:
        data = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise RingCheckError(f"ring count file {path} is not JSON: {error}")
    if not isinstance(data, dict):
        raise RingCheckError(f"ring count file {path} holds no table")
    missing = [key for key in ("kit", "contact_pitch_um", "cells") if key not in data]
    if missing:
        raise RingCheckError(f"ring count file {path} lacks {', '.join(missing)}")
    cells = data["cells"]
    if not isinstance(cells, dict) or not cells:
        raise RingCheckError(f"ring count file {path} lists no cells")
    for cell, count in cells.items():
        if not isinstance(count, int) or isinstance(count, bool) or count < 0:
            raise RingCheckError(f"ring count file {path}: count {count!r} of cell {cell} is not a whole number")
    pitch = data["contact_pitch_um"]
    if not isinstance(pitch, (int, float)) or isinstance(pitch, bool) or pitch <= 0:
        raise RingCheckError(f"ring count file {path}: contact pitch {pitch!r} is not a positive number")
    try:
        kit = get_kit(data["kit"])
    except GeneratorError as error:
        raise RingCheckError(f"ring count file {path}: {error}")
    return kit, pitch, cells


def read_gds(path, error=RingCheckError):
    """The layout of a GDS file; error is raised where it is missing,
    unreadable or empty."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no GDS file {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as reason:
        raise error(f"cannot read GDS {path}: {str(reason).splitlines()[0]}")
    if layout.cells() == 0:
        raise error(f"GDS {path} holds no cell")
    return layout


def closed_rings(region):
    """Number of closed loops, as holes of the merged shapes."""
    return sum(polygon.holes() for polygon in region.merged().each())


def trace_cell(layout, cell, kit, pitch):
    """Closed rings on each traced layer, from the cell's own shapes."""
    layers = kit.read_layer_map()
    dbu = layout.dbu

    def own(key):
        index = layout.find_layer(*layers[key])
        if index is None:
            return kdb.Region()
        return kdb.Region(cell.shapes(index))

    tap = own("tap")
    zone = tap.sized(int(round(ZONE / dbu)))
    found = {}
    for key, words, size_rule in TRACED:
        shapes = own(key)
        if size_rule:
            size = kit.RULES[size_rule]
            grow = int(round((pitch - size) / 2 / dbu)) + 1
            # octagonal growth, so that a missing corner contact is not
            # bridged by its two neighbours diagonally
            shapes = shapes.interacting(zone).sized(grow, grow, 1)
        else:
            shapes = shapes.merged().interacting(zone)
        found[key] = closed_rings(shapes)
    return found


def check_file(gds):
    """Lines of findings for one GDS and whether every ring is closed."""
    layout = read_gds(gds)
    kit, pitch, expected = read_counts(count_file(gds))
    names = {cell.name for cell in layout.each_cell()}
    lines, passed = [], True
    for name in sorted(set(expected) - names):
        lines.append(f"{gds.name}: cell {name} of the count file is not in the GDS")
        passed = False
    for cell in sorted(layout.each_cell(), key=lambda c: c.name):
        if cell.name not in expected:
            lines.append(f"{gds.name}: cell {cell.name} has no ring count")
            passed = False
            continue
        placed = expected[cell.name]
        closed_all = True
        for (key, words, _), closed in zip(TRACED, trace_cell(layout, cell, kit, pitch).values()):
            if closed != placed:
                lines.append(f"{cell.name}: {words} closes {closed} of {placed} rings")
                closed_all = False
        passed = passed and closed_all
        if closed_all:
            lines.append(f"{cell.name}: {placed} ring(s) closed on every traced layer")
    return lines, passed


def gds_files(paths):
    files = []
    for path in map(Path, paths):
        if path.is_dir():
            found = sorted(path.glob("*.gds"))
            if not found:
                raise RingCheckError(f"no GDS file in {path}")
            files += found
        else:
            files.append(path)
    return files


def main(argv=None):
    parser = argparse.ArgumentParser(description="check that every guard ring is closed")
    parser.add_argument("paths", nargs="+", help="GDS files or folders of them")
    args = parser.parse_args(argv)
    failed = 0
    try:
        files = gds_files(args.paths)
        for gds in files:
            lines, passed = check_file(gds)
            print("\n".join(lines))
            failed += not passed
    except RingCheckError as error:
        print(f"ring check: ERROR {error}")
        return 2
    if failed:
        print(f"ring check: FAIL in {failed} of {len(files)} GDS files")
        return 1
    print(f"ring check: PASS, {len(files)} GDS files")
    return 0


if __name__ == "__main__":
    sys.exit(main())
