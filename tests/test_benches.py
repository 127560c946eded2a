# ──────────────────────────────────────────────────────────────
# test_benches.py   offset and decision benches on known comparators
# ──────────────────────────────────────────────────────────────

import math
import re

import pytest

from lisfa import netlist
from lisfa.kits import get_kit
from lisfa.quantizer import bias, clock, comparator, maps
from lisfa.quantizer.harness import run

PORTS = " ".join(comparator.PORTS)
WIDTH = 1e-4                     # widest final offset bracket, V

# Resistor ladder of sixteen 600 ohm segments, about the extracted
# ladder's 9.6 kohm
LADDER = ("\n.subckt lisfa_ladder " + " ".join(f"TAP{k}" for k in range(17)) + " VSS\n"
          + "".join(f"rsegment{k} TAP{k - 1} TAP{k} 600\n" for k in range(1, 17)) + ".ends\n")

# Dummy bias and clock for the behavioural comparators, which ignore
# the bias; LATCH follows CLK without delay
BIAS = LADDER + """
.subckt lisfa_bias IBIAS VBP VCMO VDD VSS
rbias IBIAS VSS 10k
rload VBP VSS 1meg
rcmo VCMO VSS 1meg
.ends
.subckt lisfa_clock CLK LATCH ISOLATE EQUALIZEB VDD VSS
blatch LATCH VSS v = v(clk)
risolate ISOLATE VSS 1meg
requalize EQUALIZEB VDD 1meg
.ends
"""


def behavioural(delay, polarity=1, glitch=False, inverted=False):
    """Master-slave comparator: decides on the rising CLK edge, shows the
    decision on XN and XP as the StrongARM does, and its output follows
    an RC charge whose VDD/2 crossing comes a known delay later. With
    polarity -1 it decides the wrong way throughout; with inverted, only
    its output latch holds the wrong value. With glitch, OUT also rises
    for about 0.14 ns after every edge, as a NAND latch does while both
    StrongARM outputs fall."""
    sign = "> 0" if polarity > 0 else "< 0"
    conductance = math.log(2) * 1e-12 / delay
    held = "(1 - v(ramp))" if inverted else "v(ramp)"
    level = f"max({held}, v(edge) * (v(late) < 0.5 ? 1 : 0))" if glitch else held
    lines = [
        f".subckt lisfa_comparator {PORTS}",
        f"bdecide decide 0 v = (v(vinp) - v(vinn) - v(refp) + v(refn)) {sign} ? 1 : 0",
        "bclockb clockb 0 v = v(vdd) - v(clk)",
        "bhalf half 0 v = v(vdd) / 2",
        "smaster decide master clockb half switch",
        "cmaster master 0 1p",
        "bbuffer buffered 0 v = v(master)",
        "sslave buffered slave clk half switch",
        "cslave slave 0 1p",
        f"bcharge 0 ramp i = (v(slave) - v(ramp)) * {conductance}",
        "cramp ramp 0 1p",
        "bedge edge 0 v = v(clk) > v(vdd) / 2 ? 1 : 0",
        "rlate edge late 1k",
        "clate late 0 0.2p",
        "bxn xn 0 v = v(vdd) * (1 - v(slave))",
        "bxp xp 0 v = v(vdd) * v(slave)",
        f"bout out 0 v = v(vdd) * {level}",
        f"boutb outb 0 v = v(vdd) * (1 - {held})",
        ".model switch sw vt=0 vh=0 ron=1 roff=1e12",
        ".ends",
    ]
    return "\n".join(lines) + BIAS


def sized(offset_mv=0.0, split=False):
    """The sized comparator and bias, with a source in series with the
    gate of the VINN device, or half of it at each input device."""
    kit = get_kit("sky130")
    units, counts = maps.read("sky130")
    text = netlist.write(comparator.netlist("lisfa_comparator", counts), units, kit)
    plus, minus = (offset_mv / 2, offset_mv / 2) if split else (0.0, offset_mv)
    for device, node, shifted, value, sense in (("input_vinp", "VINP", "SHIFTED_P", plus, "VINP SHIFTED_P"),
                                                ("input_vinn", "VINN", "SHIFTED_N", minus, "SHIFTED_N VINN")):
        pattern = rf"(x{device}\n\+ \S+ ){node}( )"
        text, found = re.subn(pattern, rf"\g<1>{shifted}\g<2>", text)
        assert found == 1
        text = text.replace(".ENDS", f"v{device} {sense} {value}m\n.ENDS", 1)
    return (text + netlist.write(bias.netlist("lisfa_bias", counts), units, kit)
            + netlist.write(clock.netlist("lisfa_clock"), units, kit) + LADDER)


# ── offset bench ──────────────────────────────────────────────

STEP = 0.125                     # last search step, mV


def transients(output, bench):
    found = re.findall(rf"^{bench}: (\d+) transients$", output, re.M)
    assert len(found) == 1
    return int(found[0])


def cycles(output):
    found = re.findall(r"^offset: (\S+) cycles$", output, re.M)
    assert len(found) == 1
    return float(found[0])


def shifted(offset_mv, gain=0.0):
    """The behavioural comparator with its threshold offset_mv above the
    ideal, plus gain times the reference difference."""
    return behavioural(0.5e-9).replace("- v(refp) + v(refn)) > 0",
                                       f"- v(refp) + v(refn) - {offset_mv / 1e3} - {gain} * (v(refp) - v(refn))) > 0")


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    figures, _ = run("benches/offset.sp", sized(0.0), tmp_path_factory.mktemp("plain"))
    return figures


def test_offset_reads_a_series_source(tmp_path, plain):
    moved, _ = run("benches/offset.sp", sized(7.0), tmp_path)
    assert moved["mid_mv"] - plain["mid_mv"] == pytest.approx(7.00, abs=2 * STEP)


