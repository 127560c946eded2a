# ──────────────────────────────────────────────────────────────
# test_clock.py   order and length of the flash clock phases
# ──────────────────────────────────────────────────────────────

import re

import pytest

from lisfa import build, ngspice
from lisfa.kits import sky130
from lisfa.quantizer import loaded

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
