# ──────────────────────────────────────────────────────────────
# test_blocks.py   floorplan engine of the quantizer layouts
# ──────────────────────────────────────────────────────────────

import klayout.db as kdb
import pytest

from lisfa.errors import GeneratorError
from lisfa.layout import blocks
from lisfa.layout.blocks import Band, Block, Place, Resistors, Track
from lisfa.layout.geometry import Painter, nm
from lisfa.netlist.circuit import Circuit
from lisfa.quantizer import column


def small_circuit():
    circuit = Circuit("lisfa_case", ["A", "B", "G", "H", "VSS"])
    circuit.add("left", "unit", "A", "G", "S", "VSS", count=2)
    circuit.add("right", "unit", "B", "H", "S", "VSS", count=2)
    circuit.add("res_0", "res", "A", "M", "VSS")
    circuit.add("res_1", "res", "M", "B", "VSS")
    return circuit


def devices():
    return {device.name: device for device in small_circuit().devices}


# ── fingers and regions ───────────────────────────────────────

def test_first_device_turns_towards_its_neighbour():
    found = blocks.fingers(["left", "right"], devices(), "VSS")
    assert [(gate, left, right) for gate, left, right, _ in found] == [("G", "A", "S"), ("H", "S", "B")]


def test_dummies_short_the_region_beside_them():
    found = blocks.fingers(["dummy", "left", "left", "dummy"], devices(), "VSS")
    assert found[0][:3] == ("VSS", found[1][1], found[1][1])
    assert found[-1][:3] == ("VSS", found[-2][2], found[-2][2])
    assert found[0][3] is None and found[-1][3] is None


def test_finger_that_meets_no_region_of_its_own():
    with pytest.raises(GeneratorError, match="finger 2 \\(left\\) meets region B"):
        blocks.fingers(["left", "right", "left"], devices(), "VSS")


def test_neighbours_without_a_shared_region():
    circuit = Circuit("lisfa_case", ["A"])
    circuit.add("one", "unit", "A", "G", "X", "VSS")
    circuit.add("two", "unit", "B", "G", "Y", "VSS")
    with pytest.raises(GeneratorError, match="one and two share no source or drain"):
        blocks.fingers(["one", "two"], {d.name: d for d in circuit.devices}, "VSS")


def test_unknown_device_and_dummies_only():
    with pytest.raises(GeneratorError, match="no device absent"):
        blocks.fingers(["left", "absent"], devices(), "VSS")
    with pytest.raises(GeneratorError, match="dummies only"):
        blocks.fingers(["dummy", "dummy"], devices(), "VSS")


def test_gate_nets_alternate_with_the_dummies_last():
    row = [("VSS", "S", "S", None), ("G", "A", "S", "left"), ("H", "S", "B", "right"), ("K", "B", "C", "x")]
    assert blocks.side_nets(row) == (["G", "K"], ["H", "VSS"])


# ── unit counts and dummies ───────────────────────────────────

PLAN = [Band("p+", "VSS", ((Block("pair", ("dummy left right right left dummy",)),
                            Resistors("string", ("res_0", "res_1"), fold=2)),))]


def test_floorplan_counts_every_unit():
    blocks.count_fingers(PLAN, small_circuit())


@pytest.mark.parametrize("row, words", [("dummy left right right dummy", "left 1 of 2"),
                                        ("dummy left right right left left dummy", "left 3 of 2")])
def test_floorplan_with_a_unit_too_few_or_too_many(row, words):
    plan = [Band("p+", "VSS", ((Block("pair", (row,)), Resistors("string", ("res_0", "res_1"), fold=2)),))]
    with pytest.raises(GeneratorError, match=words):
        blocks.count_fingers(plan, small_circuit())


def test_dummies_join_the_schematic():
    rows = blocks.dummies(PLAN, small_circuit())
    mos = [row for row in rows if row[1] == "unit"]
    assert len(mos) == 2 and all(nodes[1] == "VSS" and nodes[0] == nodes[2] for _, _, nodes in mos)
    assert [nodes for _, role, nodes in rows if role == "res"] == [("VSS", "VSS", "VSS")] * 4


# ── resistor chains ───────────────────────────────────────────

def test_chain_nets_end_to_end():
    assert blocks.chain_nets(("res_0", "res_1"), devices()) == ["A", "M", "B"]
    assert blocks.chain_nets(("res_1", "res_0"), devices()) == ["B", "M", "A"]


def test_broken_chain():
    circuit = Circuit("lisfa_case", ["A"])
    circuit.add("one", "res", "A", "M", "VSS")
    circuit.add("two", "res", "N", "B", "VSS")
    with pytest.raises(GeneratorError, match="one and two share no end"):
        blocks.chain_nets(("one", "two"), {d.name: d for d in circuit.devices})


# ── trunk groups ──────────────────────────────────────────────

@pytest.mark.parametrize("order", [0, 1])
def test_tracks_that_share_an_x_make_one_group(order):
    tracks = [Track("N", 0, 0, 5000), Track("N", 3000, 4000, 9000)]
    assert len(blocks.cover(tracks[::-1] if order else tracks, 200)) == 1