@pytest.mark.parametrize("offset_mv", [-40.0, 70.0])
def test_offset_reads_a_series_source_far_out(tmp_path, plain, offset_mv):
    moved, output = run("benches/offset.sp", sized(offset_mv), tmp_path)
    assert moved["mid_mv"] - plain["mid_mv"] == pytest.approx(offset_mv, abs=2 * STEP)
    assert cycles(output) == pytest.approx(20)


def test_offset_reads_a_split_source_at_the_top(tmp_path, plain):
    # At the top pair the low pair has less gain, so a source on one
    # input reads low; split over both inputs it reads in full.
    moved, _ = run("benches/offset.sp", sized(7.0, split=True), tmp_path)
    assert moved["top_mv"] - plain["top_mv"] == pytest.approx(7.00, abs=2 * STEP)


@pytest.mark.parametrize("offset_mv", [7.0, -40.0, 87.0, -87.0])
def test_offset_reads_a_behavioural_threshold(tmp_path, offset_mv):
    figures, output = run("benches/offset.sp", shifted(offset_mv), tmp_path, models=False)
    assert figures["mid_mv"] == pytest.approx(offset_mv, abs=STEP)
    assert figures["top_mv"] == pytest.approx(offset_mv, abs=STEP)
    assert cycles(output) == pytest.approx(20)


@pytest.mark.parametrize("offset_mv", [88.0, -88.0, 100.0])
def test_offset_outside_one_lsb_prints_nothing(tmp_path, offset_mv):
    figures, output = run("benches/offset.sp", shifted(offset_mv), tmp_path, models=False)
    assert "mid_mv" not in figures and "top_mv" not in figures
    assert "mid-scale threshold outside one LSB" in output


@pytest.mark.parametrize("gain", [0.05, -0.05])
def test_offset_top_just_inside_its_search(tmp_path, gain):
    # 0.05 of the 612.5 mV pair is 30.6 mV from the mid-scale threshold,
    # inside the +7 LSB search's 31.75 mV
    figures, _ = run("benches/offset.sp", shifted(3.0, gain), tmp_path, models=False)
    assert figures["mid_mv"] == pytest.approx(3.0, abs=STEP)
    assert figures["top_mv"] == pytest.approx(3.0 + gain * 612.5, abs=STEP)


@pytest.mark.parametrize("gain", [0.053, -0.053])
def test_offset_top_past_its_search_prints_nothing(tmp_path, gain):
    figures, output = run("benches/offset.sp", shifted(3.0, gain), tmp_path, models=False)
    assert figures["mid_mv"] == pytest.approx(3.0, abs=STEP)
    assert "top_mv" not in figures
    assert "+7 LSB threshold at the edge of the search" in output


def test_offset_without_a_decision_voids(tmp_path):
    # OUT held at half the supply is no decision
    cells = behavioural(0.5e-9).replace("bout out 0 v = v(vdd) * v(ramp)", "bout out 0 v = v(vdd) / 2")
    figures, output = run("benches/offset.sp", cells, tmp_path, models=False)
    assert "mid_mv" not in figures and "top_mv" not in figures
    assert "no decision before edge 2" in output


def test_offset_of_a_reversed_comparator_voids(tmp_path):
    figures, output = run("benches/offset.sp", behavioural(0.5e-9, polarity=-1), tmp_path, models=False)
    assert "mid_mv" not in figures and "top_mv" not in figures


# ── decision bench ────────────────────────────────────────────

@pytest.mark.parametrize("delay", [0.4e-9, 0.8e-9])
def test_decision_reads_a_known_delay(tmp_path, delay):
    figures, output = run("benches/decision.sp", behavioural(delay), tmp_path, models=False)
    assert figures["decision_ns"] == pytest.approx(delay * 1e9, rel=0.02)
    assert 6 <= transients(output, "decision") <= 84


def test_decision_takes_the_clocked_threshold(tmp_path):
    # The comparator gains a 1.7 mV offset once it has run one cycle, as
    # the extracted one did; a threshold from an operating point alone
    # would leave the 1 mV decision below it wrong.
    cells = behavioural(0.5e-9).replace("- v(refp) + v(refn)) > 0",
                                        "- v(refp) + v(refn) - 1.7m * (time > 21n ? 1 : 0)) > 0")
    figures, output = run("benches/decision.sp", cells, tmp_path, models=False)
    assert figures["decision_ns"] == pytest.approx(0.5, rel=0.02)
    found = [float(value) for value in re.findall(r"threshold (\S+) mV from the ideal", output)]
    assert found == [pytest.approx(1.7, abs=0.05)] * 2


def test_wrong_decision_voids(tmp_path):
    figures, output = run("benches/decision.sp", behavioural(0.5e-9, inverted=True), tmp_path, models=False)
    assert "decision_ns" not in figures
    assert "wrong or missing" in output


def test_comparator_without_a_threshold_voids(tmp_path):
    figures, output = run("benches/decision.sp", behavioural(0.5e-9, polarity=-1), tmp_path, models=False)
    assert "decision_ns" not in figures
    assert "threshold not found" in output


def test_glitch_is_not_a_decision(tmp_path):
    figures, _ = run("benches/decision.sp", behavioural(0.8e-9, glitch=True), tmp_path, models=False)
    assert figures["decision_ns"] == pytest.approx(0.8, rel=0.02)


def test_glitch_before_a_wrong_decision_voids(tmp_path):
    cells = behavioural(0.8e-9, inverted=True, glitch=True)
    figures, output = run("benches/decision.sp", cells, tmp_path, models=False)
    assert "decision_ns" not in figures
    assert "wrong or missing" in output
