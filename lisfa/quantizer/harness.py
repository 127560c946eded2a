# ──────────────────────────────────────────────────────────────
# harness.py   runs a bench deck outside sign-off, for tests
# ──────────────────────────────────────────────────────────────

import os
import re
import shutil
import subprocess
from pathlib import Path

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

# The tt corner of the locked SKY130 limits
TT = {"process": "tt", "temp": 27, "vdd": 1.80, "lsb": 0.0875, "vcm": 1.10, "vrefn": 0.75, "vrefp": 1.45,
      "fclk": 25e6}


class HarnessError(Exception):
    """A deck could not be run or printed nothing to read."""


def assemble(deck, cells, corner=TT, models=True):
    """The deck with the corner's models and parameters and the cells
    in place of its title line, as sign-off would run it."""
    lines = Path(deck).read_text().splitlines()
    header = [lines[0]]
    if models:
        root = os.environ.get("PDK_ROOT", "/opt/pdk")
        header.append(f".lib {root}/{LIBRARY} {corner['process']}")
    header.append(f".temp {corner['temp']}")
    for name in ("vdd", "lsb", "vcm", "vrefn", "vrefp", "fclk"):
        header.append(f".param {name}={corner[name]}")
    header.append(cells)
    return "\n".join(header + lines[1:]) + "\n"


def run(deck, cells, folder, corner=TT, models=True):
    """Figures printed as 'name = number', and the whole output."""
    if shutil.which("ngspice") is None:
        raise HarnessError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(assemble(deck, cells, corner, models))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode:
        raise HarnessError(f"ngspice exited with {result.returncode}; see {folder / 'run.log'}")
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.M)}
    return figures, output
