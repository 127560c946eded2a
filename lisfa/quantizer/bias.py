# ──────────────────────────────────────────────────────────────
# bias.py   tail and load bias from the external current
# ──────────────────────────────────────────────────────────────

from lisfa.netlist.circuit import Circuit
from lisfa.quantizer.comparator import check_counts, parallel

# IBIAS is sunk by a diode of tail units, so it is also VBN. A mirror
# of tail units draws the load current through a diode of load units,
# which gives VBP; the loads then follow the PMOS threshold.
PORTS = ["IBIAS", "VBP", "VDD", "VSS"]

DEVICES = [
    # device         role     d        g        s      b
    ("bias_diode",   "tail",  "IBIAS", "IBIAS", "VSS", "VSS"),
    ("bias_mirror",  "tail",  "VBP",   "IBIAS", "VSS", "VSS"),
    ("bias_load",    "load",  "VBP",   "VBP",   "VDD", "VDD"),
]


def netlist(name, counts):
    check_counts(counts, [row[0] for row in DEVICES])
    circuit = Circuit(name, list(PORTS))
    for device, role, *nodes in DEVICES:
        parallel(circuit, device, role, counts[device], nodes)
    return circuit
