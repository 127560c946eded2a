# ──────────────────────────────────────────────────────────────
# test_spectrum.py   spectrum check and fft bench on known records
# ──────────────────────────────────────────────────────────────

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from lisfa.checks import spectrum
from lisfa.quantizer.harness import TT, HarnessError, behavioural_flash, run

DECK   = "benches/fft.sp"
CASES  = Path("tests/cases/spectrum")
PORTS  = "VINP VINN VREFP VREFN IBIAS CLK " + " ".join(f"D{k}" for k in range(1, 16)) + " VDD VSS"
POINTS = 64
BIN    = 13
LEVEL  = 10 ** (-0.5 / 20)     # -0.5 dBFS
PHASE  = math.pi / 64          # phase of the deck's sine, rad

SLOW = dict(TT, lsb=0.1, vrefn=0.7, vrefp=1.5, fclk=20e6)


# ── reference calculations ────────────────────────────────────

def samples(lsb, phase=PHASE):
    """The record's sine samples, V; full scale is 8 LSB."""
    return 8 * lsb * LEVEL * np.sin(2 * np.pi * BIN * np.arange(POINTS) / POINTS + phase)


def ideal(values, lsb):
    """Ideal 4-bit flash: the number of thresholds (k - 8) LSB,
    k = 1 to 15, below each input."""
    thresholds = (np.arange(1, 16) - 8) * lsb
    return (np.asarray(values)[:, None] > thresholds[None, :]).sum(axis=1)


def fitted_sndr(codes):
    """SNDR in dB without an FFT: a least-squares fit of a constant and
    a sine in the signal bin, which coherent sampling reduces to three
    sums, and the residual of the fit as noise and distortion."""
    codes = np.asarray(codes, dtype=float)
    angle = 2 * np.pi * BIN * np.arange(POINTS) / POINTS
    cosine, sine = 2 * np.mean(codes * np.cos(angle)), 2 * np.mean(codes * np.sin(angle))
    fit = np.mean(codes) + cosine * np.cos(angle) + sine * np.sin(angle)
    return 10 * np.log10((cosine ** 2 + sine ** 2) / 2 / np.mean((codes - fit) ** 2))


def tone(amplitude, k):
    """A sine of the amplitude in bin k, codes."""
    return amplitude * np.sin(2 * np.pi * k * np.arange(POINTS) / POINTS)


def enob(sndr):
    return (sndr - 1.76) / 6.02


def check(capsys, *argv):
    """Exit status, printed figures and output of the command line."""
    status = spectrum.main(list(argv))
    output = capsys.readouterr().out
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}
    return status, figures, output


# ── ideal quantizer ───────────────────────────────────────────

def test_ideal_quantizer_over_phases():
    # ENOB repeats every 2 pi / 64 of phase; 640 phases cover ten such
    # spans, the deck's phase among them
    found = []
    for phase in np.arange(640) * 2 * np.pi / 64 / 64:
        codes = ideal(samples(TT["lsb"], phase), TT["lsb"])
        sndr, bits = spectrum.figures(codes)
        assert sndr == pytest.approx(fitted_sndr(codes), abs=1e-9)
        assert 3.955 <= bits < 4.065
        found.append(bits)
    assert round(min(found), 2) == 3.96
    assert round(max(found), 2) == 4.06


def test_ideal_quantizer_at_the_deck_phase():
    codes = ideal(samples(TT["lsb"]), TT["lsb"])
    assert spectrum.figures(codes)[1] == pytest.approx(4.0620, abs=1e-4)


# ── hand calculation ──────────────────────────────────────────

