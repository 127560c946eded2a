# ──────────────────────────────────────────────────────────────
# test_rings.py   guard-ring closure check
# ──────────────────────────────────────────────────────────────

import json

import klayout.db as kdb
import pytest

from lisfa.build import write_cell
from lisfa.cells import TEST_CELLS
from lisfa.checks import rings
from lisfa.layout.geometry import Painter, nm
from lisfa.primitives.guardring import draw_ring

CELL = "lisfa_ring_case"


def ring_case(folder, kit, boxes=((0, 0, 6000, 4000),), placed=None, pitch=None, count_pitch=None, name=CELL):
    """GDS with one ring around each box and its count file."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    painter = Painter(cell, kit.read_layer_map())
    for box in boxes:
        draw_ring(painter, kit, kdb.Box(*box), "p+", "VSS", pitch)
    gds = folder / f"{name}.gds"
    layout.write(str(gds))
    count = {"kit": "sky130", "contact_pitch_um": count_pitch or kit.RING_PITCH,
             "cells": {name: len(boxes) if placed is None else placed}}
    rings.count_file(gds).write_text(json.dumps(count))
    return gds


def edit(gds, kit, key, cut=None, remove_at=None):
    """Cuts a box out of one layer, or removes the shape at a point."""
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    index = layout.find_layer(*kit.read_layer_map()[key])
    shapes = cell.shapes(index)
    if remove_at:
        doomed = [shape for shape in shapes.each() if shape.bbox().contains(kdb.Point(*remove_at))]
        assert len(doomed) == 1
        shapes.erase(doomed[0])
    else:
        region = kdb.Region(shapes) - kdb.Region(cut)
        shapes.clear()
        shapes.insert(region)
    layout.write(str(gds))


def run(capsys, *paths):
    code = rings.main([str(path) for path in paths])
    return code, capsys.readouterr().out


# ── closed and open rings ─────────────────────────────────────

def test_intact_ring_passes(tmp_path, sky130, capsys):
    gds = ring_case(tmp_path, sky130)
    code, out = run(capsys, gds)
    assert code == 0, out
    assert "ring check: PASS" in out


def test_built_cells_pass(tmp_path, capsys):
    for name, spec in TEST_CELLS.items():
        write_cell("sky130", name, spec, tmp_path)
    code, out = run(capsys, tmp_path / "gds")
    assert code == 0, out


def test_one_pitch_gap_in_diffusion_under_metal(tmp_path, sky130, capsys):
    gds = ring_case(tmp_path, sky130)
    pitch = nm(sky130.RING_PITCH)
    edit(gds, sky130, "tap", kdb.Box(-2000, 2000 - pitch // 2, 0, 2000 + pitch // 2))
    code, out = run(capsys, gds)
    assert code == 1
    assert f"{CELL}: tap diffusion closes 0 of 1 rings" in out
    assert "metal 1 closes" not in out


@pytest.mark.parametrize("key, words", [("tap", "tap diffusion"), ("met1", "metal 1"), ("li", "li1")])
def test_one_dbu_gap(tmp_path, sky130, capsys, key, words):
    gds = ring_case(tmp_path, sky130)
    edit(gds, sky130, key, kdb.Box(3000, -2000, 3001, 0))
    code, out = run(capsys, gds)
    assert code == 1
    assert f"{words} closes 0 of 1 rings" in out


@pytest.mark.parametrize("key, words", [("licon", "licon"), ("mcon", "mcon")])
@pytest.mark.parametrize("where", ["corner", "side"])
def test_missing_contact(tmp_path, sky130, capsys, key, words, where):
    gds = ring_case(tmp_path, sky130)
    layout = kdb.Layout()
    layout.read(str(gds))
    tap = kdb.Region(layout.top_cell().shapes(layout.find_layer(*sky130.read_layer_map()["tap"]))).bbox()
    half = nm(sky130.RING_WIDTH) // 2
    step = 0 if where == "corner" else 3 * nm(sky130.RING_PITCH)
    spot = (tap.left + half, tap.bottom + half + step)
    edit(gds, sky130, key, remove_at=spot)
    code, out = run(capsys, gds)
    assert code == 1
    assert f"{words} closes 0 of 1 rings" in out


def test_contact_pitch_at_limit(tmp_path, sky130, capsys):
    gds = ring_case(tmp_path, sky130, pitch=0.40, count_pitch=0.40)
    assert run(capsys, gds)[0] == 0


def test_contact_pitch_just_past_limit(tmp_path, sky130, capsys):
    gds = ring_case(tmp_path, sky130, pitch=0.405, count_pitch=0.40)
    code, out = run(capsys, gds)
    assert code == 1
    assert "licon closes 0 of 1 rings" in out


def test_missing_ring(tmp_path, sky130, capsys):
    gds = ring_case(tmp_path, sky130, boxes=(), placed=1)
    code, out = run(capsys, gds)
    assert code == 1
    assert "tap diffusion closes 0 of 1 rings" in out
    assert "metal 1 closes 0 of 1 rings" in out


def test_cell_without_ring(tmp_path, sky130, capsys):
    gds = ring_case(tmp_path, sky130, boxes=(), placed=0)
    code, out = run(capsys, gds)
    assert code == 0, out
    assert f"{CELL}: 0 ring(s) closed on every traced layer" in out


def test_ring_where_none_placed(tmp_path, sky130, capsys):
    gds = ring_case(tmp_path, sky130, placed=0)
    code, out = run(capsys, gds)
    assert code == 1
    assert "tap diffusion closes 1 of 0 rings" in out


def test_fewer_rings_than_placed(tmp_path, sky130, capsys):
    gds = ring_case(tmp_path, sky130, placed=2)
    code, out = run(capsys, gds)
    assert code == 1
    assert "closes 1 of 2 rings" in out


def test_more_rings_than_placed(tmp_path, sky130, capsys):
    gds = ring_case(tmp_path, sky130, boxes=((0, 0, 6000, 4000), (10000, 0, 16000, 4000)), placed=1)
    code, out = run(capsys, gds)
    assert code == 1
    assert "closes 2 of 1 rings" in out


def test_nested_rings_count_apart(tmp_path, sky130, capsys):
    gds = ring_case(tmp_path, sky130, boxes=((0, 0, 6000, 4000), (-3000, -3000, 9000, 7000)))
    assert run(capsys, gds)[0] == 0


# ── input that can't be checked ───────────────────────────────

def test_missing_gds(tmp_path, capsys):
    code, out = run(capsys, tmp_path / "absent.gds")
    assert code == 2
    assert "ERROR no GDS file" in out


def test_folder_without_gds(tmp_path, capsys):
    code, out = run(capsys, tmp_path)
    assert code == 2
    assert "ERROR no GDS file in" in out


def test_garbled_gds(tmp_path, sky130, capsys):
    gds = ring_case(tmp_path, sky130)
    gds.write_bytes(b"\x00\x06\x00\x02garbage" * 8)
    code, out = run(capsys, gds)
    assert code == 2
    assert "ERROR cannot read GDS" in out


def test_missing_count_file(tmp_path, sky130, capsys):
    gds = ring_case(tmp_path, sky130)
    rings.count_file(gds).unlink()
    code, out = run(capsys, gds)
    assert code == 2
    assert "ERROR no ring count file" in out


@pytest.mark.parametrize("text, words", [
    ("{cells: 1", "is not JSON"),
    ("[1, 2]", "holds no table"),
    ('{"kit": "sky130", "cells": {"x": 1}}', "lacks contact_pitch_um"),
    ('{"kit": "sky130", "contact_pitch_um": 0.36, "cells": {}}', "lists no cells"),
    ('{"kit": "sky130", "contact_pitch_um": 0.36, "cells": {"lisfa_ring_case": "one"}}', "is not a whole number"),
    ('{"kit": "sky130", "contact_pitch_um": -1, "cells": {"lisfa_ring_case": 1}}', "not a positive number"),
    ('{"kit": "sky130", "contact_pitch_um": 0, "cells": {"lisfa_ring_case": 1}}', "not a positive number"),
    ('{"kit": "nokit", "contact_pitch_um": 0.36, "cells": {"lisfa_ring_case": 1}}', "unknown kit 'nokit'"),
])
def test_garbled_count_file(tmp_path, sky130, capsys, text, words):
    gds = ring_case(tmp_path, sky130)
    rings.count_file(gds).write_text(text)
    code, out = run(capsys, gds)
    assert code == 2
    assert words in out


def test_cell_without_count(tmp_path, sky130, capsys):
    gds = ring_case(tmp_path, sky130)
    rings.count_file(gds).write_text(json.dumps({"kit": "sky130", "contact_pitch_um": 0.36,
                                                 "cells": {"lisfa_other": 1}}))
    code, out = run(capsys, gds)
    assert code == 1
    assert f"cell {CELL} has no ring count" in out
    assert "cell lisfa_other of the count file is not in the GDS" in out
