# ──────────────────────────────────────────────────────────────
# ngspice.py   one batch ngspice run in its own folder
# ──────────────────────────────────────────────────────────────

import shutil
import subprocess
from pathlib import Path


class NgspiceError(Exception):
    """ngspice is missing or its run failed."""


def run(folder, name, deck, init=()):
    """Writes NAME.sp in folder, runs it in batch mode there, keeps the
    whole output in NAME.out and returns what ngspice printed. The init
    lines go into the folder's .spiceinit."""
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if init:
        (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise NgspiceError(f"ngspice exited with {result.returncode}; see {folder / f'{name}.out'}")
    return result.stdout
