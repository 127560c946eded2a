# ──────────────────────────────────────────────────────────────
# test_benchtime.py   bench runs, cycles and core-minutes
# ──────────────────────────────────────────────────────────────

import os

import pytest

from lisfa.checks import benchtime


def run_folder(root, bench, name, seconds, cycles=None, said=None, unit="cycles"):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    deck, log = folder / "run.sp", folder / "run.log"
    deck.write_text("deck\n")
    log.write_text(said if said is not None else f"ngspice output\n{bench}: {cycles:g} {unit}\n")
    os.utime(deck, (1000.0, 1000.0))
    os.utime(log, (1000.0 + seconds, 1000.0 + seconds))


def fault_log(root, name, text):
    path = root / "faults" / name / "command.log" if not name.startswith("clean-") else root / "faults" / f"{name}.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


# ── hand-made run ─────────────────────────────────────────────
# offset: 2 + 4 + 3 s = 9 s, 3 runs of 30, 32 and 31 transients
# decision: 6 s, 12 transients; benches 15 s = 0.25 core-minutes
# faults: latch 2 runs of 60 s and 90 s (2.5 core-minutes, 62 cycles)
# plus a clean run of 1.5 core-minutes; total 0.25 + 4.0 = 4.25

def hand_made(root):
    run_folder(root, "offset", "tt_sample_1", 2.0, 30, unit="transients")
    run_folder(root, "offset", "tt_sample_2", 4.0, 32, unit="transients")
    run_folder(root, "offset", "ss_hot_sample_1", 3.0, 31, unit="transients")
    run_folder(root, "decision", "ff_hot", 6.0, 12, unit="transients")
    fault_log(root, "latch_half_width", "row offset_mid, missed\n"
              "bench time: offset 2 runs 62 transients 2.50 core-minutes\n")
    fault_log(root, "clean-0a1b2c3d", "bench time: offset 2 runs 61 transients 1.50 core-minutes\n")
    fault_log(root, "ring_missing", "lisfa_comparator: metal 1 closes 4 of 5 rings\n")


def test_sums_of_a_hand_made_run(tmp_path):
    hand_made(tmp_path)
    found = benchtime.runs(tmp_path / "spec")
    assert found["offset"]["tt"] == [(pytest.approx(2.0), 30.0, "transients"), (pytest.approx(4.0), 32.0, "transients")]
    assert benchtime.totals(found["offset"]) == (3, 93.0, "transients", pytest.approx(0.15))
    lines = benchtime.report(found, benchtime.faults(tmp_path / "faults"))
    rows = {line.split()[0]: line.split() for line in lines if line and not line.startswith(" ")}
    assert rows["offset"][1:4] == ["3", "93", "0.15"]
    assert rows["decision"][1:4] == ["1", "12", "0.10"]
    assert rows["faults"][1:4] == ["4", "123", "4.00"]
    assert rows["total"][1] == "4.25"
    assert any(line.split()[:4] == ["ring_missing", "0", "0", "0.00"] and "no bench runs" in line
               for line in lines)


def test_shares_printed_beside_each_bench(tmp_path):
    hand_made(tmp_path)
    lines = benchtime.report(benchtime.runs(tmp_path / "spec"), benchtime.faults(tmp_path / "faults"))
    rows = {line.split()[0]: line.split() for line in lines if line and not line.startswith(" ")}
    assert rows["offset"][4:6] == ["15.0", "4.0"]
    assert rows["decision"][4:6] == ["5.0", "2.0"]
    assert rows["faults"][4:6] == ["15.0", "5.0"]


def test_corner_lines(tmp_path):
    run_folder(tmp_path, "offset", "tt_sample_1", 2.0, 30)
    run_folder(tmp_path, "offset", "tt_sample_2", 5.0, 32)
    run_folder(tmp_path, "offset", "ss_cold_sample_1", 7.0, 31)
    run_folder(tmp_path, "offset", "ss_cold_sample_2", 3.0, 29)
    lines = benchtime.report(benchtime.runs(tmp_path / "spec"))
    corners = {line.split()[1]: line.split() for line in lines[1:3]}
    assert corners["tt"][2:6] == ["2", "62", "3.50", "5.00"]
    assert corners["ss_cold"][2:6] == ["2", "60", "5.00", "7.00"]


