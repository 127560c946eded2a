# ──────────────────────────────────────────────────────────────
# test_netlist.py   hdl21 and plain SPICE paths agree
# ──────────────────────────────────────────────────────────────

import re
import sys

import pytest

from lisfa import netlist
from lisfa.cells import TEST_CELLS, generate
from lisfa.errors import GeneratorError
from lisfa.netlist import hdl, spice


def table(circuit):
    """Devices of a parsed subcircuit, sizes as numbers."""
    rows = {}
    for instance, (model, nodes, params) in circuit["devices"].items():
        sizes = tuple(float(params[key]) if key in params else None for key in ("w", "l", "nf", "mult", "m"))
        rows[instance] = (model, tuple(nodes), sizes)
    return rows


def devices(text):
    """Ports and the devices of the one subcircuit, sizes as numbers."""
    (name, circuit), = spice.parse(text).items()
    return name, circuit["ports"], table(circuit)


def subcircuits(text):
    """Ports and devices of every subcircuit, by name."""
    return {name: (circuit["ports"], table(circuit)) for name, circuit in spice.parse(text).items()}


def order(text):
    """Subcircuit names in the order written."""
    return [line.split()[1] for line in text.splitlines() if line.upper().startswith(".SUBCKT")]


@pytest.mark.parametrize("name", sorted(TEST_CELLS))
def test_paths_agree(name):
    circuit, _, _, kit = generate("sky130", name, TEST_CELLS[name])
    through_hdl21 = devices(hdl.write(circuit, kit.DEVICE_MAP, kit))
    plain = devices(spice.write(circuit, kit.DEVICE_MAP, kit))
    assert through_hdl21 == plain
    assert len(plain[2]) == len(circuit.devices)


def test_paths_see_a_changed_size():
    name = "lisfa_diffpair_nmos_small"
    circuit, _, _, kit = generate("sky130", name, TEST_CELLS[name])
    wider = dict(kit.DEVICE_MAP, test_pair_nmos=kit.Unit("nmos", 1.5, 0.5))
    assert devices(hdl.write(circuit, kit.DEVICE_MAP, kit)) != devices(spice.write(circuit, wider, kit))


def test_fallback_without_hdl21(monkeypatch):
    name = "lisfa_diffpair_pmos"
    circuit, _, _, kit = generate("sky130", name, TEST_CELLS[name])
    monkeypatch.setitem(sys.modules, "hdl21", None)
    monkeypatch.delitem(sys.modules, "lisfa.netlist.hdl")
    text = netlist.write(circuit, kit.DEVICE_MAP, kit)
    assert "vlsirtools" not in text
    assert devices(text) == devices(spice.write(circuit, kit.DEVICE_MAP, kit))


def test_micrometre_sizes(sky130):
    name = "lisfa_diffpair_nmos_small"
    circuit, _, _, kit = generate("sky130", name, TEST_CELLS[name])
    text = hdl.write(circuit, kit.DEVICE_MAP, kit)
    assert " w=1 " in text and " l=0.5 " in text
    assert "1u" not in text


# ── reader ────────────────────────────────────────────────────

@pytest.mark.parametrize("text, words", [
    ("+ a b\n", "continuation"),
    (".ENDS\n", "without .SUBCKT"),
    (".SUBCKT a x\nx1 x y z w nfet w=1 l=1\n", "without .ENDS"),
    (".SUBCKT a x\nR1 x y 1k\n.ENDS\n", "unreadable netlist line"),
    (".SUBCKT a x\nx1 nfet\n.ENDS\n", "unreadable instance line"),
    (".SUBCKT\n.ENDS\n", "unreadable subcircuit line"),
])
def test_reader_rejects_garbled(text, words):
    with pytest.raises(GeneratorError, match=words):
        spice.parse(text)


def test_unknown_role(sky130):
    from lisfa.netlist.circuit import Circuit
    circuit = Circuit("lisfa_test", ["A", "B"])
    circuit.add("m0", "no_such_role", "A", "B", "A", "B")
    with pytest.raises(GeneratorError, match="role 'no_such_role'"):
        spice.write(circuit, sky130.DEVICE_MAP, sky130)


@pytest.mark.parametrize("name", ["lisfa_comparator", "lisfa_bias", "lisfa_clock"])
def test_quantizer_paths_agree(name):
    from lisfa.build import SCHEMATICS
    from lisfa.kits import get_kit
    from lisfa.quantizer import maps
    kit = get_kit("sky130")
    units, counts = maps.read("sky130")
    circuit = SCHEMATICS[name](name, counts)
    through_hdl21 = devices(hdl.write(circuit, units, kit))
    assert through_hdl21 == devices(spice.write(circuit, units, kit))
    assert all(sizes[3] == sizes[4] for _, _, sizes in through_hdl21[2].values() if sizes[3] is not None)



def test_sizes_are_bare_numbers():
    """W, L and the other numbers of every device are written bare, as
    quoted sizes make ngspice keep every model bin; the drain and source
    squares stay an expression."""
    from lisfa.build import SCHEMATICS
    from lisfa.kits import get_kit
    from lisfa.quantizer import maps
    kit = get_kit("sky130")
    units, counts = maps.read("sky130")
    text = hdl.write(SCHEMATICS["lisfa_comparator"]("lisfa_comparator", counts), units, kit)
    assert re.search(r"\bw=[0-9.]+ l=[0-9.]+ ", text)
    assert not re.search(r"='[-+]?[0-9.]+'", text)
    assert "nrd='0.29 / w'" in text