def test_square_wave_by_hand(capsys):
    # Codes 12 where 13 n mod 64 is below 32, else 4: a square wave of
    # +-4 about code 8 in phase with bin 13. As n runs over 0 to 63,
    # j = 13 n mod 64 takes every value once, so bin 13 of the record
    # is bin 1 of the square wave over j, a geometric series:
    # |X| = 4 |sum(j<32) - sum(j>=32) of exp(-i pi j / 32)| = 8 / sin(pi / 64).
    # The signal power over both sides is 2 |X|^2 / 64^2
    # = 1 / (32 sin^2(pi / 64)) = 12.9795 code^2 of the 16 code^2 of
    # the record without DC, which leaves 3.0205 code^2 as noise and
    # distortion: SNDR = 10 log10(12.9795 / 3.0205) = 6.3319 dB.
    signal = 1 / (32 * math.sin(math.pi / 64) ** 2)
    assert signal == pytest.approx(12.9795, abs=1e-4)
    status, figures, _ = check(capsys, str(CASES / "square.txt"))
    assert status == 0
    assert figures["sndr_db"] == pytest.approx(10 * math.log10(signal / (16 - signal)), abs=1e-4)
    assert figures["sndr_db"] == pytest.approx(6.3319, abs=1e-4)
    assert figures["enob_bit"] == pytest.approx((6.3319 - 1.76) / 6.02, abs=2e-4)


def test_printed_range_and_largest_spur_by_hand(capsys):
    # With n = 5 j mod 64 (13 x 5 = 65), bin k of the record is bin
    # 5 k mod 64 of the square wave over j, whose odd bins m have
    # |S(m)| = 8 / sin(pi m / 64). Its third harmonic lands where
    # 5 k = -3 mod 64, bin 25, at 20 log10(sin(pi / 64) / sin(3 pi / 64))
    # = -9.51 dBc; the fifth and seventh land in bins 1 and 27, smaller
    # and on either side of it.
    level = 20 * math.log10(math.sin(math.pi / 64) / math.sin(3 * math.pi / 64))
    assert level == pytest.approx(-9.5145, abs=1e-4)
    codes = spectrum.read((CASES / "square.txt").read_text())
    assert spectrum.largest_spur(codes) == (25, pytest.approx(level, abs=1e-9))
    power = spectrum.bins(codes)
    assert power[1] < power[25] and power[27] < power[25]
    status, _, output = check(capsys, str(CASES / "square.txt"))
    assert status == 0
    assert output.splitlines()[0] == "spectrum: 64 codes from 4 to 12, largest spur in bin 25 at -9.5 dBc"


@pytest.mark.parametrize("spurs, worst", [({3: 0.4, 30: 0.2}, 3), ({3: 0.2, 30: 0.4}, 30)])
def test_largest_spur_in_either_order(spurs, worst):
    # a sine of 4 codes in bin 13 and spurs of 0.4 and 0.2 codes: the
    # larger lies 20 log10(0.4 / 4) = -20 dBc under the signal
    record = 8 + tone(4, BIN) + sum(tone(amplitude, k) for k, amplitude in spurs.items())
    assert spectrum.largest_spur(record) == (worst, pytest.approx(-20.0, abs=1e-9))


# ── records that give no figure ───────────────────────────────

@pytest.mark.parametrize("case, reason", [
    ("stuck.txt",   "no power in signal bin 13"),
    ("short.txt",   "holds 63 codes where 64 were due"),
    ("long.txt",    "holds 65 codes where 64 were due"),
    ("garbled.txt", "garbled record line 'fft: sample 17 co'"),
    ("outside.txt", "sample 30 has the code 16, outside 0 to 15"),
])
def test_bad_record_prints_no_figure(capsys, case, reason):
    status, figures, output = check(capsys, str(CASES / case))
    assert status != 0
    assert figures == {}
    assert output.count("\n") == 1 and reason in output


def test_missing_record_fails(capsys, tmp_path):
    status, figures, output = check(capsys, str(tmp_path / "run.log"))
    assert status != 0 and figures == {}
    assert "no log" in output


