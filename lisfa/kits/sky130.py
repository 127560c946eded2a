# ──────────────────────────────────────────────────────────────
# sky130.py   SKY130 layer map, rules and MOS drawing
# ──────────────────────────────────────────────────────────────

import os
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from lisfa.errors import GeneratorError
from lisfa.layout.geometry import nm, centres, rect

NAME = "sky130"

# ── layer map ─────────────────────────────────────────────────

LAYER_NAMES = {
    "nwell":    "nwell.drawing",
    "diff":     "diff.drawing",
    "tap":      "tap.drawing",
    "poly":     "poly.drawing",
    "poly_res": "poly.res",
    "rpm":      "rpm.drawing",
    "licon":    "licon1.drawing",
    "npc":      "npc.drawing",
    "nsdm":     "nsdm.drawing",
    "psdm":     "psdm.drawing",
    "li":       "li1.drawing",
    "mcon":     "mcon.drawing",
    "met1":     "met1.drawing",
    "met1_pin": "met1.pin",
    "met1_txt": "met1.label",
    "via":      "via.drawing",
    "met2":     "met2.drawing",
    "via2":     "via2.drawing",
    "met3":     "met3.drawing",
    "met3_pin": "met3.pin",
    "met3_txt": "met3.label",
    "via3":     "via3.drawing",
    "met4":     "met4.drawing",
    "met4_pin": "met4.pin",
    "met4_txt": "met4.label",
    "lvtn":     "lvtn.drawing",
}


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"


def layer_file():
    return kit_root() / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def model_library():
    """ngspice library of the kit's models, by process corner."""
    return kit_root() / "libs.tech" / "combined" / "sky130.lib.spice"


def corner_library(process, res="typical", cap="typical", mismatch=False):
    """The kit's model files for a process corner with its resistor and
    capacitor corners, as the sign-off runs include them; the plain
    .lib sections of the kit keep res and cap typical."""
    folder = model_library().parent
    nominal = {"typical": "nom", "high": "high", "low": "low"}
    lines = [f".param MC_MM_SWITCH={1 if mismatch else 0}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {folder}/continuous/parameters_fet_{process}.spice",
             f".include {folder}/continuous/parameters_res_{nominal[res]}.spice",
             f".include {folder}/continuous/parameters_cap_{nominal[cap]}.spice"]
    lines += [f".include {folder}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {folder}/corners/{process}.spice",
              f".include {folder}/corners/{process}/specialized_cells.spice",
              f".include {folder}/rescap/res_{res}__cap_{cap}.spice",
              f".include {folder}/rescap/res_{res}__cap_{cap}__lin.spice"]
    return "\n".join(lines)


def read_layer_map(path=None):
    """Layer and datatype of each name used here, from the kit's .lyp."""
    path = Path(path) if path else layer_file()
    if not path.is_file():
        raise GeneratorError(f"sky130 layer file not found: {path}")
    text = path.read_text()
    found = {}
    for name, layer, datatype in re.findall(r"<name>\s*([\w.]+)\s*-\s*(\d+)/(\d+)\s*</name>", text):
        found[name] = (int(layer), int(datatype))
    layers = {}
    for key, name in LAYER_NAMES.items():
        if name not in found:
            raise GeneratorError(f"sky130 layer {name} missing from {path}")
        layers[key] = found[name]
    return layers


# ── design rules (um) ─────────────────────────────────────────

