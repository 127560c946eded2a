# ──────────────────────────────────────────────────────────────
# test_pins.py   column pins of the comparator, bias and clock
# ──────────────────────────────────────────────────────────────

import shutil

import klayout.db as kdb
import pytest

from lisfa import build
from lisfa.checks import pins
from lisfa.errors import GeneratorError
from lisfa.layout.blocks import TRUNK_PITCH
from lisfa.layout.geometry import nm
from lisfa.quantizer import column

PITCH = nm(TRUNK_PITCH)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The three cells as make build writes them."""
    out = tmp_path_factory.mktemp("column")
    for name in pins.CELLS.values():
        build.write_schematic("sky130", name, out)
    return out / "gds"


@pytest.fixture
def copy(built, tmp_path):
    folder = tmp_path / "gds"
    shutil.copytree(built, folder)
    return folder


def run(capsys, folder):
    code = pins.main([str(folder)])
    return code, capsys.readouterr().out


def edit(folder, name, key, change):
    """Applies change(shapes, layout) to one layer of a cell's GDS."""
    layout = kdb.Layout()
    layout.read(str(folder / f"{name}.gds"))
    cell = layout.top_cell()
    layers = pins.get_kit("sky130").read_layer_map()
    change(cell.shapes(layout.find_layer(*layers[key])), cell)
    layout.write(str(folder / f"{name}.gds"))


def pin_at(shapes, cell, x_um):
    """The pin shape whose centre lies x_um from the cell's left edge."""
    found = [shape for shape in shapes.each()
             if not shape.is_text() and shape.bbox().center().x - cell.bbox().left == nm(x_um)]
    assert len(found) == 1
    return found[0]


# ── built cells ───────────────────────────────────────────────

def test_built_cells_pass(built, capsys):
    code, out = run(capsys, built)
    assert code == 0, out
    assert "pin check: PASS" in out
    for name in pins.CELLS.values():
        assert f"{name}: " in out and "column pins in place" in out


def test_taps_reach_the_left_edge(built):
    layout, cell = pins.read_cell(built, "lisfa_comparator")
    found = pins.pins(layout, cell, pins.get_kit("sky130").read_layer_map(), "met4")
    assert sorted(name for name, box in found if box.left == cell.bbox().left) == ["REFN", "REFP"]


def test_same_extents_in_the_table_order(built):
    layers = pins.get_kit("sky130").read_layer_map()
    extents = {}
    for kind, name in pins.CELLS.items():
        layout, cell = pins.read_cell(built, name)
        lines, extents[kind] = pins.column_pins(cell, pins.pins(layout, cell, layers, "met3"),
                                                pins.expected(kind))
        assert not lines
    for net, x, fed in column.TRUNKS:
        spans = {str(extents[kind].get(net)) for kind in pins.CELLS if fed or kind == "comparator"}
        assert len(spans) == 1, net
    table = [net for net, x, fed in sorted(column.TRUNKS, key=lambda trunk: trunk[1]) if fed]
    assert pins.order(extents["bias"]) == pins.order(extents["clock"]) == table


# ── faults the check must catch ───────────────────────────────

@pytest.mark.parametrize("name", list(pins.CELLS.values()))
def test_missing_cell_file(copy, capsys, name):
    (copy / f"{name}.gds").unlink()
    code, out = run(capsys, copy)
    assert code == 2
    assert f"ERROR no GDS file {copy / name}.gds" in out


def test_garbled_cell_file(copy, capsys):
    (copy / "lisfa_bias.gds").write_bytes(b"\x00\x06\x00\x02garbage" * 8)
    code, out = run(capsys, copy)
    assert code == 2
    assert "ERROR cannot read GDS" in out


def test_cell_of_another_name(copy, capsys):
    shutil.copy(copy / "lisfa_clock.gds", copy / "lisfa_bias.gds")
    code, out = run(capsys, copy)
    assert code == 2
    assert "not lisfa_bias" in out


@pytest.mark.parametrize("name, net, x", [("lisfa_bias", "VBP", 8.83), ("lisfa_clock", "VBN", 8.13),
                                          ("lisfa_comparator", "CLK", 25.73), ("lisfa_bias", "VSS", 3.93)])
def test_missing_pin(copy, capsys, name, net, x):
    edit(copy, name, "met3_pin", lambda shapes, cell: shapes.erase(pin_at(shapes, cell, x)))
    code, out = run(capsys, copy)
    assert code == 1
    assert f"{name}: no full-height met3 pin of {net} at {x:.3f} um" in out
    assert "pin check: FAIL" in out


