# ──────────────────────────────────────────────────────────────
# test_flash.py   flash netlist, its hierarchy and taps
# ──────────────────────────────────────────────────────────────

import re
import sys

import pytest

from lisfa import build, netlist, ngspice
from lisfa.cells import TEST_CELLS
from lisfa.errors import GeneratorError
from lisfa.kits import sky130 as sky130_kit
from lisfa.netlist import hdl, spice
from lisfa.quantizer import bias, comparator, flash, maps
from test_netlist import order, subcircuits

SEGMENTS = flash.LADDER.segments
CHILDREN = ["lisfa_ladder", "lisfa_bias", "lisfa_clock", "lisfa_comparator"]


def flash_circuit():
    units, counts = maps.read("sky130")
    return flash.netlist("lisfa_flash4", counts), flash.device_map(sky130_kit, units)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """The flash as lisfa.build writes it, and its parsed subcircuits."""
    folder = tmp_path_factory.mktemp("build")
    build.write_schematic("sky130", "lisfa_flash4", folder)
    path = folder / "spice" / "lisfa_flash4.spice"
    return path, spice.parse(path.read_text())


def ports_of(parsed, instance, parent="lisfa_flash4"):
    """Child port to flash net of one instance, read from the netlist."""
    model, nodes, _ = parsed[parent]["devices"][instance]
    child = parsed[model]["ports"]
    assert len(child) == len(nodes)
    return model, dict(zip(child, nodes))


# ── hierarchy ─────────────────────────────────────────────────

def test_ports(written):
    _, parsed = written
    assert parsed["lisfa_flash4"]["ports"] == (["VINP", "VINN", "VREFP", "VREFN", "IBIAS", "CLK"]
                                              + [f"D{k}" for k in range(1, 16)] + ["VDD", "VSS"])


def test_children_once_before_the_top(written):
    path, _ = written
    assert order(path.read_text()) == CHILDREN + ["lisfa_flash4"]


def test_paths_agree():
    circuit, device_map = flash_circuit()
    through_hdl21 = subcircuits(hdl.write(circuit, device_map, sky130_kit))
    assert through_hdl21 == subcircuits(spice.write(circuit, device_map, sky130_kit))
    assert sorted(through_hdl21) == sorted(CHILDREN + ["lisfa_flash4"])
    for name, (_, devices) in through_hdl21.items():
        assert all(sizes[3] == sizes[4] for _, _, sizes in devices.values() if sizes[3] is not None), name


def test_fallback_without_hdl21(monkeypatch):
    circuit, device_map = flash_circuit()
    monkeypatch.setitem(sys.modules, "hdl21", None)
    monkeypatch.delitem(sys.modules, "lisfa.netlist.hdl")
    text = netlist.write(circuit, device_map, sky130_kit)
    assert "vlsirtools" not in text
    assert subcircuits(text) == subcircuits(spice.write(circuit, device_map, sky130_kit))


def test_clock_cell_alone(tmp_path):
    build.write_schematic("sky130", "lisfa_clock", tmp_path)
    parsed = spice.parse((tmp_path / "spice" / "lisfa_clock.spice").read_text())
    assert list(parsed) == ["lisfa_clock"]
    assert parsed["lisfa_clock"]["ports"] == ["CLK", "LATCH", "ISOLATE", "EQUALIZEB", "VDD", "VSS"]


def test_one_clock_for_all_comparators(written):
    _, parsed = written
    model, nets = ports_of(parsed, "xclock")
    assert model == "lisfa_clock"
    assert all(net == port for port, net in nets.items())


# ── ladder and comparators ────────────────────────────────────

def test_ladder_is_the_test_cell():
    assert flash.LADDER == TEST_CELLS["lisfa_ladder"].params


def test_ladder_ends(written):
    _, parsed = written
    model, nets = ports_of(parsed, "xladder")
    assert model == "lisfa_ladder"
    assert nets["TAP0"] == "VREFN" and nets[f"TAP{SEGMENTS}"] == "VREFP" and nets["VSS"] == "VSS"
    assert all(nets[f"TAP{k}"] == f"TAP{k}" for k in range(1, SEGMENTS))


@pytest.mark.parametrize("k", range(1, SEGMENTS))
def test_comparator_taps(written, k):
    _, parsed = written
    model, nets = ports_of(parsed, f"xcomparator{k}")
    assert model == "lisfa_comparator"
    assert list(nets) == comparator.PORTS
    assert (nets["REFP"], nets["REFN"]) == (f"TAP{k}", f"TAP{SEGMENTS - k}")
    assert (nets["VINP"], nets["VINN"], nets["VBN"], nets["VCMO"]) == ("VINP", "VINN", "IBIAS", "VCMO")
    assert (nets["CLK"], nets["ISOLATE"], nets["EQUALIZEB"]) == ("LATCH", "ISOLATE", "EQUALIZEB")
    assert (nets["OUT"], nets["OUTB"]) == (f"D{k}", f"DB{k}")


def test_bias_by_port_name(written):
    _, parsed = written
    model, nets = ports_of(parsed, "xbias")
    assert model == "lisfa_bias"
    assert list(nets) == bias.PORTS
    assert all(net == port for port, net in nets.items())


def test_unknown_bias_port(monkeypatch):
    monkeypatch.setattr(bias, "PORTS", ["IBIAS", "VBP", "VTRIM", "VDD", "VSS"])
    with pytest.raises(GeneratorError, match="lisfa_flash4 has no net for port VTRIM of lisfa_bias"):
        flash_circuit()


def test_ladder_role_clash():
    units, _ = maps.read("sky130")
    other = dict(units, ladder_segment=sky130_kit.Unit("rhigh", 0.35, 3.13))
    with pytest.raises(GeneratorError, match="ladder_segment"):
        flash.device_map(sky130_kit, other)


# ── operating point ───────────────────────────────────────────

def test_taps_at_tt(written, tmp_path):
    path, _ = written
    taps = " ".join(f"v(xflash.tap{k})" for k in range(1, SEGMENTS))
    outputs = " ".join(f"d{k}" for k in range(1, 16))
    lines = [
        "LISFA flash taps at tt",
        f".lib {sky130_kit.model_library()} tt",
        f".include {path}",
        "vdd    vdd    0  1.8",
        "vss    vss    0  0",
        "vrefp  vrefp  0  1.45",
        "vrefn  vrefn  0  0.75",
        "ibias  0      ibias  dc 10u",
        "vinp   vinp   0  1.10",
        "vinn   vinn   0  1.10",
        "vclk   clk    0  0",
        f"xflash vinp vinn vrefp vrefn ibias clk {outputs} vdd vss lisfa_flash4",
    ]
    lines += [".control", "set num_threads=1", "op", f"print {taps}", ".endc", ".end", ""]
    output = ngspice.run(tmp_path, "taps", "\n".join(lines))
    found = {int(k): float(value) for k, value in re.findall(r"v\(xflash\.tap(\d+)\)\s*=\s*(\S+)", output)}
    assert sorted(found) == list(range(1, SEGMENTS))
    for k, value in found.items():
        assert abs(value - (0.75 + k * 0.04375)) < 0.5e-3, f"TAP{k} at {value:.6f} V"