RULES = {
    "min_w":                   0.42,
    "min_l":                   0.15,
    "poly_spacing":            0.21,
    "poly_endcap":             0.13,
    "licon_size":              0.17,
    "licon_spacing":           0.17,
    "licon_gate_spacing":      0.055,
    "licon_diff_enclosure":    0.06,
    "licon_poly_enclosure":    0.05,
    "licon_poly_end":          0.08,
    "licon_tap_enclosure":     0.12,
    "poly_licon_diff_spacing": 0.19,
    "npc_licon_enclosure":     0.10,
    "npc_gate_spacing":        0.09,
    "li_width":                0.17,
    "li_spacing":              0.17,
    "li_licon_end":            0.08,
    "mcon_size":               0.17,
    "mcon_spacing":            0.19,
    "met1_mcon_enclosure":     0.03,
    "met1_mcon_end":           0.06,
    "met1_width":              0.14,
    "met1_spacing":            0.14,
    "via_size":                0.15,
    "met1_via_enclosure":      0.055,
    "met1_via_end":            0.085,
    "met2_via_enclosure":      0.055,
    "met2_via_end":            0.085,
    "met2_width":              0.14,
    "met2_spacing":            0.14,
    "via2_size":               0.20,
    "via2_spacing":            0.20,
    "met2_via2_enclosure":     0.04,
    "met2_via2_end":           0.085,
    "met3_via2_enclosure":     0.065,
    "met3_via2_end":           0.085,
    "met3_width":              0.30,
    "met3_spacing":            0.30,
    "via3_size":               0.20,
    "met3_via3_enclosure":     0.06,
    "met3_via3_end":           0.09,
    "met4_via3_enclosure":     0.065,
    "met4_via3_end":           0.085,
    "met4_width":              0.30,
    "met4_spacing":            0.30,
    "lvtn_width":              0.38,
    "lvtn_spacing":            0.38,
    "lvtn_gate_enclosure":     0.18,
    "lvtn_fet_spacing":        0.415,
    "implant_enclosure":       0.125,
    "implant_width":           0.38,
    "nwell_enclosure":         0.18,
    "tap_diff_spacing":        0.27,
    "res_head":                2.16,
    "res_slot_width":          0.19,
    "res_slot_length":         2.00,
    "res_slot_spacing":        0.35,
    "res_slot_enclosure":      0.08,
    "res_spacing":             0.21,
    "res_diff_spacing":        0.48,
    "rpm_enclosure":           0.20,
    "npc_res_enclosure":       0.095,
}

# Drawing choices that sit above the minimum rules
SD_WIDTH      = 0.34     # contacted source or drain between gates
LICON_PITCH   = 0.34
MCON_PITCH    = 0.36
SD_METAL      = 0.26     # met1 column over a source or drain, takes via1
PAD_GAP       = 0.20     # diffusion edge to gate pad
PAD_HEIGHT    = 0.33     # poly pad, licon plus 0.08 above and below
RING_WIDTH    = 0.41     # tap band, licon plus 0.12 each side
RING_PITCH    = 0.36     # licon and mcon pitch along a ring
SLOT_SPACING  = 0.52     # between res_high_po contact slots
RES_GAP       = 0.50     # between resistor bodies
LEVEL_PITCH   = 0.50     # between stacked gate pads, pad height plus li spacing


# ── device map ────────────────────────────────────────────────

@dataclass(frozen=True)
class Unit:
    kind: str     # nmos, pmos or rhigh
    w:    float   # um, one finger or one resistor body
    l:    float   # um


MODELS = {
    "nmos":     {"spice": "sky130_fd_pr__nfet_01v8",     "hdl21": "NMOS_1p8V_STD", "implant": "nsdm", "min_l": 0.15},
    "pmos":     {"spice": "sky130_fd_pr__pfet_01v8",     "hdl21": "PMOS_1p8V_STD", "implant": "psdm", "min_l": 0.15},
    "nmos_lvt": {"spice": "sky130_fd_pr__nfet_01v8_lvt", "hdl21": "NMOS_1p8V_LOW", "implant": "nsdm", "min_l": 0.15},
    "pmos_lvt": {"spice": "sky130_fd_pr__pfet_01v8_lvt", "hdl21": "PMOS_1p8V_LOW", "implant": "psdm", "min_l": 0.35},
}

# Low-threshold kinds get the lvtn marker around their row
DRAWN = ("nmos", "pmos", "nmos_lvt", "pmos_lvt")
LOW_THRESHOLD = ("nmos_lvt", "pmos_lvt")

# res_high_po comes in these body widths only, one model each
RESISTOR_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
RESISTOR_MIN_L  = 0.50


# Unit geometry of each role; the sizing code adds the comparator's
DEVICE_MAP = {
    "test_pair_nmos":   Unit("nmos", 1.0, 0.5),
    "test_pair_pmos":   Unit("pmos", 2.0, 0.5),
    "test_pair_least":  Unit("nmos", 0.42, 0.15),
    "test_pair_long":   Unit("pmos", 5.0, 2.0),
    "test_mirror_nmos": Unit("nmos", 2.0, 1.0),
    "test_mirror_pmos": Unit("pmos", 2.0, 1.0),
    "test_latch_nmos":  Unit("nmos", 1.0, 0.15),
    "test_latch_pmos":  Unit("pmos", 1.0, 0.15),
    "ladder_segment":   Unit("rhigh", 2.85, 3.13),
}