def test_pin_one_grid_step_off(copy, capsys):
    def shift(shapes, cell):
        shape = pin_at(shapes, cell, 6.73)
        shapes.replace(shape, shape.bbox().moved(5, 0))
    edit(copy, "lisfa_clock", "met3_pin", shift)
    code, out = run(capsys, copy)
    assert code == 1
    assert "lisfa_clock: no full-height met3 pin of ISOLATE at 6.730 um" in out
    assert "ISOLATE: pins differ between cells" in out


def test_pin_short_of_the_top(copy, capsys):
    def shorten(shapes, cell):
        shape = pin_at(shapes, cell, 16.53)
        box = shape.bbox()
        shapes.replace(shape, kdb.Box(box.left, box.bottom, box.right, box.top - 5))
    edit(copy, "lisfa_comparator", "met3_pin", shorten)
    code, out = run(capsys, copy)
    assert code == 1
    assert "lisfa_comparator: no full-height met3 pin of EQUALIZEB at 16.530 um" in out


def test_pin_without_its_name(copy, capsys):
    def rename(shapes, cell):
        for shape in list(shapes.each()):
            if shape.is_text() and shape.text_string == "VCMO":
                shapes.erase(shape)
    edit(copy, "lisfa_clock", "met3_txt", rename)
    code, out = run(capsys, copy)
    assert code == 1
    assert "lisfa_clock: no full-height met3 pin of VCMO at 30.730 um" in out
    assert "lisfa_clock: 1 met3 pin shape(s) without one name" in out


@pytest.mark.parametrize("tap, other", [("REFP", "REFN"), ("REFN", "REFP")])
def test_tap_pin_one_grid_step_in_from_the_edge(copy, capsys, tap, other):
    layout, cell = pins.read_cell(copy, "lisfa_comparator")
    found = pins.pins(layout, cell, pins.get_kit("sky130").read_layer_map(), "met4")
    spot = next(box for name, box in found if name == tap).center()

    def shift(shapes, cell):
        shape = next(shape for shape in shapes.each() if not shape.is_text() and shape.bbox().contains(spot))
        box = shape.bbox()
        shapes.replace(shape, kdb.Box(box.left + 5, box.bottom, box.right, box.top))
    edit(copy, "lisfa_comparator", "met4_pin", shift)
    code, out = run(capsys, copy)
    assert code == 1
    assert f"no met4 pin of {tap} at the left edge" in out
    assert f"no met4 pin of {other}" not in out


def test_tap_pin_missing(copy, capsys):
    edit(copy, "lisfa_comparator", "met4_pin", lambda shapes, cell: shapes.clear())
    code, out = run(capsys, copy)
    assert code == 1
    assert "lisfa_comparator: no met4 pin of REFP at the left edge" in out
    assert "lisfa_comparator: no met4 pin of REFN at the left edge" in out


# ── beside a clock ────────────────────────────────────────────

