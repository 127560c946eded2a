# ──────────────────────────────────────────────────────────────
# test_kit.py   SKY130 layer map, rules and device map
# ──────────────────────────────────────────────────────────────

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
    assert sky130.spice_model("nmos") == "sky130_fd_pr__nfet_01v8"
    assert sky130.spice_model("pmos") == "sky130_fd_pr__pfet_01v8"
    for unit in sky130.DEVICE_MAP.values():
        sky130.check_unit(unit)