def is_resistor(unit):
    return unit.kind == "rhigh"


def terminals(unit):
    return 3 if is_resistor(unit) else 4


def check_unit(unit):
    if is_resistor(unit):
        least = min(RESISTOR_WIDTHS)
        if unit.w < least:
            raise GeneratorError(f"res_high_po width {unit.w} um is below the sky130 minimum of {least} um")
        if unit.w not in RESISTOR_WIDTHS:
            raise GeneratorError(f"res_high_po width {unit.w} um is not one of the kit's widths "
                                 f"{', '.join(map(str, RESISTOR_WIDTHS))}")
        if unit.l < RESISTOR_MIN_L - 1e-9:
            raise GeneratorError(f"res_high_po length {unit.l} um is below {RESISTOR_MIN_L} um")
        if abs(round(unit.l * 200) - unit.l * 200) > 1e-6:
            raise GeneratorError(f"length {unit.l} um is off the 5 nm grid")
        return
    if unit.kind not in MODELS:
        raise GeneratorError(f"sky130 has no device kind {unit.kind!r}")
    if unit.w < RULES["min_w"] - 1e-9:
        raise GeneratorError(f"width {unit.w} um is below the sky130 minimum of {RULES['min_w']} um (min_w)")
    least = max(RULES["min_l"], MODELS[unit.kind]["min_l"])
    if unit.l < least - 1e-9:
        raise GeneratorError(f"length {unit.l} um is below the sky130 minimum of {least} um for {unit.kind} (min_l)")
    for value, name in ((unit.w, "width"), (unit.l, "length")):
        if abs(round(value * 200) - value * 200) > 1e-6:
            raise GeneratorError(f"{name} {value} um is off the 5 nm grid")


def spice_model(unit):
    if is_resistor(unit):
        return f"sky130_fd_pr__res_high_po_{RESISTOR_WIDTHS[unit.w]}"
    return MODELS[unit.kind]["spice"]


def hdl21_model(unit):
    return MODELS[unit.kind]["hdl21"]


def diffusion(unit):
    """Source and drain geometry of one finger as the rows draw it: each
    contacted region of SD_WIDTH is shared by the two gates beside it."""
    half = SD_WIDTH / 2
    area = f"{unit.w * half:.6g}"
    perimeter = f"{unit.w + SD_WIDTH:.6g}"
    return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}


def hdl21_multiplied(params, unit):
    """Kit MOS parameters with m set equal to mult, which sets the
    current, and the drawn source and drain geometry."""
    from dataclasses import replace
    import hdl21
    geometry = {key: hdl21.Literal(value) for key, value in diffusion(unit).items()}
    return replace(params, m=params.mult, ad=geometry["ad"], As=geometry["as"], pd=geometry["pd"],
                   ps=geometry["ps"])


def hdl21_resistor(unit, length):
    """The kit's hdl21 module call of a res_high_po body."""
    import sky130_hdl21
    module = getattr(sky130_hdl21.primitives, f"PP_PREC_{RESISTOR_WIDTHS[unit.w]}")
    return module(sky130_hdl21.Sky130PrecResParams(l=length))


# ── MOS row drawing ───────────────────────────────────────────

@dataclass
class MosRow:
    diff:      kdb.Box      # diffusion, nm
    regions:   list         # x centre of each source or drain, nm
    fingers:   list         # x centre of each gate finger, nm
    pad_top:   tuple        # y range of top gate pads, nm
    pad_bottom: tuple       # y range of bottom gate pads, nm
    mcon_y:    list         # y centres of mcons in each column, nm
    extent:    kdb.Box      # everything drawn, nm
    levels:    dict = None  # (side, level) -> y range of that pad level, nm


def row_width(unit, fingers):
    """Diffusion length of a row of fingers, nm."""
    return nm(SD_WIDTH) * (fingers + 1) + nm(unit.l) * fingers