def test_summary_read_back(tmp_path):
    run_folder(tmp_path, "thresholds", "ss_cold", 90.0, 46.5)
    run_folder(tmp_path, "thresholds", "tt", 30.0, 49.5)
    lines = benchtime.summary(benchtime.runs(tmp_path / "spec"))
    assert lines == ["bench time: thresholds 2 runs 96 cycles 2.00 core-minutes"]
    fault_log(tmp_path, "one_comparator_high", "\n".join(lines) + "\n")
    assert benchtime.faults(tmp_path / "faults") == {"one_comparator_high": [("thresholds", 2, 96.0, 2.0)]}


def test_runs_of_a_spec_fault_counted(tmp_path):
    # a fault with fails = "spec:dnl" leaves its runs in run/spec
    fault = tmp_path / "faults" / "tap_short_dnl" / "run"
    run_folder(fault, "thresholds", "tt", 120.0, 46.5)
    run_folder(fault, "thresholds", "ss_cold", 180.0, 46.5)
    assert benchtime.faults(tmp_path / "faults") == {"tap_short_dnl": [("thresholds", 2, 93.0, pytest.approx(5.0))]}


def test_spec_fault_run_without_count_refused(tmp_path):
    fault = tmp_path / "faults" / "tap_short_dnl" / "run"
    run_folder(fault, "thresholds", "tt", 120.0, said="ngspice output\n")
    with pytest.raises(benchtime.BenchTimeError, match="no cycle count"):
        benchtime.faults(tmp_path / "faults")


def test_lvs_fault_without_runs_left_out(tmp_path):
    (tmp_path / "faults" / "tap_short_lvs" / "run").mkdir(parents=True)
    assert benchtime.faults(tmp_path / "faults") == {}


# ── unreadable input ─────────────────────────────────────────

def test_missing_folder(tmp_path, capsys):
    assert benchtime.main([str(tmp_path / "absent")]) == 2
    assert "ERROR no bench runs" in capsys.readouterr().out


def test_deck_without_log(tmp_path):
    run_folder(tmp_path, "offset", "tt_sample_1", 2.0, 30)
    (tmp_path / "spec" / "offset" / "tt_sample_1" / "run.log").unlink()
    with pytest.raises(benchtime.BenchTimeError, match="no log"):
        benchtime.runs(tmp_path / "spec")


@pytest.mark.parametrize("said, words", [
    ("ngspice output\n", "no cycle count"),
    ("offset: 30 cycles\noffset: 31 cycles\n", "2 cycle counts"),
    ("offset: thirty cycles\n", "no cycle count"),
    ("decision: 30 cycles\n", "no cycle count"),
])
def test_log_without_one_cycle_count(tmp_path, said, words):
    run_folder(tmp_path, "offset", "tt_sample_1", 2.0, said=said)
    with pytest.raises(benchtime.BenchTimeError, match=words):
        benchtime.runs(tmp_path / "spec")


def test_garbled_fault_summary(tmp_path):
    fault_log(tmp_path, "latch_half_width", "bench time: offset two runs 62 cycles 2.50 core-minutes\n")
    with pytest.raises(benchtime.BenchTimeError, match="can't be read"):
        benchtime.faults(tmp_path / "faults")


def test_fault_summary_error_line(tmp_path):
    fault_log(tmp_path, "latch_half_width", "bench time: ERROR no bench runs in build\n")
    with pytest.raises(benchtime.BenchTimeError, match="can't be read"):
        benchtime.faults(tmp_path / "faults")


def test_main_prints_the_total(tmp_path, capsys):
    hand_made(tmp_path)
    assert benchtime.main([str(tmp_path)]) == 0
    assert "4.25 core-minutes in benches and faults" in capsys.readouterr().out


def test_one_bench_in_two_units(tmp_path):
    run_folder(tmp_path, "offset", "tt_sample_1", 2.0, 30, unit="transients")
    run_folder(tmp_path, "offset", "tt_sample_2", 2.0, 30, unit="cycles")
    with pytest.raises(benchtime.BenchTimeError, match="both cycles and transients"):
        benchtime.totals(benchtime.runs(tmp_path / "spec")["offset"])
