# ──────────────────────────────────────────────────────────────
# test_benchtime.py   bench run times from the run folders
# ──────────────────────────────────────────────────────────────

import os

import pytest

from lisfa.checks import benchtime


def run_folder(root, bench, name, seconds):
    folder = root / bench / name
    folder.mkdir(parents=True)
    deck, log = folder / "run.sp", folder / "run.log"
    deck.write_text("deck\n")
    log.write_text("log\n")
    os.utime(deck, (1000.0, 1000.0))
    os.utime(log, (1000.0 + seconds, 1000.0 + seconds))


def test_times_by_corner(tmp_path):
    run_folder(tmp_path, "offset", "tt_sample_1", 2.0)
    run_folder(tmp_path, "offset", "tt_sample_2", 4.0)
    run_folder(tmp_path, "offset", "ss_cold_sample_1", 3.0)
    run_folder(tmp_path, "decision", "ff_hot", 6.0)
    found = benchtime.runs(tmp_path)
    assert found["offset"]["tt"] == pytest.approx([2.0, 4.0])
    assert found["offset"]["ss_cold"] == pytest.approx([3.0])
    lines = benchtime.report(found)
    assert any(line.split()[:3] == ["offset", "tt", "2"] and "3.00" in line for line in lines)
    assert any("0.15 core-minutes, share 6.0" in line for line in lines)


def test_longest_run(tmp_path):
    run_folder(tmp_path, "offset", "tt_sample_1", 2.0)
    run_folder(tmp_path, "offset", "tt_sample_2", 5.0)
    run_folder(tmp_path, "offset", "ss_cold_sample_1", 7.0)
    run_folder(tmp_path, "offset", "ss_cold_sample_2", 3.0)
    longest = {line.split()[1]: line.split()[4] for line in benchtime.report(benchtime.runs(tmp_path))[1:]}
    assert longest["tt"] == "5.00"
    assert longest["ss_cold"] == "7.00"


def test_missing_folder(tmp_path, capsys):
    assert benchtime.main([str(tmp_path / "absent")]) == 2
    assert "ERROR no bench runs" in capsys.readouterr().out


def test_deck_without_log(tmp_path):
    run_folder(tmp_path, "offset", "tt_sample_1", 2.0)
    (tmp_path / "offset" / "tt_sample_1" / "run.log").unlink()
    with pytest.raises(benchtime.BenchTimeError, match="no log"):
        benchtime.runs(tmp_path)