def pad_range(unit, y0, side, level):
    """y range of the gate pads of one level on one side, nm."""
    w, gap, height = nm(unit.w), nm(PAD_GAP), nm(PAD_HEIGHT)
    step = level * nm(LEVEL_PITCH)
    if side == "top":
        return (y0 + w + gap + step, y0 + w + gap + step + height)
    return (y0 - gap - step - height, y0 - gap - step)


def draw_mos_row(painter, unit, x0, y0, pads, contacts=None, levels=None):
    """One diffusion strip of len(pads) gate fingers. pads[i] is 'top' or
    'bottom': the side on which finger i gets its poly contact, and
    levels[i] how many pad pitches further out, so that each gate net of
    a side has a strap of its own. Every source and drain is contacted
    unless contacts says otherwise, which leaves the node between two
    stacked gates bare. Returns the geometry for routing."""
    check_unit(unit)
    if unit.kind not in DRAWN:
        raise GeneratorError(f"the row drawing has no {unit.kind} yet")
    r = RULES
    fingers = len(pads)
    if fingers < 1:
        raise GeneratorError("a MOS row needs at least one finger")
    put = painter.box

    w, l, sd = nm(unit.w), nm(unit.l), nm(SD_WIDTH)
    pitch = l + sd
    length = row_width(unit, fingers)
    diff = kdb.Box(x0, y0, x0 + length, y0 + w)
    put("diff", diff)

    # implant, well and threshold marker
    enclosure = nm(r["implant_enclosure"])
    put(MODELS[unit.kind]["implant"], diff.enlarged(enclosure, enclosure))
    if unit.kind.startswith("pmos"):
        well = nm(r["nwell_enclosure"])
        put("nwell", diff.enlarged(well, well))
    if unit.kind in LOW_THRESHOLD:
        marker = nm(r["lvtn_gate_enclosure"])
        put("lvtn", diff.enlarged(marker, marker))

    # source and drain columns
    licon, mcon = nm(r["licon_size"]), nm(r["mcon_size"])
    regions = [x0 + sd // 2 + i * pitch for i in range(fingers + 1)]
    contacts = contacts if contacts is not None else [True] * len(regions)
    if len(contacts) != len(regions):
        raise GeneratorError("a MOS row needs one contact flag for each source and drain")
    licon_y = centres(y0, y0 + w, licon, nm(LICON_PITCH), nm(r["li_licon_end"]))
    mcon_y = centres(y0, y0 + w, mcon, nm(MCON_PITCH), nm(r["met1_mcon_end"]))
    if not licon_y or not mcon_y:
        raise GeneratorError(f"width {unit.w} um leaves no room for a contact")
    for xc, contacted in zip(regions, contacts):
        if not contacted:
            continue
        for yc in licon_y:
            put("licon", rect(xc, yc, licon, licon))
        put("li", kdb.Box(xc - licon // 2, y0, xc + licon // 2, y0 + w))
        for yc in mcon_y:
            put("mcon", rect(xc, yc, mcon, mcon))
        end = nm(r["met1_mcon_end"])
        put("met1", kdb.Box(xc - nm(SD_METAL) // 2, mcon_y[0] - mcon // 2 - end,
                            xc + nm(SD_METAL) // 2, mcon_y[-1] + mcon // 2 + end))

    # gate fingers and pads
    endcap = nm(r["poly_endcap"])
    pad_width = max(l, licon + 2 * nm(r["licon_poly_enclosure"]))
    levels = levels if levels is not None else [0] * fingers
    if len(levels) != fingers or any(not isinstance(level, int) or level < 0 for level in levels):
        raise GeneratorError("a MOS row needs one pad level from 0 for each finger")
    fingers_x = [x0 + sd + l // 2 + i * pitch for i in range(fingers)]
    npc = {"top": [], "bottom": []}
    ranges = {}
    for xc, side, level in zip(fingers_x, pads, levels):
        if side not in ("top", "bottom"):
            raise GeneratorError(f"gate pad side {side!r} is neither top nor bottom")
        low, high = pad_range(unit, y0, side, level)
        ranges[(side, level)] = (low, high)
        bottom = low if side == "bottom" else y0 - endcap
        top = high if side == "top" else y0 + w + endcap
        put("poly", kdb.Box(xc - l // 2, bottom, xc + l // 2, top))
        put("poly", kdb.Box(xc - pad_width // 2, low, xc + pad_width // 2, high))
        put("licon", rect(xc, (low + high) // 2, licon, licon))
        put("li", kdb.Box(xc - licon // 2, low, xc + licon // 2, high))
        npc[side].append((xc, (low + high) // 2))

    # npc over every poly contact of a side, one box
    grow = licon // 2 + nm(r["npc_licon_enclosure"])
    for side, points in npc.items():
        if not points:
            continue
        xs, ys = [x for x, _ in points], [y for _, y in points]
        put("npc", kdb.Box(min(xs) - grow, min(ys) - grow, max(xs) + grow, max(ys) + grow))

    pad_top = pad_range(unit, y0, "top", 0)
    pad_bottom = pad_range(unit, y0, "bottom", 0)
    low = min([pad_bottom[0]] + [span[0] for span in ranges.values()])
    high = max([pad_top[1]] + [span[1] for span in ranges.values()])
    extent = kdb.Box(x0, low, x0 + length, high)
    return MosRow(diff, regions, fingers_x, pad_top, pad_bottom, mcon_y, extent, ranges)


# ── res_high_po drawing ───────────────────────────────────────

@dataclass
class Resistor:
    body:  kdb.Box      # poly.res, nm
    heads: tuple        # met1 landing of the left and right head, nm
    poly:  kdb.Box      # body and both heads, nm


def resistor_length(unit):
    """Poly length of a body with both heads, nm."""
    return nm(unit.l) + 2 * nm(RULES["res_head"])


def draw_resistor(painter, unit, x0, y0):
    """One horizontal res_high_po body with a contact head at each end,
    its lower left corner at (x0, y0). The implant and marker layers
    that enclose it are drawn once over all bodies, by draw_resistor_marks."""
    check_unit(unit)
    if not is_resistor(unit):
        raise GeneratorError(f"a {unit.kind} is no resistor")
    r = RULES
    w, l, head = nm(unit.w), nm(unit.l), nm(r["res_head"])
    poly = kdb.Box(x0, y0, x0 + 2 * head + l, y0 + w)
    body = kdb.Box(x0 + head, y0, x0 + head + l, y0 + w)
    painter.box("poly", poly)
    painter.box("poly_res", body)

    slot_width, slot_length = nm(r["res_slot_width"]), nm(r["res_slot_length"])
    edge = nm(r["res_slot_enclosure"])
    rows = centres(y0, y0 + w, slot_width, slot_width + nm(SLOT_SPACING), edge)
    mcon = nm(r["mcon_size"])
    heads = []
    for left in (x0, x0 + head + l):
        for yc in rows:
            painter.box("licon", kdb.Box(left + edge, yc - slot_width // 2, left + edge + slot_length,
                                         yc + slot_width // 2))
        li = kdb.Box(left, rows[0] - slot_width // 2 - edge, left + head, rows[-1] + slot_width // 2 + edge)
        painter.box("li", li)
        end = nm(r["met1_mcon_end"])
        xs = centres(li.left, li.right, mcon, nm(MCON_PITCH), end)
        ys = centres(li.bottom, li.top, mcon, nm(MCON_PITCH), end)
        for x in xs:
            for y in ys:
                painter.box("mcon", rect(x, y, mcon, mcon))
        pad = kdb.Box(xs[0] - mcon // 2 - end, ys[0] - mcon // 2 - end, xs[-1] + mcon // 2 + end,
                      ys[-1] + mcon // 2 + end)
        painter.box("met1", pad)
        heads.append(pad)
    return Resistor(body, tuple(heads), poly)


def draw_resistor_marks(painter, poly):
    """rpm, psdm and npc over a box that holds every resistor body."""
    r = RULES
    painter.box("rpm", poly.enlarged(nm(r["rpm_enclosure"]), nm(r["rpm_enclosure"])))
    painter.box("psdm", poly.enlarged(nm(r["rpm_enclosure"]), nm(r["rpm_enclosure"])))
    npc = nm(r["npc_res_enclosure"]) + 5
    painter.box("npc", poly.enlarged(npc, npc))
