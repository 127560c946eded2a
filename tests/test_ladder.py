# ──────────────────────────────────────────────────────────────
# test_ladder.py   folded resistor string generator
# ──────────────────────────────────────────────────────────────

import pytest

from lisfa.build import write_cell
from lisfa.cells import TEST_CELLS, CellSpec, generate
from lisfa.errors import GeneratorError
from lisfa.primitives.ladder import Ladder, netlist, placement


def test_string_order():
    circuit = netlist("lisfa_test", Ladder("ladder_segment"))
    segments = [device for device in circuit.devices if device.name.startswith("segment")]
    assert [(device.nodes[0], device.nodes[1]) for device in segments] == \
        [(f"TAP{k}", f"TAP{k + 1}") for k in range(16)]
    dummies = [device for device in circuit.devices if device.name.startswith("dummy")]
    assert len(dummies) == 8 and all(set(device.nodes) == {"VSS"} for device in dummies)


def test_taps_share_a_row():
    places = placement(Ladder("ladder_segment"))
    assert places[0][:2] == (0, 0) and places[15][:2] == (1, 0)
    for k in range(1, 8):
        assert places[k][1] == places[15 - k][1]
        assert places[k][0] == 0 and places[15 - k][0] == 1


def test_fold_meets_across():
    places = placement(Ladder("ladder_segment"))
    last_left, first_right = places[7], places[8]
    end_side = "left" if last_left[2] == "right" else "right"
    assert last_left[1] == first_right[1] == 7
    assert end_side == "right" and first_right[2] == "left"


def test_taps_labelled():
    name = "lisfa_ladder"
    circuit, layout, _, kit = generate("sky130", name, TEST_CELLS[name])
    text_layer = layout.find_layer(*kit.read_layer_map()["met1_txt"])
    labels = {shape.text_string for shape in layout.top_cell().shapes(text_layer).each() if shape.is_text()}
    assert labels == {f"TAP{k}" for k in range(17)} | {"VSS"}


# ── bad input ─────────────────────────────────────────────────

BAD = [
    (Ladder("ladder_segment", segments=0), "segment count 0"),
    (Ladder("ladder_segment", segments=16, fold=5), "fold 5 does not divide"),
    (Ladder("ladder_segment", segments=16, fold=0), "fold 0 does not divide"),
    (Ladder("ladder_segment", segments=16, fold=4), "folds once at most"),
    (Ladder("test_pair_nmos"), "not a resistor"),
]


@pytest.mark.parametrize("params, words", BAD)
def test_bad_parameters_leave_no_file(tmp_path, params, words):
    with pytest.raises(GeneratorError, match=words):
        write_cell("sky130", "lisfa_bad", CellSpec("ladder", params, "p+"), tmp_path)
    assert not [path for path in tmp_path.rglob("*") if path.is_file()]


@pytest.mark.parametrize("width, words", [(0.30, "below the sky130 minimum of 0.35"),
                                          (1.0, "not one of the kit's widths")])
def test_resistor_width(tmp_path, sky130, width, words):
    narrow = {"ladder_segment": sky130.Unit("rhigh", width, 3.13)}
    with pytest.raises(GeneratorError, match=words):
        write_cell("sky130", "lisfa_bad", CellSpec("ladder", Ladder("ladder_segment"), "p+"), tmp_path, narrow)
    assert not [path for path in tmp_path.rglob("*") if path.is_file()]


def test_one_column(tmp_path):
    write_cell("sky130", "lisfa_ladder_straight", CellSpec("ladder", Ladder("ladder_segment", segments=4, fold=4),
                                                           "p+"), tmp_path)
    assert (tmp_path / "gds" / "lisfa_ladder_straight.gds").is_file()
