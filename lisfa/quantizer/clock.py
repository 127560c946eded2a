# ──────────────────────────────────────────────────────────────
# clock.py   latch, isolation and equalising clocks of the flash
# ──────────────────────────────────────────────────────────────

from lisfa.layout import blocks
from lisfa.layout.blocks import Band, Block, Resistors
from lisfa.netlist.circuit import Circuit
from lisfa.quantizer import column
from lisfa.quantizer.comparator import series

PORTS = ["CLK", "LATCH", "ISOLATE", "EQUALIZEB", "VDD", "VSS"]

# ── phases ────────────────────────────────────────────────────
# LATCH follows CLK after eight inversions. ISOLATE rises two gates
# after CLK and falls twelve gates after it, so the switches open
# four gates before the StrongARM tail turns on and close three gates
# after its reset, which leaves room for the skew of the clock lines.
# EQUALIZEB is low from two gates after the falling edge until an RC
# copy of CLK crosses the threshold of a logic inverter, 7.5 to 12.1 ns
# later over the corners in the extracted flash, which covers the 5 ns
# input ramp. A PMOS on K1 charges the copy to VDD while CLK is high,
# so the delay does not follow the length of the high phase.
DEVICES = [
    # device          role       d            g          s       b      units
    ("stage_1_n",     "logic_n", "K1",        "CLK",     "VSS",  "VSS",  3),
    ("stage_1_p",     "logic_p", "K1",        "CLK",     "VDD",  "VDD",  6),
    ("stage_2_n",     "logic_n", "K2",        "K1",      "VSS",  "VSS",  1),
    ("stage_2_p",     "logic_p", "K2",        "K1",      "VDD",  "VDD",  2),
    ("stage_3_n",     "logic_n", "K3",        "K2",      "VSS",  "VSS",  1),
    ("stage_3_p",     "logic_p", "K3",        "K2",      "VDD",  "VDD",  2),
    ("stage_4_n",     "logic_n", "K4",        "K3",      "VSS",  "VSS",  1),
    ("stage_4_p",     "logic_p", "K4",        "K3",      "VDD",  "VDD",  2),
    ("stage_5_n",     "logic_n", "K5",        "K4",      "VSS",  "VSS",  1),
    ("stage_5_p",     "logic_p", "K5",        "K4",      "VDD",  "VDD",  2),
    ("stage_6_n",     "logic_n", "K6",        "K5",      "VSS",  "VSS",  1),
    ("stage_6_p",     "logic_p", "K6",        "K5",      "VDD",  "VDD",  2),
    ("stage_7_n",     "logic_n", "K7",        "K6",      "VSS",  "VSS",  2),
    ("stage_7_p",     "logic_p", "K7",        "K6",      "VDD",  "VDD",  4),
    ("latch_n",       "logic_n", "LATCH",     "K7",      "VSS",  "VSS",  8),
    ("latch_p",       "logic_p", "LATCH",     "K7",      "VDD",  "VDD", 16),
    ("stage_9_n",     "logic_n", "K9",        "LATCH",   "VSS",  "VSS",  1),
    ("stage_9_p",     "logic_p", "K9",        "LATCH",   "VDD",  "VDD",  2),
    ("stage_10_n",    "logic_n", "K10",       "K9",      "VSS",  "VSS",  1),
    ("stage_10_p",    "logic_p", "K10",       "K9",      "VDD",  "VDD",  2),
    ("stage_11_n",    "logic_n", "K11",       "K10",     "VSS",  "VSS",  1),
    ("stage_11_p",    "logic_p", "K11",       "K10",     "VDD",  "VDD",  2),
    ("isolate_pa",    "logic_p", "ISOLATE",   "K1",      "VDD",  "VDD",  4),
    ("isolate_pb",    "logic_p", "ISOLATE",   "K11",     "VDD",  "VDD",  4),
    ("isolate_na",    "logic_n", "ISOLATE",   "K1",      "IX",   "VSS",  4),
    ("isolate_nb",    "logic_n", "IX",        "K11",     "VSS",  "VSS",  4),
    ("delay_cap",     "gate_cap", "VSS",      "DA",      "VSS",  "VSS",  1),
    ("delay_reset",   "logic_p", "DA",        "K1",      "VDD",  "VDD",  1),
    ("delay_1_n",     "logic_n", "DB",        "DA",      "VSS",  "VSS",  1),
    ("delay_1_p",     "logic_p", "DB",        "DA",      "VDD",  "VDD",  2),
    ("delay_2_n",     "logic_n", "DS",        "DB",      "VSS",  "VSS",  1),
    ("delay_2_p",     "logic_p", "DS",        "DB",      "VDD",  "VDD",  2),
    ("equalize_pa",   "logic_p", "EQUALIZEB", "K1",      "VDD",  "VDD",  4),
    ("equalize_pb",   "logic_p", "EQUALIZEB", "DS",      "VDD",  "VDD",  4),
    ("equalize_na",   "logic_n", "EQUALIZEB", "K1",      "EX",   "VSS",  4),
    ("equalize_nb",   "logic_n", "EX",        "DS",      "VSS",  "VSS",  4),
]