# ── hierarchy ─────────────────────────────────────────────────

def inverter_chain():
    """A buffer of two inverters, and a top with the buffer, a third
    inverter and a resistor."""
    from lisfa.netlist.circuit import Circuit
    inverter = Circuit("lisfa_test_inverter", ["A", "Y", "VDD", "VSS"])
    inverter.add("n", "test_latch_nmos", "Y", "A", "VSS", "VSS", count=2)
    inverter.add("p", "test_latch_pmos", "Y", "A", "VDD", "VDD", count=3)
    buffer = Circuit("lisfa_test_buffer", ["A", "Y", "VDD", "VSS"])
    buffer.instance("first", inverter, "A", "M", "VDD", "VSS")
    buffer.instance("second", inverter, "M", "Y", "VDD", "VSS")
    top = Circuit("lisfa_test_top", ["IN", "OUT", "VDD", "VSS"])
    top.add("load", "ladder_segment", "OUT", "VSS", "VSS")
    top.instance("buffer", buffer, "IN", "X", "VDD", "VSS")
    top.instance("last", inverter, "X", "OUT", "VDD", "VSS")
    return top


@pytest.mark.parametrize("writer", [hdl.write, spice.write], ids=["hdl21", "plain"])
def test_children_once_before_parents(sky130, writer):
    text = writer(inverter_chain(), sky130.DEVICE_MAP, sky130)
    assert order(text) == ["lisfa_test_inverter", "lisfa_test_buffer", "lisfa_test_top"]


@pytest.mark.parametrize("writer", [hdl.write, spice.write], ids=["hdl21", "plain"])
def test_instance_lines_parse(sky130, writer):
    parsed = spice.parse(writer(inverter_chain(), sky130.DEVICE_MAP, sky130))
    top = parsed["lisfa_test_top"]["devices"]
    assert top["xbuffer"] == ("lisfa_test_buffer", ["IN", "X", "VDD", "VSS"], {})
    assert top["xlast"] == ("lisfa_test_inverter", ["X", "OUT", "VDD", "VSS"], {})
    assert top["xload"][0] == "sky130_fd_pr__res_high_po_2p85"
    assert parsed["lisfa_test_buffer"]["devices"]["xsecond"] == ("lisfa_test_inverter", ["M", "Y", "VDD", "VSS"], {})


def test_hierarchy_paths_agree(sky130):
    top = inverter_chain()
    through_hdl21 = subcircuits(hdl.write(top, sky130.DEVICE_MAP, sky130))
    assert through_hdl21 == subcircuits(spice.write(top, sky130.DEVICE_MAP, sky130))
    assert through_hdl21["lisfa_test_inverter"][1]["xp"][2][3:] == (3.0, 3.0)


def test_hierarchy_fallback_without_hdl21(sky130, monkeypatch):
    monkeypatch.setitem(sys.modules, "hdl21", None)
    monkeypatch.delitem(sys.modules, "lisfa.netlist.hdl")
    text = netlist.write(inverter_chain(), sky130.DEVICE_MAP, sky130)
    assert "vlsirtools" not in text
    assert subcircuits(text) == subcircuits(spice.write(inverter_chain(), sky130.DEVICE_MAP, sky130))


def test_instance_node_count():
    from lisfa.netlist.circuit import Circuit
    child = Circuit("lisfa_test_child", ["A", "B", "C"])
    parent = Circuit("lisfa_test_parent", ["A", "B"])
    with pytest.raises(GeneratorError, match=r"instance child of lisfa_test_child in lisfa_test_parent has 2 "
                                             r"nodes; lisfa_test_child has 3 ports \(A B C\)"):
        parent.instance("child", child, "A", "B")
    assert parent.instances == []


def test_instance_needs_a_circuit():
    from lisfa.netlist.circuit import Circuit
    parent = Circuit("lisfa_test_parent", ["A"])
    with pytest.raises(GeneratorError, match="not a circuit"):
        parent.instance("child", "lisfa_test_child", "A")


def test_instance_name_clashes_with_a_device():
    from lisfa.netlist.circuit import Circuit
    child = Circuit("lisfa_test_child", ["A"])
    parent = Circuit("lisfa_test_parent", ["A", "B"])
    parent.add("m0", "test_pair_nmos", "A", "B", "A", "B")
    with pytest.raises(GeneratorError, match="m0 used twice"):
        parent.instance("m0", child, "A")


def test_two_subcircuits_of_one_name(sky130):
    from lisfa.netlist.circuit import Circuit
    first = Circuit("lisfa_test_child", ["A", "B"])
    first.add("r0", "ladder_segment", "A", "B", "B")
    second = Circuit("lisfa_test_child", ["A", "B"])
    parent = Circuit("lisfa_test_parent", ["A", "B"])
    parent.instance("one", first, "A", "B")
    parent.instance("two", second, "A", "B")
    with pytest.raises(GeneratorError, match="two different subcircuits are named lisfa_test_child"):
        spice.write(parent, sky130.DEVICE_MAP, sky130)
