# ──────────────────────────────────────────────────────────────
# test_floorplan.py   flash top cell: rows, tracks, ports
# ──────────────────────────────────────────────────────────────

import klayout.db as kdb
import pytest

from lisfa import build
from lisfa.errors import GeneratorError
from lisfa.layout.geometry import Painter
from lisfa.quantizer import flash, floorplan

SEGMENTS = flash.LADDER.segments


@pytest.fixture(scope="module")
def drawn():
    painter, _ = build.quantizer_layout("sky130", "lisfa_flash4")
    return painter


def labels(painter, metal):
    """{text: point} of the top cell's labels on one metal."""
    found = {}
    for shape in painter.cell.shapes(painter.index(f"{metal}_txt")).each():
        if shape.is_text():
            found[shape.text.string] = shape.text.trans.disp
    return found


# ── floorplan tables ──────────────────────────────────────────

def test_rows_interleaved_from_the_bottom():
    assert floorplan.ROWS[:4] == [1, 15, 2, 14]
    assert floorplan.ROWS[-1] == SEGMENTS // 2
    assert sorted(floorplan.ROWS) == list(range(1, flash.COMPARATORS + 1))
    for row in range(0, len(floorplan.ROWS) - 1, 2):
        assert floorplan.ROWS[row] + floorplan.ROWS[row + 1] == SEGMENTS


def test_tap_pairs_side_by_side():
    assert sorted(floorplan.TAPS) == list(range(1, SEGMENTS))
    for k in range(1, SEGMENTS // 2):
        assert abs(floorplan.TAPS.index(k) - floorplan.TAPS.index(SEGMENTS - k)) == 1
    assert abs(floorplan.TAPS.index(4) - floorplan.TAPS.index(12)) == 1
    assert abs(floorplan.TAPS.index(4) - floorplan.TAPS.index(5)) > 1


# ── drawn top cell ────────────────────────────────────────────

def test_every_port_pinned(drawn):
    found = set(labels(drawn, "met3"))
    assert set(flash.PORTS) <= found


def test_outputs_in_order(drawn):
    found = labels(drawn, "met3")
    xs = [found[f"D{k}"].x for k in range(1, flash.COMPARATORS + 1)]
    assert xs == sorted(xs) and len(set(xs)) == len(xs)
    ys = {found[f"D{k}"].y for k in range(1, flash.COMPARATORS + 1)}
    assert len(ys) == 1


def test_taps_labelled_in_the_top_cell(drawn):
    found = labels(drawn, "met3")
    for k in range(1, SEGMENTS):
        assert f"TAP{k}" in found


def test_comparator_rows_stacked(drawn):
    heights = {}
    for instance in drawn.cell.each_inst():
        if instance.cell.name == flash.COMPARATOR_CELL:
            heights[instance.bbox().bottom] = instance.bbox()
    assert len(heights) == flash.COMPARATORS
    boxes = [heights[y] for y in sorted(heights)]
    assert len({box.left for box in boxes}) == 1
    for lower, upper in zip(boxes, boxes[1:]):
        assert upper.bottom - lower.top == round(floorplan.CELL_GAP * 1000)


def test_ring_counts_name_every_cell(drawn):
    names = {cell.name for cell in drawn.layout.each_cell()}
    assert set(floorplan.ring_counts()) == names


# ── errors ────────────────────────────────────────────────────

def test_bridge_onto_a_missing_trunk_refused(sky130):
    layout = kdb.Layout()
    layout.dbu = 0.001
    painter = Painter(layout.create_cell("top"), sky130.read_layer_map())
    empty = layout.create_cell(flash.BIAS_CELL)
    painter.box("met1", kdb.Box(0, 0, 1000, 1000))
    empty.shapes(painter.index("met1")).insert(kdb.Box(0, 0, 50000, 20000))
    box, shift = floorplan.place(painter.cell, empty, 0, 0)
    with pytest.raises(GeneratorError, match="no VSS trunk"):
        floorplan.check_bridges(painter.cell, painter, [("bias", empty, box, shift)], 0)


def test_missing_pin_refused(sky130):
    layout = kdb.Layout()
    painter = Painter(layout.create_cell("top"), sky130.read_layer_map())
    with pytest.raises(GeneratorError, match="no met4 pin REFP"):
        floorplan.pin_box(painter.cell, painter, "met4", "REFP")


def test_shield_between_taps_and_column(drawn):
    # a VSS track over the column's height, right of every tap track and
    # left of the column, joined to the column in each gap
    metal = kdb.Region(drawn.cell.shapes(drawn.index("met3")))
    texts = labels(drawn, "met3")
    last_tap = max(texts[f"TAP{k}"].x for k in range(1, SEGMENTS))
    column = min(instance.bbox() for instance in drawn.cell.each_inst()
                 if instance.cell.name == flash.COMPARATOR_CELL)
    tall = [polygon.bbox() for polygon in metal.merged().each()
            if last_tap < polygon.bbox().left < column.left]
    assert tall, "no met3 between the tap channel and the column"
    shield = max(tall, key=lambda box: box.height())
    comparators = [instance.bbox() for instance in drawn.cell.each_inst()
                   if instance.cell.name == flash.COMPARATOR_CELL]
    assert shield.top >= max(box.top for box in comparators)
    assert shield.bottom <= min(box.bottom for box in comparators)
    assert shield.right >= column.left + 3000
