# ──────────────────────────────────────────────────────────────
# harness.py   runs a bench deck outside sign-off, for tests
# ──────────────────────────────────────────────────────────────

import re
from pathlib import Path

from lisfa import ngspice
from lisfa.kits import sky130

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
        header.append(sky130.corner_library(corner["process"], corner.get("res", "typical"), corner.get("cap", "typical")))
    header.append(f".temp {corner['temp']}")
    for name in ("vdd", "lsb", "vcm", "vrefn", "vrefp", "fclk"):
        header.append(f".param {name}={corner[name]}")
    header.append(cells)
    return "\n".join(header + lines[1:]) + "\n"


def with_wiring(text, capacitance, cell="lisfa_comparator"):
    """The netlist with a capacitor from each preamplifier output to VSS
    inside the named subcircuit, for the loaded runs only."""
    start = text.find(f".SUBCKT {cell}")
    end = text.find(".ENDS", start)
    if start < 0 or end < 0:
        raise HarnessError(f"no subcircuit {cell} in the netlist")
    added = f"cwiring_p OUTP VSS {capacitance:.4g}\ncwiring_n OUTN VSS {capacitance:.4g}\n"
    return text[:end] + added + text[end:]


def run(deck, cells, folder, corner=TT, models=True):
    """Figures printed as 'name = number', and what ngspice printed."""
    try:
        output = ngspice.run(folder, "run", assemble(deck, cells, corner, models))
    except ngspice.NgspiceError as error:
        raise HarnessError(str(error))
    figures = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", output, re.M)}
    return figures, output
