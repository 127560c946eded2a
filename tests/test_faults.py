# ──────────────────────────────────────────────────────────────
# test_faults.py   planted test bugs still apply to the tree
# ──────────────────────────────────────────────────────────────

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_patch_applies(patch):
    # signoff applies each fault's patch to a copy of the project; a
    # patch that no longer applies leaves its fault unjudged
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    found = subprocess.run(["patch", "--dry-run", "--batch", "-p1", "-i", str(patch)], cwd=ROOT,
                           capture_output=True, text=True)
    assert found.returncode == 0, found.stdout + found.stderr


def test_stale_patch_refused(tmp_path):
    stale = tmp_path / "stale.patch"
    text = PATCHES[0].read_text().replace("latch_input_n latch_input_p dummy\",)", "latch_input_q dummy\",)", 1)
    stale.write_text(text)
    found = subprocess.run(["patch", "--dry-run", "--batch", "-p1", "-i", str(stale)], cwd=ROOT,
                           capture_output=True, text=True)
    assert found.returncode != 0


def test_patch_tool_present():
    assert shutil.which("patch"), "the patch command is missing"
