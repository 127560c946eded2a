# ──────────────────────────────────────────────────────────────
# test_mirror_latch.py   current mirror and latch pair generators
# ──────────────────────────────────────────────────────────────

from collections import Counter

import pytest

from lisfa.build import write_cell
from lisfa.cells import CellSpec
from lisfa.errors import GeneratorError
from lisfa.primitives.latchpair import LatchPair, netlist as latch_netlist
from lisfa.primitives.mirror import Mirror, netlist as mirror_netlist, order


def test_diode_units_in_the_centre():
    assert order(Mirror("test_mirror_nmos", ratio=(1, 4))) == "OODOO"
    assert order(Mirror("test_mirror_nmos", ratio=(2, 6))) == "OOODDOOO"


def test_plain_mirror_connections():
    circuit = mirror_netlist("lisfa_test", Mirror("test_mirror_nmos", ratio=(1, 4)))
    assert circuit.ports == ["IN", "OUT", "VSS"]
    drains = Counter(device.d for device in circuit.devices if device.name.startswith("main"))
    assert drains == {"IN": 2, "OUT": 8}
    assert all(device.g == "IN" and device.s == "VSS" for device in circuit.devices if device.name.startswith("main"))


def test_cascode_stacks():
    circuit = mirror_netlist("lisfa_test", Mirror("test_mirror_pmos", ratio=(1, 2), cascode=True, body="VDD"))
    assert circuit.ports == ["IN", "OUT", "VCASC", "VDD"]
    mains = {device.d: device for device in circuit.devices if device.name.startswith("main")}
    cascodes = [device for device in circuit.devices if device.name.startswith("cascode")]
    assert len(mains) == 6 and len(cascodes) == 6
    for device in cascodes:
        assert device.g == "VCASC" and device.s in mains
        assert mains[device.s].g == "IN" and mains[device.s].s == "VDD"
    assert Counter(device.d for device in cascodes) == {"IN": 2, "OUT": 4}


def test_latch_cross_connection():
    circuit = latch_netlist("lisfa_test", LatchPair("test_latch_nmos", fingers=4))
    assert circuit.ports == ["X", "Y", "TAIL", "VSS"]
    pairs = {(device.d, device.g) for device in circuit.devices if not device.name.startswith("dummy")}
    assert pairs == {("X", "Y"), ("Y", "X")}


def test_latch_on_the_rail():
    circuit = latch_netlist("lisfa_test", LatchPair("test_latch_pmos", fingers=4, rows=2, source="VDD", body="VDD"))
    assert circuit.ports == ["X", "Y", "VDD"]


# ── bad input ─────────────────────────────────────────────────

BAD = [
    (CellSpec("mirror", Mirror("test_mirror_nmos", ratio=(0, 4)), "p+"), "count of zero"),
    (CellSpec("mirror", Mirror("test_mirror_nmos", ratio=(1, 0)), "p+"), "count of zero"),
    (CellSpec("mirror", Mirror("test_mirror_nmos", ratio=(1, 3)), "p+"), "output unit count 3 is odd"),
    (CellSpec("mirror", Mirror("test_mirror_nmos", ratio=(1.5, 4)), "p+"), "not two whole unit counts"),
    (CellSpec("mirror", Mirror("test_mirror_nmos", ratio=(1, 4), body="OUT"), "p+"), "clashes with a port"),
    (CellSpec("latchpair", LatchPair("test_latch_nmos", fingers=0), "p+"), "finger count 0"),
    (CellSpec("latchpair", LatchPair("test_latch_nmos", fingers=6), "p+"), "odd count"),
    (CellSpec("latchpair", LatchPair("test_latch_nmos", fingers=4, source="X"), "p+"), "other than X and Y"),
]


@pytest.mark.parametrize("spec, words", BAD)
def test_bad_parameters_leave_no_file(tmp_path, spec, words):
    with pytest.raises(GeneratorError, match=words):
        write_cell("sky130", "lisfa_bad", spec, tmp_path)
    assert not [path for path in tmp_path.rglob("*") if path.is_file()]


@pytest.mark.parametrize("spec", [CellSpec("mirror", Mirror("test_mirror_nmos", ratio=(1, 4)), "p+"),
                                  CellSpec("latchpair", LatchPair("test_latch_nmos", fingers=4), "p+")])
def test_width_below_minimum(tmp_path, sky130, spec):
    narrow = {spec.params.role: sky130.Unit("nmos", 0.41, 1.0)}
    with pytest.raises(GeneratorError, match=r"width 0.41 um is below .* \(min_w\)"):
        write_cell("sky130", "lisfa_bad", spec, tmp_path, narrow)
    assert not [path for path in tmp_path.rglob("*") if path.is_file()]
