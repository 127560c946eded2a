# ──────────────────────────────────────────────────────────────
# test_diffpair.py   pair pattern, netlist, layout and bad input
# ──────────────────────────────────────────────────────────────

from collections import Counter

import klayout.db as kdb
import pytest

from lisfa.build import main, write_cell
from lisfa.cells import TEST_CELLS, CellSpec, generate
from lisfa.errors import GeneratorError
from lisfa.primitives.diffpair import DiffPair, netlist, pattern, row_nets


def centroid(params, side):
    points = []
    for row in range(params.rows):
        gates, _ = row_nets(params, row)
        points += [(x, row) for x, gate in enumerate(gates) if gate == side]
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


@pytest.mark.parametrize("fingers, rows", [(4, 1), (8, 1), (4, 2), (8, 2), (16, 2), (12, 2), (8, 4)])
def test_common_centroid(fingers, rows):
    params = DiffPair("test_pair_nmos", fingers=fingers, rows=rows)
    assert centroid(params, "A") == centroid(params, "B")


def test_abba_rows():
    params = DiffPair("test_pair_nmos", fingers=16, rows=2)
    assert pattern(params, 0) == "ABBAABBA"
    assert pattern(params, 1) == "BAABBAAB"


def test_netlist_connections():
    params = DiffPair("test_pair_nmos", fingers=8, rows=2, dummies=2)
    circuit = netlist("lisfa_test", params)
    kinds = Counter(device.name.rstrip("0123456789") for device in circuit.devices)
    assert kinds == {"a": 8, "b": 8, "dummy": 8}
    for device in circuit.devices:
        if device.name.startswith("dummy"):
            assert (device.d, device.g, device.s, device.b) == ("TAIL", "VSS", "TAIL", "VSS")
        else:
            side = device.name[0].upper()
            assert (device.d, device.g, device.s, device.b) == (f"D{side}", f"G{side}", "TAIL", "VSS")


def test_ports_labelled_in_top_cell():
    name = "lisfa_diffpair_pmos"
    circuit, layout, _, kit = generate("sky130", name, TEST_CELLS[name])
    top = layout.top_cell()
    assert top.name == name
    text_layer = layout.find_layer(*kit.read_layer_map()["met1_txt"])
    labels = {shape.text_string for shape in top.shapes(text_layer).each() if shape.is_text()}
    assert labels == set(circuit.ports)


def test_ring_encloses_core():
    name = "lisfa_diffpair_nmos_large"
    _, layout, rings, kit = generate("sky130", name, TEST_CELLS[name])
    top = layout.top_cell()
    layers = kit.read_layer_map()
    tap = kdb.Region(top.shapes(layout.find_layer(*layers["tap"]))).merged()
    diff = kdb.Region(top.shapes(layout.find_layer(*layers["diff"])))
    assert rings == {name: 1}
    assert sum(polygon.holes() for polygon in tap.each()) == 1
    assert tap.bbox().contains(diff.bbox().p1) and tap.bbox().contains(diff.bbox().p2)


# ── bad input ─────────────────────────────────────────────────

BAD = [
    (DiffPair("test_pair_nmos", fingers=0), "finger count 0"),
    (DiffPair("test_pair_nmos", fingers=6, rows=1), "odd count"),
    (DiffPair("test_pair_nmos", fingers=5, rows=1), "does not split into two-finger units"),
    (DiffPair("test_pair_nmos", fingers=8, rows=0), "row count 0"),
    (DiffPair("test_pair_nmos", fingers=4, dummies=0), "dummy count 0"),
    (DiffPair("no_such_role", fingers=4), "role 'no_such_role'"),
]


@pytest.mark.parametrize("params, words", BAD)
def test_bad_parameters_leave_no_file(tmp_path, params, words):
    with pytest.raises(GeneratorError, match=words):
        write_cell("sky130", "lisfa_bad", CellSpec("diffpair", params, "p+"), tmp_path)
    assert not [path for path in tmp_path.rglob("*") if path.is_file()]


def test_width_below_minimum_leaves_no_file(tmp_path, sky130):
    narrow = {"test_pair_nmos": sky130.Unit("nmos", 0.40, 0.5)}
    spec = CellSpec("diffpair", DiffPair("test_pair_nmos", fingers=4), "p+")
    with pytest.raises(GeneratorError, match=r"width 0.4 um is below .* \(min_w\)"):
        write_cell("sky130", "lisfa_bad", spec, tmp_path, narrow)
    assert not [path for path in tmp_path.rglob("*") if path.is_file()]


def test_unknown_kit_leaves_no_file(tmp_path, capsys):
    assert main(["--kit", "nokit", "--out", str(tmp_path), "lisfa_diffpair_nmos_small"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not [path for path in tmp_path.rglob("*") if path.is_file()]


def test_build_writes_three_files(tmp_path):
    assert main(["--out", str(tmp_path), "lisfa_diffpair_nmos_small"]) == 0
    names = sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*") if path.is_file())
    assert names == ["gds/lisfa_diffpair_nmos_small.gds", "gds/lisfa_diffpair_nmos_small.rings.json",
                     "spice/lisfa_diffpair_nmos_small.spice"]


def test_failing_writer_leaves_no_file(tmp_path):
    from lisfa.build import write_together

    def broken(path):
        raise OSError("disk full")

    with pytest.raises(OSError, match="disk full"):
        write_together({tmp_path / "a.spice": lambda path: open(path, "w").write("x"),
                        tmp_path / "b.gds": broken})
    assert not [path for path in tmp_path.rglob("*") if path.is_file()]
