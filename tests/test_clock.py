# ──────────────────────────────────────────────────────────────
# test_clock.py   phases, floorplan and layout of the flash clock
# ──────────────────────────────────────────────────────────────

import re

import klayout.db as kdb
import pytest

from lisfa import build, ngspice
from lisfa.kits import sky130
from lisfa.layout import blocks
from lisfa.quantizer import clock, loaded

RISE, FALL = 1e-9, 21e-9     # s, CLK edges
LOAD       = 15              # comparators on each phase


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clock")
    build.write_schematic("sky130", "lisfa_clock", folder)
    return (folder / "spice" / "lisfa_clock.spice").read_text()


def phases(cell, corner, folder):
    """Crossing times of LATCH, ISOLATE and EQUALIZEB at half the
    supply, with the gate load of fifteen comparators on each phase."""
    vdd = corner["vdd"]
    lines = [
        "LISFA clock phases",
        sky130.corner_library(corner["process"], corner["res"], corner["cap"]),
        f".temp {corner['temp']}",
        cell,
        f"vdd  vdd  0  {vdd}",
        f"vclk clk  0  pwl(0 0 {RISE} 0 {RISE + 1e-10} {vdd} {FALL} {vdd} {FALL + 1e-10} 0)",
        "xclock clk latch isolate equalizeb vdd 0 lisfa_clock",
        f"clatch latch 0 {LOAD * 6}f",
        f"cisolate isolate 0 {LOAD * 1}f",
        f"cequalize equalizeb 0 {LOAD * 2}f",
        ".control",
        "set num_threads=1",
        "tran 20p 45n 0 20p",
        f"meas tran latch_up when v(latch)={vdd / 2} rise=1",
        f"meas tran latch_down when v(latch)={vdd / 2} fall=1",
        f"meas tran isolate_up when v(isolate)={vdd / 2} rise=1",
        f"meas tran isolate_down when v(isolate)={vdd / 2} fall=1",
        f"meas tran equalize_on when v(equalizeb)={vdd / 2} fall=1",
        f"meas tran equalize_off when v(equalizeb)={vdd / 2} rise=1",
        ".endc",
        ".end",
        "",
    ]
    output = ngspice.run(folder, "clock", "\n".join(lines))
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", output, re.M))
    return {name: float(value) for name, value in found.items()}


@pytest.mark.parametrize("corner", loaded.corners(), ids=lambda corner: corner["name"])
def test_phase_order(cell, corner, tmp_path):
    times = phases(cell, corner, tmp_path)
    assert len(times) == 6, times

    # switches open before the latch tail turns on, close after reset
    assert times["isolate_up"] < times["latch_up"] - 100e-12
    assert times["isolate_down"] > times["latch_down"] + 100e-12

    # equalising from the falling edge past the 5 ns ramp, and over
    # with at least 10 ns of tracking left before the next rising edge
    assert FALL < times["equalize_on"] < FALL + 0.5e-9
    assert FALL + 5.5e-9 < times["equalize_off"] < FALL + 10e-9


# ── floorplan ─────────────────────────────────────────────────

def test_floorplan_places_every_unit():
    blocks.count_fingers(clock.FLOORPLAN, clock.netlist("lisfa_clock"))


def test_schematic_holds_the_dummies():
    circuit = clock.netlist("lisfa_clock")
    devices = {device.name: device for device in circuit.devices}
    drawn = blocks.dummies(clock.FLOORPLAN, circuit)
    assert drawn
    for name, role, nodes in drawn:
        assert devices[name].role == role and devices[name].nodes == nodes


# ── layout ────────────────────────────────────────────────────

METALS = ["li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]


@pytest.fixture(scope="module")
def drawn():
    return build.quantizer_layout("sky130", "lisfa_clock")


def test_ports_run_the_full_height(drawn):
    painter, trunks = drawn
    extent = painter.cell.bbox()
    for net in clock.PORTS:
        x, low, high, *_ = next(piece for piece in trunks[net] if piece[4] == "main")
        assert low - extent.bottom <= 100 and extent.top - high <= 100, net


def test_trunks_of_two_nets_never_meet(drawn):
    """Metal from li to met4 extracted alone: each trunk piece must sit
    on a metal net of its own name, so that a shared track shows up
    here before LVS."""
    painter, trunks = drawn
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(painter.layout, painter.cell, []))
    layers = {name: extractor.make_layer(painter.index(name), name) for name in METALS}
    for name in METALS:
        extractor.connect(layers[name])
    for lower, cut, upper in zip(METALS[0::2], METALS[1::2], METALS[2::2]):
        extractor.connect(layers[lower], layers[cut])
        extractor.connect(layers[cut], layers[upper])
    extractor.extract_netlist()
    names = {}
    for net, pieces in trunks.items():
        for x, low, high, *_ in pieces:
            found = extractor.probe_net(layers["met3"], kdb.Point(x, (low + high) // 2))
            assert found is not None, net
            names.setdefault(found.cluster_id, set()).add(net)
    shorted = sorted(" ".join(sorted(nets)) for nets in names.values() if len(nets) > 1)
    assert not shorted, shorted
