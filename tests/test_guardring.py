# ──────────────────────────────────────────────────────────────
# test_guardring.py   ring geometry and bad ring parameters
# ──────────────────────────────────────────────────────────────

import klayout.db as kdb
import pytest

from lisfa.errors import GeneratorError
from lisfa.layout.geometry import Painter, nm
from lisfa.primitives.guardring import draw_ring


def painter(kit):
    layout = kdb.Layout()
    layout.dbu = 0.001
    return Painter(layout.create_cell("lisfa_ring"), kit.read_layer_map())


def region(paint, key):
    return kdb.Region(paint.cell.shapes(paint.index(key))).merged()


def test_ring_sides_are_whole_pitches(sky130):
    paint = painter(sky130)
    ring = draw_ring(paint, sky130, kdb.Box(0, 0, 5003 // 5 * 5, 2995), "p+", "VSS")
    pitch = nm(sky130.RING_PITCH)
    assert ring.centre.width() % pitch == 0 and ring.centre.height() % pitch == 0
    hole = ring.outer.enlarged(-nm(sky130.RING_WIDTH), -nm(sky130.RING_WIDTH))
    assert hole.contains(kdb.Point(0, 0)) and hole.contains(kdb.Point(5000, 2995))


def test_n_ring_sits_in_a_well(sky130):
    paint = painter(sky130)
    ring = draw_ring(paint, sky130, kdb.Box(0, 0, 4000, 4000), "n+", "VDD")
    well = region(paint, "nwell")
    assert well.bbox().contains(ring.outer.p1) and well.bbox().contains(ring.outer.p2)
    assert region(paint, "nsdm").bbox() == ring.outer.enlarged(nm(0.125), nm(0.125))
    assert region(paint, "psdm").is_empty()


def test_p_ring_has_no_well(sky130):
    paint = painter(sky130)
    draw_ring(paint, sky130, kdb.Box(0, 0, 4000, 4000), "p+", "VSS")
    assert region(paint, "nwell").is_empty()
    assert not region(paint, "psdm").is_empty()


def test_contact_pitch_at_rule(sky130):
    draw_ring(painter(sky130), sky130, kdb.Box(0, 0, 4000, 4000), "p+", "VSS", pitch=0.36)


def test_contact_pitch_just_below_rule(sky130):
    with pytest.raises(GeneratorError, match="pitch 0.355 um is below the contact pitch rule 0.36 um"):
        draw_ring(painter(sky130), sky130, kdb.Box(0, 0, 4000, 4000), "p+", "VSS", pitch=0.355)


def test_unknown_ring_type(sky130):
    with pytest.raises(GeneratorError, match=r"ring type 'x\+'"):
        draw_ring(painter(sky130), sky130, kdb.Box(0, 0, 4000, 4000), "x+", "VSS")


def test_empty_box(sky130):
    with pytest.raises(GeneratorError, match="needs a box with area"):
        draw_ring(painter(sky130), sky130, kdb.Box(0, 0, 0, 4000), "p+", "VSS")


def test_bad_pad_side(sky130):
    with pytest.raises(GeneratorError, match="pad side 'left'"):
        sky130.draw_mos_row(painter(sky130), sky130.Unit("nmos", 1.0, 0.5), 0, 0, ["top", "left"])


def test_row_without_fingers(sky130):
    with pytest.raises(GeneratorError, match="at least one finger"):
        sky130.draw_mos_row(painter(sky130), sky130.Unit("nmos", 1.0, 0.5), 0, 0, [])
