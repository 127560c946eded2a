# ──────────────────────────────────────────────────────────────
# bias.py   tail, load and output common-mode bias of the flash
# ──────────────────────────────────────────────────────────────

from lisfa.layout import blocks
from lisfa.layout.blocks import Band, Block, Resistors
from lisfa.netlist.circuit import Circuit
from lisfa.quantizer import column
from lisfa.quantizer.comparator import check_counts, parallel, series

# IBIAS is sunk by a diode of tail units, so it is also VBN. A mirror
# of tail units draws the load current through a diode of load units,
# which gives VBP; the loads then follow the PMOS threshold.
PORTS = ["IBIAS", "VBP", "VCMO", "VDD", "VSS"]

DEVICES = [
    # device         role        d        g        s      b
    ("bias_diode",   "tail",     "IBIAS", "IBIAS", "VSS", "VSS"),
    ("bias_mirror",  "tail",     "VBP",   "IBIAS", "VSS", "VSS"),
    ("bias_load",    "load",     "VBP",   "VBP",   "VDD", "VDD"),
    ("vcmo_cap",     "gate_cap", "VSS",  "VCMO",  "VSS", "VSS"),
]

# ── output common mode ────────────────────────────────────────
# VCMO is a fixed fraction of VDD from a string of equal res_high_po
# units, because both ends of the window that keeps the loads and the
# input devices saturated rise with the supply. The ratio of equal
# units holds over process and temperature.
DIVIDER = [
    # device          role       from    to     body
    ("divider_top",    "divider", "VDD",  "VCMO", "VSS"),
    ("divider_bottom", "divider", "VCMO", "VSS",  "VSS"),
]


def netlist(name, counts):
    check_counts(counts, [row[0] for row in DEVICES + DIVIDER])
    circuit = Circuit(name, list(PORTS))
    for device, role, *nodes in DEVICES:
        parallel(circuit, device, role, counts[device], nodes)
    for device, role, first, last, body in DIVIDER:
        series(circuit, device, role, counts[device], first, last, body)
    for device, role, nodes in blocks.dummies(FLOORPLAN, circuit):
        circuit.add(device, role, *nodes)
    return circuit


# ── floorplan ─────────────────────────────────────────────────
# The tail-unit diode with its mirror, the divider string and the VCMO
# capacitor share one p+ ring; the load diode sits in the n-well above.
# The mirror stands at the left, under the column places of IBIAS and
# VBP. The diode's single units stand at the diffusion's ends.
FLOORPLAN = [
    Band("p+", "VSS", ((
        Block("mirror", ("dummy bias_mirror bias_diode bias_diode bias_mirror bias_mirror "
                         "bias_diode bias_diode bias_diode dummy",)),
        Resistors("divider", tuple([f"divider_top_{k}" for k in range(6)]
                                   + [f"divider_bottom_{k}" for k in range(13)]), fold=19),
        Block("capacitor", ("vcmo_cap",)),
    ),)),
    Band("n+", "VDD", ((
        Block("load", ("dummy bias_load bias_load bias_load bias_load dummy",)),
    ),)),
]

THROUGH = ["IBIAS", "VBP", "VCMO", "VDD", "VSS"]

# The clocks of the comparators run through on bare trunks, a place
# apart from the bias nets.
NOISY = ["LATCH", "ISOLATE", "EQUALIZEB"]
QUIET = ["IBIAS", "VBP", "VCMO"]


def layout(painter, kit, device_map, counts, name="lisfa_bias"):
    return blocks.draw(painter, kit, device_map, netlist(name, counts), FLOORPLAN, THROUGH, noisy=NOISY,
                       places=column.places("bias", PORTS), quiet=QUIET)