def trunk(x, name, low=0, high=90000, width=340):
    return name, kdb.Box(x - width // 2, low, x + width // 2, high)


@pytest.fixture
def comparator_cell(built):
    layout, cell = pins.read_cell(built, "lisfa_comparator")
    yield cell


@pytest.mark.parametrize("first, second", [("ISOLATE", "VBN"), ("VBN", "ISOLATE"), ("CLK", "VINN"),
                                           ("VCMO", "EQUALIZEB")])
def test_beside_a_clock(comparator_cell, first, second):
    found = [trunk(10000, first), trunk(10000 + PITCH, second)]
    lines = pins.beside(comparator_cell, "comparator", found)
    assert len(lines) == 1 and "beside" in lines[0]


@pytest.mark.parametrize("step, caught", [(2 * PITCH - 5, True), (2 * PITCH, False)])
@pytest.mark.parametrize("clock_first", [True, False])
def test_a_place_between(comparator_cell, step, caught, clock_first):
    clock, bias = trunk(10000, "ISOLATE"), trunk(10000 + step, "VBP")
    found = [clock, bias] if clock_first else [bias, clock]
    assert bool(pins.beside(comparator_cell, "comparator", found)) == caught


def test_side_by_side_at_other_heights(comparator_cell):
    found = [trunk(10000, "EQUALIZEB", 0, 20000), trunk(10000 + PITCH, "VBN", 20000, 40000)]
    assert not pins.beside(comparator_cell, "comparator", found)


def test_names_of_each_cell(built):
    bias_layout, bias_cell = pins.read_cell(built, "lisfa_bias")
    clock_layout, clock_cell = pins.read_cell(built, "lisfa_clock")
    assert pins.beside(bias_cell, "bias", [trunk(0, "LATCH"), trunk(PITCH, "IBIAS")])
    assert pins.beside(clock_cell, "clock", [trunk(0, "CLK"), trunk(PITCH, "VCMO")])
    assert not pins.beside(bias_cell, "bias", [trunk(0, "LATCH"), trunk(PITCH, "VDD")])


def test_bridged_piece_takes_its_label(tmp_path):
    layers = pins.get_kit("sky130").read_layer_map()
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("lisfa_case")
    layer = {key: layout.layer(*layers[key]) for key in ("met3", "met3_txt", "met4", "via3")}
    cell.shapes(layer["met3"]).insert(kdb.Box(0, 0, 340, 9000))
    cell.shapes(layer["met3"]).insert(kdb.Box(5000, 3000, 5340, 6000))
    cell.shapes(layer["met4"]).insert(kdb.Box(0, 4330, 5340, 4670))
    for x in (170, 5170):
        cell.shapes(layer["via3"]).insert(kdb.Box(x - 100, 4400, x + 100, 4600))
    cell.shapes(layer["met3_txt"]).insert(kdb.Text("VBN", kdb.Trans(kdb.Point(170, 8000))))
    found, lines = pins.pieces(layout, cell, layers)
    assert sorted(name for name, _ in found) == ["VBN", "VBN"] and not lines
    cell.shapes(layer["met3_txt"]).insert(kdb.Text("ISOLATE", kdb.Trans(kdb.Point(5170, 5000))))
    found, lines = pins.pieces(layout, cell, layers)
    assert lines == ["lisfa_case: labels ISOLATE/VBN name one piece of metal"]


# ── the table ─────────────────────────────────────────────────

def test_table_holds():
    column.check()


@pytest.mark.parametrize("step, refused", [(2 * PITCH - 5, True), (2 * PITCH, False)])
@pytest.mark.parametrize("clock_first", [True, False])
def test_table_clock_two_pitches_from_a_bias_net(step, refused, clock_first):
    clock_x, bias_x = (5.0, 5.0 + step / 1000) if clock_first else (5.0 + step / 1000, 5.0)
    trunks = [("ISOLATE", clock_x, True), ("VCMO", bias_x, True)]
    if refused:
        with pytest.raises(GeneratorError, match="VCMO at .* stands beside the clock ISOLATE"):
            column.check(trunks, [])
    else:
        column.check(trunks, [])


@pytest.mark.parametrize("trunks, words", [
    ([("VDD", 5.0, True), ("VSS", 5.695, True)], "less than a trunk pitch apart"),
    ([("VDD", 5.002, True)], "off the 5 nm grid"),
    ([("VBN", 5.0, True), ("VBN", 9.0, True)], "names VBN twice"),
])
def test_table_refused(trunks, words):
    with pytest.raises(GeneratorError, match=words):
        column.check(trunks, [])


def test_table_supplies_twice():
    column.check([("VDD", 5.0, True), ("VDD", 9.0, True)], [])


def test_places_of_each_cell():
    comparator = {place.net: place for place in column.places("comparator", ["CLK", "VBN", "VINP", "VDD"])}
    assert comparator["CLK"].kind == "through" and comparator["CLK"].x == dict(
        (net, x) for net, x, _ in column.TRUNKS)["LATCH"]
    assert comparator["REFP"].kind == "local" and comparator["VINP"].kind == "through"
    bias = {place.net: place for place in column.places("bias", ["IBIAS", "VBP", "VCMO", "VDD", "VSS"])}
    assert bias["IBIAS"].kind == "through" and bias["LATCH"].kind == "feed"
    assert "VINP" not in bias and "REFP" not in bias and "VBN" not in bias
    clock = {place.net: place for place in column.places("clock", ["CLK", "LATCH", "ISOLATE", "EQUALIZEB"])}
    assert clock["VBN"].kind == "feed" and clock["LATCH"].kind == "through"
    with pytest.raises(GeneratorError, match="no cell 'ladder'"):
        column.places("ladder", [])