@pytest.mark.parametrize("order", [0, 1])
def test_tracks_apart_make_two_groups(order):
    tracks = [Track("N", 0, 0, 3000), Track("N", 3000, 4000, 9000)]
    groups = blocks.cover(tracks[::-1] if order else tracks, 200)
    assert sorted(len(group) for group in groups) == [1, 1]


# ── comparator layout ─────────────────────────────────────────

@pytest.fixture(scope="module")
def comparator_layout():
    from lisfa import build
    from lisfa.kits import get_kit
    from lisfa.quantizer import comparator
    painter, trunks = build.quantizer_layout("sky130", "lisfa_comparator")
    return painter.cell.layout(), painter.cell, get_kit("sky130"), trunks, comparator


def texts(layout, cell, layer):
    index = layout.find_layer(*layer)
    return {shape.text_string for shape in cell.shapes(index).each() if shape.is_text()}


def pinned(layout, cell, layers, metal):
    """Names of the pin shapes of one metal, each by the text in it."""
    names = [(shape.text_string, shape.text_trans.disp.to_p())
             for shape in cell.shapes(layout.find_layer(*layers[f"{metal}_txt"])).each() if shape.is_text()]
    found = []
    for shape in cell.shapes(layout.find_layer(*layers[f"{metal}_pin"])).each():
        inside = [name for name, point in names if shape.bbox().contains(point)]
        found.append(inside[0] if len(inside) == 1 else None)
    return found


def test_ports_pinned_and_probes_named_on_metal_3(comparator_layout):
    layout, cell, kit, _, comparator = comparator_layout
    layers = kit.read_layer_map()
    inner = set(comparator.PORTS) - set(comparator.LEFT)
    assert texts(layout, cell, layers["met3_txt"]) == inner | set(comparator.PROBES)
    found = pinned(layout, cell, layers, "met3")
    assert set(found) == inner
    supplies = sum(1 for net, *_ in column.TRUNKS if net in ("VDD", "VSS"))
    assert len(found) == len(inner - {"VDD", "VSS"}) + supplies


def test_taps_pinned_on_metal_4_at_the_left_edge(comparator_layout):
    layout, cell, kit, _, comparator = comparator_layout
    layers = kit.read_layer_map()
    assert sorted(pinned(layout, cell, layers, "met4")) == sorted(comparator.LEFT)
    for shape in cell.shapes(layout.find_layer(*layers["met4_pin"])).each():
        assert shape.bbox().left == cell.bbox().left


def test_column_trunks_at_their_places(comparator_layout):
    layout, cell, kit, trunks, comparator = comparator_layout
    box = cell.bbox()
    for net, x, _ in column.TRUNKS:
        name = column.NAMES["comparator"].get(net, net)
        assert (box.left + nm(x), box.bottom, box.top) in {piece[:3] for piece in trunks[name]}, net


def test_through_nets_span_the_cell(comparator_layout):
    layout, cell, _, trunks, comparator = comparator_layout
    box = cell.bbox()
    for net in comparator.THROUGH:
        assert any(low == box.bottom and high == box.top for _, low, high, *_ in trunks[net]), net


def test_pairs_side_by_side(comparator_layout):
    *_, trunks, comparator = comparator_layout
    pitch = round(blocks.TRUNK_PITCH * 1000)
    for first, second in comparator.PAIRS:
        main = {net: next(piece[0] for piece in trunks[net] if piece[4] == "main") for net in (first, second)}
        assert abs(main[first] - main[second]) == pitch, (first, second)


def test_shielded_pairs_between_supply_trunks(comparator_layout):
    *_, trunks, comparator = comparator_layout
    pitch = round(blocks.TRUNK_PITCH * 1000)
    shields = {x for net in ("VSS", "VDD") for x, *_, kind in trunks[net] if kind == "shield"}
    for first, second in comparator.SHIELDED:
        xs = sorted(next(piece[0] for piece in trunks[net] if piece[4] == "main") for net in (first, second))
        assert {xs[0] - pitch, xs[1] + pitch} <= shields, (first, second)


# ── channels given by the floorplan ───────────────────────────

def given_case():
    row = [blocks.fingers(["left", "right"], devices(), "VSS")]
    plan = blocks.channels(row, {"A", "B", "S", "G", "H"})
    return plan, row


def test_given_channels_in_their_order():
    plan, row = given_case()
    given = blocks.given_channels(plan, (("S", "G", "A"), ("H", "B", "S")), row, {"A", "B", "S"})
    assert given.above == ["S", "G", "A"] and given.below == ["H", "B", "S"]


@pytest.mark.parametrize("order, words", [((("G",), ("H", "B", "S")), "leave out A"),
                                          ((("H", "A", "S"), ("B", "S")), "leave out G"),
                                          ((("G", "A", "Q"), ("H", "B", "S")), "name Q"),
                                          ((("G", "A", "A"), ("H", "B", "S")), "names a net twice")])
