# ──────────────────────────────────────────────────────────────
# netlist   SPICE through hdl21, or the plain writer
# ──────────────────────────────────────────────────────────────

import importlib

from lisfa.netlist import spice


def load():
    """The hdl21 path, or the plain writer where hdl21 is missing."""
    try:
        return importlib.import_module("lisfa.netlist.hdl")
    except ImportError:
        return spice


def write(circuit, device_map, kit):
    """Netlist text of a circuit: hdl21 where it imports, else plain SPICE."""
    return load().write(circuit, device_map, kit)