# RC from K2, in series units
DELAY = ("delay", "delay", "K2", "DA", "VSS", 1)


def netlist(name):
    circuit = Circuit(name, list(PORTS))
    for device, role, d, g, s, b, units in DEVICES:
        circuit.add(device, role, d, g, s, b, count=units)
    device, role, first, last, body, units = DELAY
    series(circuit, device, role, units, first, last, body)
    for device, role, nodes in blocks.dummies(FLOORPLAN, circuit):
        circuit.add(device, role, *nodes)
    return circuit


# ── floorplan ─────────────────────────────────────────────────
# One p+ ring holds the RC resistor with the delay inverter's NMOS
# beside it, and above them the logic NMOS; the n+ ring holds the PMOS. Each
# NMOS block sits under the PMOS block of the same gates, left to right
# the isolation gate, the equalising gate, the latch driver, the chain
# and the delay inverter, so that one trunk reaches the tracks of a net
# in both rings and the phases meet their column places. Each row lists
# one finger per device unit; | starts a new diffusion.
FLOORPLAN = [
    Band("p+", "VSS", (
        (Resistors("delay", ("delay_0",), fold=1),
         Block("delay_n", ("delay_1_n",))),
        (Block("isolate_n", ("stage_11_n isolate_nb isolate_na isolate_na isolate_nb "
                             "isolate_nb isolate_na isolate_na isolate_nb",)),
         Block("equalize_n", ("delay_2_n equalize_nb equalize_na equalize_na equalize_nb "
                              "equalize_nb equalize_na equalize_na equalize_nb",)),
         Block("latch_n", ("stage_6_n stage_7_n stage_7_n " + "latch_n " * 8 + "| stage_9_n stage_10_n",)),
         Block("chain_n", ("stage_2_n stage_1_n stage_1_n stage_1_n | stage_3_n stage_4_n | stage_5_n",)),
         Block("delay_cap", ("delay_cap",))),
    )),
    Band("n+", "VDD", (
        (Block("isolate_p", ("stage_11_p stage_11_p isolate_pa isolate_pb isolate_pb isolate_pa "
                             "isolate_pa isolate_pb isolate_pb isolate_pa",)),
         Block("equalize_p", ("delay_2_p delay_2_p equalize_pa equalize_pb equalize_pb equalize_pa "
                              "equalize_pa equalize_pb equalize_pb equalize_pa",)),
         Block("latch_p", ("stage_6_p stage_6_p " + "stage_7_p " * 4 + "latch_p " * 16
                           + "stage_9_p stage_9_p stage_10_p stage_10_p",)),
         Block("chain_p", ("stage_1_p " * 6 + "stage_2_p stage_2_p stage_3_p stage_3_p "
                           "stage_4_p stage_4_p stage_5_p stage_5_p",)),
         Block("delay_p", ("delay_reset delay_1_p delay_1_p",))),
    )),
]

# Nets that run the full height, so that the clock abuts a column
THROUGH = ["CLK", "LATCH", "ISOLATE", "EQUALIZEB", "VDD", "VSS"]

# The bias nets of the comparators run through on bare trunks, a place
# apart from every net that switches here.
NOISY = ["CLK", "LATCH", "ISOLATE", "EQUALIZEB", "IX", "EX", "DA", "DB", "DS"] + [f"K{k}" for k in (1, 2, 3, 4, 5, 6, 7, 9, 10, 11)]
QUIET = ["VBN", "VBP", "VCMO"]


def layout(painter, kit, device_map, counts, name="lisfa_clock"):
    return blocks.draw(painter, kit, device_map, netlist(name), FLOORPLAN, THROUGH, noisy=NOISY,
                       places=column.places("clock", PORTS), quiet=QUIET)