def test_given_channels_refused(order, words):
    plan, row = given_case()
    with pytest.raises(GeneratorError, match=words):
        blocks.given_channels(plan, order, row, {"A", "B", "S"})


def test_only_through_nets_reach_the_edges(comparator_layout):
    layout, cell, _, trunks, comparator = comparator_layout
    box = cell.bbox()
    for net, pieces in trunks.items():
        if net in comparator.THROUGH:
            continue
        for x, low, high, *_ in pieces:
            assert box.bottom < low and high < box.top, net


# ── places ────────────────────────────────────────────────────

def place_case(sky130, places, left=(), pairs=(), noisy=(), quiet=()):
    """A pair of devices drawn with places; its layout, cell and trunks."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("lisfa_case")
    painter = Painter(cell, sky130.read_layer_map())
    circuit = Circuit("lisfa_case", ["A", "B", "G", "H", "VSS"])
    circuit.add("left", "unit", "A", "G", "S", "VSS", count=2)
    circuit.add("right", "unit", "B", "H", "S", "VSS", count=2)
    plan = [Band("p+", "VSS", ((Block("pair", ("dummy left right right left dummy",)),),))]
    trunks = blocks.draw(painter, sky130, {"unit": sky130.DEVICE_MAP["test_pair_nmos"]}, circuit, plan,
                         ["A", "B", "VSS"], pairs=pairs, noisy=noisy, places=places, left=left, quiet=quiet)
    return layout, cell, trunks


def test_places_hold_their_trunks(sky130):
    places = [Place("A", 5.0), Place("B", 5.7), Place("LATCH", 7.0, "feed"), Place("G", 3.0, "local")]
    layout, cell, trunks = place_case(sky130, places, left=["G"])
    box = cell.bbox()
    assert trunks["A"][0][:3] == (box.left + 5000, box.bottom, box.top)
    assert trunks["B"][0][:3] == (box.left + 5700, box.bottom, box.top)
    assert trunks["LATCH"] == [(box.left + 7000, box.bottom, box.top, [], "main")]
    x, low, high, group, _ = trunks["G"][0]
    assert x == box.left + 3000 and box.bottom < low and high < box.top and group
    layers = sky130.read_layer_map()
    assert sorted(name for name in pinned(layout, cell, layers, "met3") if name) == ["A", "B", "H", "LATCH", "VSS"]
    assert pinned(layout, cell, layers, "met4") == ["G"]
    stub = next(cell.shapes(layout.find_layer(*layers["met4_pin"])).each()).bbox()
    assert stub.left == box.left and stub.right == box.left + 3000 + nm(blocks.TRUNK_WIDTH) // 2


def test_quiet_net_keeps_a_place_from_a_noisy_one(sky130):
    *_, trunks = place_case(sky130, [Place("A", 2.0)], noisy=["G", "H"], quiet=["A"])
    for net in ("G", "H"):
        assert abs(trunks[net][0][0] - trunks["A"][0][0]) >= 2 * nm(blocks.TRUNK_PITCH), net


@pytest.mark.parametrize("places, options, words", [
    ([Place("A", 20.0)], {}, "lies outside the cell"),
    ([Place("S", 5.0)], {}, "names no port"),
    ([Place("Q", 5.0, "local")], {}, "names no net with tracks"),
    ([Place("G", 0.5, "local")], {}, "reaches none of its tracks"),
    ([Place("A", 5.0, "feed")], {}, "names a net of the cell"),
    ([Place("A", 5.0, "other")], {}, "of no kind"),
    ([Place("A", 5.0), Place("B", 5.695)], {}, "within a pitch of another"),
    ([Place("A", 5.0)], {"pairs": [("A", "B")]}, "have a place and their partners none"),
    ([], {"left": ["Q"]}, "has no trunk to bring out"),
])
def test_places_refused(sky130, places, options, words):
    with pytest.raises(GeneratorError, match=words):
        place_case(sky130, places, **options)


def test_places_a_pitch_apart(sky130):
    *_, trunks = place_case(sky130, [Place("A", 5.0), Place("B", 5.7)])
    assert trunks["B"][0][0] - trunks["A"][0][0] == nm(blocks.TRUNK_PITCH)


@pytest.mark.parametrize("name", ["lisfa_bias", "lisfa_clock"])
def test_only_through_nets_reach_the_edges_of_the_column_blocks(name):
    from lisfa import build
    from lisfa.quantizer import bias, clock
    through = {"lisfa_bias": bias.THROUGH, "lisfa_clock": clock.THROUGH}[name]
    fed = {net for net, _, fed in column.TRUNKS if fed}
    painter, trunks = build.quantizer_layout("sky130", name)
    box = painter.cell.bbox()
    for net, pieces in trunks.items():
        for x, low, high, *_ in pieces:
            if (low, high) == (box.bottom, box.top):
                assert net in through or net in fed, net
            else:
                assert box.bottom < low and high < box.top, net
