# ──────────────────────────────────────────────────────────────
# test_netlist.py   hdl21 and plain SPICE paths agree
# ──────────────────────────────────────────────────────────────

import sys

import pytest

from lisfa import netlist
from lisfa.cells import TEST_CELLS, generate
from lisfa.errors import GeneratorError
from lisfa.netlist import hdl, spice


def devices(text):
    """Ports and the devices of the one subcircuit, sizes as numbers."""
    (name, circuit), = spice.parse(text).items()
    table = {}
    for instance, (model, nodes, params) in circuit["devices"].items():
        sizes = tuple(float(params[key]) if key in params else None for key in ("w", "l", "nf", "mult", "m"))
        table[instance] = (model, tuple(nodes), sizes)
    return name, circuit["ports"], table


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
    assert "w='1'" in text and "l='0.5'" in text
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


@pytest.mark.parametrize("name", ["lisfa_comparator", "lisfa_bias"])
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
