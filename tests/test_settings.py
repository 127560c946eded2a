# ──────────────────────────────────────────────────────────────
# test_settings.py   figures under two simulator settings
# ──────────────────────────────────────────────────────────────

import pytest

from lisfa.checks import settings

CODES = [8, 10, 12, 13, 14, 13, 12, 10, 8, 6, 4, 3, 2, 3, 4, 6] * 4


def write(root, run, text):
    log = root / run / "run.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)


def record(codes):
    return "".join(f"fft: sample {n} code {code}\n" for n, code in enumerate(codes))


def compare(tmp_path, before, after, run="offset/tt_sample_1"):
    write(tmp_path / "reference", run, before)
    write(tmp_path / "chosen", run, after)
    return settings.main([str(tmp_path / "reference"), str(tmp_path / "chosen")])


# ── tolerances ────────────────────────────────────────────────

@pytest.mark.parametrize("before, after, status", [
    ("mid_mv = 1.0\n", "mid_mv = 1.0999\n", 0),
    ("mid_mv = 1.0\n", "mid_mv = 1.1001\n", 1),
    ("mid_mv = 1.1001\n", "mid_mv = 1.0\n", 1),
    ("top_mv = -3.0\n", "top_mv = -3.1001\n", 1),
    ("tap_mv = 2.0\n", "tap_mv = 2.0999\n", 0),
    ("tap_mv = 2.1001\n", "tap_mv = 2.0\n", 1),
    ("t5_mv = -261.8\n", "t5_mv = -261.6001\n", 0),
    ("t5_mv = -261.8\n", "t5_mv = -261.5999\n", 1),
    ("t15_mv = 613.2\n", "t15_mv = 612.9999\n", 1),
])
def test_absolute_tolerances(tmp_path, before, after, status):
    assert compare(tmp_path, before, after) == status


@pytest.mark.parametrize("before, after, status", [
    ("decision_ns = 1.0\n", "decision_ns = 1.0199\n", 0),
    ("decision_ns = 1.0\n", "decision_ns = 1.0201\n", 1),
    ("decision_ns = 1.0201\n", "decision_ns = 1.0\n", 0),
    ("decision_ns = 1.0\n", "decision_ns = 0.9799\n", 1),
])
def test_decision_within_two_percent_of_the_reference(tmp_path, before, after, status):
    assert compare(tmp_path, before, after, "decision/tt") == status


def test_fft_codes_identical(tmp_path):
    assert compare(tmp_path, record(CODES), record(CODES), "fft/tt") == 0


@pytest.mark.parametrize("index", [0, 63])
def test_one_fft_code_changed(tmp_path, capsys, index):
    changed = list(CODES)
    changed[index] += 1
    assert compare(tmp_path, record(CODES), record(changed), "fft/tt") == 1
    assert "fft codes" in capsys.readouterr().out


def test_worst_of_several_runs(tmp_path):
    write(tmp_path / "reference", "offset/tt_sample_1", "mid_mv = 1.0\ntop_mv = 2.0\n")
    write(tmp_path / "chosen", "offset/tt_sample_1", "mid_mv = 1.05\ntop_mv = 2.0\n")
    write(tmp_path / "reference", "offset/tt_sample_2", "mid_mv = -4.0\ntop_mv = -3.0\n")
    write(tmp_path / "chosen", "offset/tt_sample_2", "mid_mv = -4.0\ntop_mv = -3.2\n")
    rows = settings.differences(settings.runs(tmp_path / "reference"), settings.runs(tmp_path / "chosen"))
    failed = [(run, name) for run, name, *_, held in rows if not held]
    assert failed == [("offset/tt_sample_2", "top_mv")]


# ── unreadable input ─────────────────────────────────────────

def test_missing_run(tmp_path, capsys):
    write(tmp_path / "reference", "offset/tt_sample_1", "mid_mv = 1.0\n")
    write(tmp_path / "reference", "offset/tt_sample_2", "mid_mv = 1.0\n")
    write(tmp_path / "chosen", "offset/tt_sample_1", "mid_mv = 1.0\n")
    assert settings.main([str(tmp_path / "reference"), str(tmp_path / "chosen")]) == 2
    assert "tt_sample_2" in capsys.readouterr().out


@pytest.mark.parametrize("before, after, words", [
    ("mid_mv = 1.0\ntop_mv = 2.0\n", "mid_mv = 1.0\n", "one setting only"),
    ("mid_mv = 1.0\n", "mid_mv = nan\n", "one setting only"),
    ("mid_mv = 1.0\nmid_mv = 1.2\n", "mid_mv = 1.0\n", "twice"),
    ("offset: run voided\n", "offset: run voided\n", "no figure"),
    (record(CODES), record(CODES[:63]), "not 64 samples"),
    (record(CODES), record(CODES).replace("code 13", "code x"), "no whole number"),
])
def test_unreadable_or_unpaired(tmp_path, capsys, before, after, words):
    assert compare(tmp_path, before, after) == 2
    assert words in capsys.readouterr().out


def test_no_runs(tmp_path, capsys):
    (tmp_path / "reference").mkdir()
    (tmp_path / "chosen").mkdir()
    assert settings.main([str(tmp_path / "reference"), str(tmp_path / "chosen")]) == 2
    assert "no runs" in capsys.readouterr().out


# ── decision cases ────────────────────────────────────────────

WRONG = "decision: case 1 sign -1 wrong or missing\n"


@pytest.mark.parametrize("before, after, status", [
    ("decision: case 0 sign 1 delay 1.0 ns\n" + WRONG, "decision: case 0 sign 1 delay 1.0199 ns\n" + WRONG, 0),
    ("decision: case 0 sign 1 delay 1.0 ns\n" + WRONG, "decision: case 0 sign 1 delay 1.0201 ns\n" + WRONG, 1),
    ("decision: case 1 sign -1 delay 1.0 ns\n", WRONG, 1),
    (WRONG, "decision: case 1 sign -1 delay 1.0 ns\n", 1),
])
def test_each_decision_case(tmp_path, before, after, status):
    assert compare(tmp_path, before, after, "decision/tt") == status


def test_decision_case_printed_twice(tmp_path, capsys):
    assert compare(tmp_path, WRONG + WRONG, WRONG, "decision/tt") == 2
    assert "twice" in capsys.readouterr().out