def test_empty_log_fails(capsys, tmp_path):
    (tmp_path / "run.log").write_text("fft: transient stopped at 1.2e-06 s\n")
    status, figures, output = check(capsys, str(tmp_path / "run.log"))
    assert status != 0 and figures == {}
    assert "holds no record" in output


def test_unnumbered_sample_fails():
    text = (CASES / "above.txt").read_text().replace("fft: sample 5 code", "fft: sample 6 code", 1)
    with pytest.raises(spectrum.SpectrumError, match="sample 6 stands where sample 5 was due"):
        spectrum.read(text)


@pytest.mark.parametrize("value", ["7.5", "nan", "-1", "8x"])
def test_code_that_is_no_code_fails(value):
    text = (CASES / "above.txt").read_text().replace("fft: sample 9 code 1\n", f"fft: sample 9 code {value}\n")
    with pytest.raises(spectrum.SpectrumError, match="sample 9 has the"):
        spectrum.read(text)


def test_zero_noise_voids():
    # a sine with no quantization leaves only rounding in the other bins
    angle = 2 * np.pi * BIN * np.arange(POINTS) / POINTS
    with pytest.raises(spectrum.SpectrumError, match="no noise"):
        spectrum.figures(8 + 7 * np.sin(angle))


@pytest.mark.parametrize("share, voided", [(0.9, True), (1.1, False)])
def test_a_trace_of_signal_voids(share, voided):
    # a sine of 4 codes in bin 5 holds 4^2 / 2 = 8 code^2; bin 13 holds
    # share x 1e-12 of that, a^2 / 2 = share x 8e-12 code^2. Just past
    # the limit, SNDR = 10 log10(1.1e-12) = -119.59 dB.
    record = 8 + tone(4, 5) + tone(math.sqrt(2 * share * 8e-12), BIN)
    if voided:
        with pytest.raises(spectrum.SpectrumError, match="no power in signal bin 13"):
            spectrum.figures(record)
    else:
        assert spectrum.figures(record)[0] == pytest.approx(-119.586, abs=0.01)


@pytest.mark.parametrize("share, voided", [(0.9, True), (1.1, False)])
def test_a_trace_of_noise_voids(share, voided):
    # the same with the bins swapped: 8 code^2 of signal and share x
    # 8e-12 code^2 in bin 5. Just past the limit, SNDR =
    # 10 log10(1 / 1.1e-12) = +119.59 dB.
    record = 8 + tone(4, BIN) + tone(math.sqrt(2 * share * 8e-12), 5)
    if voided:
        with pytest.raises(spectrum.SpectrumError, match="no noise or distortion power"):
            spectrum.figures(record)
    else:
        assert spectrum.figures(record)[0] == pytest.approx(119.586, abs=0.01)


def test_non_finite_record_voids():
    codes = list(ideal(samples(TT["lsb"]), TT["lsb"]).astype(float))
    codes[3] = math.inf
    with pytest.raises(spectrum.SpectrumError, match="not finite"):
        spectrum.figures(codes)


# ── around the 3.7 bit limit ──────────────────────────────────

@pytest.mark.parametrize("case, held", [("below.txt", False), ("edge.txt", False), ("above.txt", True)])
def test_records_either_side_of_the_limit(capsys, case, held):
    # edge.txt is 7.5e-6 bit under the limit and would print 3.7000
    # if ENOB were rounded
    codes = spectrum.read((CASES / case).read_text())
    expected = enob(fitted_sndr(codes))
    assert abs(expected - 3.7) < 0.001
    status, figures, _ = check(capsys, str(CASES / case))
    assert status == 0
    assert figures["enob_bit"] == pytest.approx(expected, abs=1e-4)
    assert (figures["enob_bit"] >= 3.7) == held


