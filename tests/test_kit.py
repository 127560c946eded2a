# ──────────────────────────────────────────────────────────────
# test_kit.py   SKY130 layer map, rules and device map
# ──────────────────────────────────────────────────────────────

from pathlib import Path

import pytest

from lisfa.errors import GeneratorError
from lisfa.kits import get_kit


def test_layer_map_from_kit(sky130):
    layers = sky130.read_layer_map()
    assert layers["diff"] == (65, 20)
    assert layers["tap"] == (65, 44)
    assert layers["poly"] == (66, 20)
    assert layers["licon"] == (66, 44)
    assert layers["li"] == (67, 20)
    assert layers["mcon"] == (67, 44)
    assert layers["met1"] == (68, 20)
    assert layers["met1_pin"] == (68, 16)
    assert layers["met1_txt"] == (68, 5)
    assert layers["nsdm"] == (93, 44)
    assert layers["psdm"] == (94, 20)
    assert layers["npc"] == (95, 20)
    assert layers["nwell"] == (64, 20)
    assert layers["via2"] == (69, 44)
    assert layers["met3"] == (70, 20)
    assert layers["met3_pin"] == (70, 16)
    assert layers["via3"] == (70, 44)
    assert layers["met4"] == (71, 20)
    assert layers["lvtn"] == (125, 44)


def test_layer_file_missing(sky130, tmp_path):
    with pytest.raises(GeneratorError, match="layer file not found"):
        sky130.read_layer_map(tmp_path / "absent.lyp")


def test_layer_file_without_a_layer(sky130, tmp_path):
    partial = tmp_path / "partial.lyp"
    partial.write_text("<name>diff.drawing - 65/20</name>\n")
    with pytest.raises(GeneratorError, match="layer nwell.drawing missing"):
        sky130.read_layer_map(partial)


def test_unknown_kit():
    with pytest.raises(GeneratorError, match="unknown kit 'nokit'"):
        get_kit("nokit")


# ── unit limits ───────────────────────────────────────────────

def test_width_at_minimum_passes(sky130):
    sky130.check_unit(sky130.Unit("nmos", 0.42, 0.15))


def test_width_just_below_minimum(sky130):
    with pytest.raises(GeneratorError, match=r"width 0.415 um is below .* \(min_w\)"):
        sky130.check_unit(sky130.Unit("nmos", 0.415, 0.5))


def test_length_just_below_minimum(sky130):
    with pytest.raises(GeneratorError, match=r"length 0.145 um is below .* \(min_l\)"):
        sky130.check_unit(sky130.Unit("pmos", 1.0, 0.145))


def test_size_off_grid(sky130):
    with pytest.raises(GeneratorError, match="off the 5 nm grid"):
        sky130.check_unit(sky130.Unit("nmos", 1.002, 0.5))


def test_unknown_device_kind(sky130):
    with pytest.raises(GeneratorError, match="no device kind 'npn'"):
        sky130.check_unit(sky130.Unit("npn", 1.0, 0.5))


def test_device_map_models(sky130):
    assert sky130.spice_model(sky130.Unit("nmos", 1.0, 0.5)) == "sky130_fd_pr__nfet_01v8"
    assert sky130.spice_model(sky130.Unit("pmos", 1.0, 0.5)) == "sky130_fd_pr__pfet_01v8"
    assert sky130.spice_model(sky130.Unit("rhigh", 2.85, 3.13)) == "sky130_fd_pr__res_high_po_2p85"
    for unit in sky130.DEVICE_MAP.values():
        sky130.check_unit(unit)


# ── drawing choices against the rules ─────────────────────────

def at_least(value, bound):
    return value >= bound - 1e-9