def test_run_folder_from_the_environment(capsys, tmp_path, monkeypatch):
    shutil.copy(CASES / "above.txt", tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status, figures, _ = check(capsys)
    assert status == 0 and figures["enob_bit"] == pytest.approx(3.7001, abs=1e-4)


# ── behavioural flashes in the bench ──────────────────────────

def flash(corner=TT, change=None, stuck=False, extra=""):
    """Ideal behavioural flash at the corner's LSB: comparator k
    compares VINP - VINN with (k - 8) LSB at the rising CLK edge and
    holds its decision for the period. With change, the outputs take
    the decision that long after the edge; stuck holds code 8."""
    thresholds = [(k - 8) * corner["lsb"] for k in range(1, 16)]
    held = {k: int(k <= 8) for k in range(1, 16)} if stuck else None
    return behavioural_flash(thresholds, held, change, corner, extra)


@pytest.mark.parametrize("corner", [TT, SLOW], ids=["tt", "slow"])
def test_ideal_flash_gives_the_ideal_record(tmp_path, corner):
    figures, output = run(DECK, flash(corner), tmp_path, corner, models=False)
    codes = spectrum.read(output)
    expected = ideal(samples(corner["lsb"]), corner["lsb"])
    assert codes == list(expected)
    assert spectrum.figures(codes)[1] == pytest.approx(enob(fitted_sndr(expected)), abs=0.01)
    assert figures["power_mw"] == pytest.approx(1e3 * (10e-6) ** 2 * 10e3, rel=0.01)


@pytest.mark.parametrize("change, shift", [(38.5e-9, 0), (39.5e-9, 1)], ids=["before", "after"])
def test_outputs_are_read_1ns_before_the_edge(tmp_path, change, shift):
    # A decision shown 0.5 ns after the read is seen one sample late,
    # and the record turns by one sample: sample 0 then reads warm-up
    # decision 4, whose sample -1 equals sample 63.
    _, output = run(DECK, flash(TT, change), tmp_path, models=False)
    expected = ideal(samples(TT["lsb"]), TT["lsb"])
    assert spectrum.read(output) == list(np.roll(expected, shift))


def test_stuck_flash_voids_enob(tmp_path, capsys):
    figures, output = run(DECK, flash(stuck=True), tmp_path, models=False)
    assert "power_mw" in figures
    assert set(spectrum.read(output)) == {8}
    status, figures, output = check(capsys, str(tmp_path / "run.out"))
    assert status != 0 and figures == {}
    assert "stuck flash" in output


def test_stopped_transient_voids(tmp_path):
    # a node with no solution after 1 us stops the transient there
    stuck = "bstuck STUCK VSS v = time > 1u ? (v(STUCK) > 0.5 ? 0 : 1) : 0\nrstuck STUCK VSS 1k"
    with pytest.raises(HarnessError):
        run(DECK, flash(extra=stuck), tmp_path, models=False)
    output = (tmp_path / "run.out").read_text()
    assert "fft: transient stopped at" in output
    assert "power_mw" not in output and spectrum.PREFIX not in output


# ── power ─────────────────────────────────────────────────────

def test_power_of_a_resistor_flash(tmp_path):
    loads = {"VDD": 100e3, "VREFP": 200e3, "VREFN": 100e3}
    bias = 100e3
    lines = [f".subckt lisfa_flash4 {PORTS}"]
    lines += [f"r{pin.lower()} {pin} VSS {value}" for pin, value in loads.items()]
    lines.append(f"rbias IBIAS VSS {bias}")
    lines += [f"rout{k} D{k} VSS 1meg" for k in range(1, 16)]
    lines.append(".ends")
    figures, _ = run(DECK, "\n".join(lines) + "\n", tmp_path, models=False)
    volts = {"VDD": TT["vdd"], "VREFP": TT["vrefp"], "VREFN": TT["vrefn"]}
    expected = sum(volts[pin] ** 2 / value for pin, value in loads.items()) + (10e-6) ** 2 * bias
    assert expected == pytest.approx(58.54e-6, rel=1e-3)
    assert figures["power_mw"] == pytest.approx(1e3 * expected, rel=0.01)