def test_drawing_choices_meet_rules(sky130):
    from lisfa.cells import RING_CLEARANCE
    from lisfa.layout import blocks
    from lisfa.layout.blocks import TRACK_WIDTH, TRUNK_PITCH, TRUNK_WIDTH
    from lisfa.layout.rows import SPINE_PITCH, TRACK_PITCH
    r, k = sky130.RULES, sky130
    pad_width = max(r["min_l"], r["licon_size"] + 2 * r["licon_poly_enclosure"])
    checks = {
        "licon to gate":          at_least(k.SD_WIDTH, r["licon_size"] + 2 * r["licon_gate_spacing"]),
        "diff around licon":      at_least(k.SD_WIDTH, r["licon_size"] + 2 * r["licon_diff_enclosure"]),
        "met1 column spacing":    at_least(r["min_l"] + k.SD_WIDTH - k.SD_METAL, r["met1_spacing"]),
        "li column spacing":      at_least(r["min_l"] + k.SD_WIDTH - r["licon_size"], r["li_spacing"]),
        "licon pitch":            at_least(k.LICON_PITCH, r["licon_size"] + r["licon_spacing"]),
        "mcon pitch":             at_least(k.MCON_PITCH, r["mcon_size"] + r["mcon_spacing"]),
        "ring pitch":             at_least(k.RING_PITCH, max(k.LICON_PITCH, k.MCON_PITCH)),
        "met1 over via":          at_least(k.SD_METAL, r["via_size"] + 2 * r["met1_via_enclosure"]),
        "met1 over mcon":         at_least(k.SD_METAL, r["mcon_size"] + 2 * r["met1_mcon_enclosure"]),
        "met1 width":             at_least(k.SD_METAL, r["met1_width"]),
        "poly licon to diff":     at_least(k.PAD_GAP + r["licon_poly_end"], r["poly_licon_diff_spacing"]),
        "npc to gate":            at_least(k.PAD_GAP + r["licon_poly_end"] - r["npc_licon_enclosure"], r["npc_gate_spacing"]),
        "gate strap to column":   at_least(k.PAD_GAP, r["li_spacing"]),
        "pad height":             at_least(k.PAD_HEIGHT, r["licon_size"] + 2 * r["licon_poly_end"]),
        "pad spacing":            at_least(r["min_l"] + k.SD_WIDTH - pad_width, r["poly_spacing"]),
        "pad beyond endcap":      at_least(k.PAD_GAP, r["poly_endcap"]),
        "li pad width":           at_least(r["licon_size"], r["li_width"]),
        "ring tap width":         at_least(k.RING_WIDTH, r["licon_size"] + 2 * r["licon_tap_enclosure"]),
        "ring to diffusion":      at_least(RING_CLEARANCE + r["implant_enclosure"], r["tap_diff_spacing"]),
        "implant width":          at_least(r["min_w"] + 2 * r["implant_enclosure"], r["implant_width"]),
        "met2 track spacing":     at_least(TRACK_PITCH - r["via_size"] - 2 * r["met2_via_enclosure"], r["met2_spacing"]),
        "met2 track width":       at_least(r["via_size"] + 2 * r["met2_via_enclosure"], r["met2_width"]),
        "spine spacing":          at_least(SPINE_PITCH - k.SD_METAL, r["met1_spacing"]),
        "pad level spacing":      at_least(k.LEVEL_PITCH - k.PAD_HEIGHT, r["li_spacing"]),
        "trunk over via2":        at_least(TRUNK_WIDTH, r["via2_size"] + 2 * r["met3_via2_enclosure"]),
        "trunk width":            at_least(TRUNK_WIDTH, r["met3_width"]),
        "trunk spacing":          at_least(TRUNK_PITCH - TRUNK_WIDTH, r["met3_spacing"]),
        "track over via2":        at_least(TRACK_WIDTH, r["via2_size"] + 2 * r["met2_via2_enclosure"]),
        "wide track spacing":     at_least(blocks.TRACK_PITCH - TRACK_WIDTH, r["met2_spacing"]),
        "bridge over via3":       at_least(TRUNK_WIDTH, r["via3_size"] + 2 * r["met4_via3_enclosure"]),
    }
    assert [name for name, held in checks.items() if not held] == []


# ── low-threshold devices and corner files ────────────────────

def test_low_threshold_kinds(sky130):
    assert sky130.spice_model(sky130.Unit("pmos_lvt", 0.42, 0.35)) == "sky130_fd_pr__pfet_01v8_lvt"
    assert sky130.spice_model(sky130.Unit("nmos_lvt", 1.0, 0.15)) == "sky130_fd_pr__nfet_01v8_lvt"
    with pytest.raises(GeneratorError, match="below the sky130 minimum of 0.35 um for pmos_lvt"):
        sky130.check_unit(sky130.Unit("pmos_lvt", 0.42, 0.34))


@pytest.mark.parametrize("kind, marked", [("pmos_lvt", True), ("nmos_lvt", True), ("pmos", False), ("nmos", False)])
def test_low_threshold_rows_carry_the_marker(sky130, kind, marked):
    import klayout.db as kdb
    from lisfa.layout.geometry import Painter
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("lisfa_test")
    painter = Painter(cell, sky130.read_layer_map())
    row = sky130.draw_mos_row(painter, sky130.Unit(kind, 1.0, 0.35), 0, 0, ["top", "bottom"])
    marker = kdb.Region(cell.shapes(painter.index("lvtn")))
    if not marked:
        assert marker.is_empty()
        return
    enclosure = round(sky130.RULES["lvtn_gate_enclosure"] * 1000)
    assert marker.bbox() == row.diff.enlarged(enclosure, enclosure)


def test_stacked_pad_levels(sky130):
    import klayout.db as kdb
    from lisfa.layout.geometry import Painter
    layout = kdb.Layout()
    cell = layout.create_cell("lisfa_test")
    painter = Painter(cell, sky130.read_layer_map())
    row = sky130.draw_mos_row(painter, sky130.Unit("nmos", 1.0, 0.15), 0, 0, ["top", "top"], levels=[0, 1])
    step = row.levels[("top", 1)][0] - row.levels[("top", 0)][0]
    assert step == round(sky130.LEVEL_PITCH * 1000)
    with pytest.raises(GeneratorError, match="one pad level from 0"):
        sky130.draw_mos_row(painter, sky130.Unit("nmos", 1.0, 0.15), 0, 0, ["top"], levels=[-1])


@pytest.mark.parametrize("process, res, cap, parts", [
    ("ss", "high", "high", ["parameters_fet_ss", "parameters_res_high", "rescap/res_high__cap_high.spice"]),
    ("ff", "low", "low", ["parameters_fet_ff", "parameters_cap_low", "rescap/res_low__cap_low__lin.spice"]),
    ("tt", "typical", "typical", ["parameters_res_nom", "rescap/res_typical__cap_typical.spice"]),
])
def test_corner_library(sky130, process, res, cap, parts):
    text = sky130.corner_library(process, res, cap)
    assert all(part in text for part in parts)
    assert ".param MC_MM_SWITCH=0" in text
    for line in text.splitlines():
        if line.startswith(".include"):
            assert Path(line.split()[1]).is_file(), line
