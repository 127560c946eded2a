# ──────────────────────────────────────────────────────────────
# test_sizing.py   comparator sizing checks and their limits
# ──────────────────────────────────────────────────────────────

import math

import pytest

from lisfa.errors import GeneratorError
from lisfa.kits import get_kit
from lisfa.quantizer import bias, comparator, maps, sizing
from lisfa.quantizer.pelgrom import sigma_vth

GAIN = 4.0     # V/V of the synthetic results


def values(**changes):
    """One comparator's results: every device saturated by 0.2 V, a gain
    of GAIN, settled, at 1.2 V common mode and 20 uA."""
    result = {"output_p": 1.2, "output_n": 1.2, "static": 20e-6, "gain_plus": GAIN * 0.5e-3,
              "gain_minus": -GAIN * 0.5e-3, "settle_from_high": 0.0, "settle_from_low": 0.0, "vcmo": 1.2}
    for name in sizing.SATURATED + sizing.BIAS_SATURATED:
        result[f"vds:{name}"] = 0.4
        result[f"vdsat:{name}"] = 0.2
        result[f"gm:{name}"] = 50e-6
        result[f"id:{name}"] = 4e-6
    for label in ("high", "low"):
        result[f"full_{label}_p"] = result[f"full_{label}_n"] = 1.2
        for name in sizing.SIGNAL:
            result[f"full_{label}_vds:{name}"] = 0.4
            result[f"full_{label}_vdsat:{name}"] = 0.2
            result[f"full_{label}_id:{name}"] = 4e-6
    result.update(changes)
    return result


def results(*changes):
    """Three comparators at tt, the first one changed."""
    return {"tt": {1: values(**(changes[0] if changes else {})), 8: values(), 15: values()}}


# ── limits, just inside and just past ─────────────────────────

@pytest.mark.parametrize("margin, passed", [(0.051, True), (0.049, False)])
def test_saturation_limit(margin, passed):
    finding = sizing.check_saturation(results({"vds:tail_1": 0.2 + margin}))
    assert finding.passed is passed
    assert "tail_1 of comparator 1 at tt" in finding.text


@pytest.mark.parametrize("decibels, passed", [(10.01, True), (9.99, False)])
def test_gain_limit(decibels, passed):
    gain = 10 ** (decibels / 20)
    finding = sizing.check_gain(results({"gain_plus": gain * 0.5e-3, "gain_minus": -gain * 0.5e-3}))
    assert finding.passed is passed


@pytest.mark.parametrize("error, passed", [(0.099e-3, True), (0.101e-3, False)])
def test_settling_limit(error, passed):
    finding = sizing.check_settling(results({"settle_from_low": -GAIN * error}))
    assert finding.passed is passed
    assert "from low, comparator 1" in finding.text


@pytest.mark.parametrize("level, passed", [(1.051, True), (1.049, False), (1.419, True), (1.421, False)])
def test_common_mode_window(level, passed):
    assert sizing.check_common_mode(results({"output_p": level, "output_n": level})).passed is passed


@pytest.mark.parametrize("level, passed", [(1.051, True), (1.049, False), (1.419, True), (1.421, False)])
def test_full_scale_window(level, passed):
    finding = sizing.check_full_scale(results({"full_low_p": level, "full_low_n": level}))
    assert finding.passed is passed
    assert "comparator 1 at full scale low" in finding.text or passed


@pytest.mark.parametrize("margin, passed", [(0.051, True), (0.049, False)])
def test_full_scale_saturation(margin, passed):
    finding = sizing.check_full_scale(results({"full_high_vds:load_n": 0.2 + margin}))
    assert finding.passed is passed
    assert "load_n" in finding.text and "comparator 1" in finding.text


def test_full_scale_device_that_is_off():
    # a tenth of its current at the threshold or less carries no signal
    off = results({"full_high_vds:input_vinp": 0.0, "full_high_id:input_vinp": 0.39e-6})
    on = results({"full_high_vds:input_vinp": 0.0, "full_high_id:input_vinp": 0.41e-6})
    assert sizing.check_full_scale(off).passed is True
    assert sizing.check_full_scale(on).passed is False


@pytest.mark.parametrize("first, second", [(0.30, 0.06), (0.06, 0.30)])
def test_full_scale_picks_the_least(first, second):
    found = {"tt": {1: values(**{"full_low_vds:sink_p": 0.2 + first}),
                    15: values(**{"full_low_vds:sink_p": 0.2 + second})}}
    finding = sizing.check_full_scale(found)
    assert f"comparator {1 if first < second else 15}" in finding.text
    assert "60 mV" in finding.text


def test_full_scale_without_results():
    plain = {key: value for key, value in values().items() if not key.startswith("full_")}
    with pytest.raises(sizing.SizingError, match="no full-scale results"):
        sizing.check_full_scale({"tt": {1: plain}})


@pytest.mark.parametrize("level, passed", [(1.101, True), (1.099, False), (1.369, True), (1.371, False)])
def test_vcmo_spare(level, passed):
    assert sizing.check_vcmo(results({"vcmo": level})).passed is passed


@pytest.mark.parametrize("first, second", [(1.30, 1.12), (1.12, 1.30)])
def test_vcmo_picks_the_nearest_edge(first, second):
    found = {"ss_cold": {1: values(vcmo=first)}, "ff_hot": {1: values(vcmo=second)}}
    assert "1.120 V" in sizing.check_vcmo(found).text


@pytest.mark.parametrize("offset, passed", [(0.99e-3, True), (1.01e-3, False)])
def test_systematic_limit(offset, passed):
    finding = sizing.check_systematic(results({"output_p": 1.2 + GAIN * offset}))
    assert finding.passed is passed


@pytest.mark.parametrize("current, passed", [(24.9e-6, True), (25.1e-6, False)])
def test_static_limit(current, passed):
    assert sizing.check_static(results({"static": current})).passed is passed


def test_power_sum_by_hand():
    # 15 x 20 uA x 1.98 V, 0.49 V^2 over 7 kohm, 16 uA x 1.98 V,
    # 1.98^2 V^2 over a 400 kohm divider, 650 fF x 1.98^2 x 25 MHz
    total = sizing.power(20e-6, 1.98, 6e-6, 7000.0, 400e3)
    hand = 15 * 20e-6 * 1.98 + 0.49 / 7000 + 16e-6 * 1.98 + 1.98 ** 2 / 400e3 + 650e-15 * 1.98 ** 2 * 25e6
    assert total == pytest.approx(hand)
    assert total == pytest.approx(0.7692e-3, rel=1e-3)


@pytest.mark.parametrize("static, passed", [(24.9e-6, True), (25.1e-6, False)])
def test_power_limit(sky130, static, passed):
    # the limit set to the sum at 25 uA a comparator
    corners = [sizing.tables.Corner("ff_hot", "ff", 1.98, 125)]
    units, counts = maps.read("sky130")
    body, heads, _ = sizing.ladder_hand(sky130.DEVICE_MAP["ladder_segment"])
    ladder = 16 * (body * sizing.RESISTOR_LOW / 325.0 + heads)
    body, heads, _ = sizing.ladder_hand(units["divider"])
    divider = 19 * (body * sizing.RESISTOR_LOW / 325.0 + heads)
    limit = sizing.power(25e-6, 1.98, counts["bias_mirror"] * 2e-6, ladder, divider)
    found = {"ff_hot": {1: values(static=static)}}
    assert sizing.check_power(found, corners, sky130, units, counts, limit).passed is passed


# ── the worst entry, whichever order ──────────────────────────

@pytest.mark.parametrize("first, second", [(0.30, 0.06), (0.06, 0.30)])
def test_saturation_picks_the_least(first, second):
    found = {"tt": {1: values(**{"vds:load_p": 0.2 + first}), 8: values(**{"vds:load_p": 0.2 + second})}}
    finding = sizing.check_saturation(found)
    comparator_index = 1 if first < second else 8
    assert f"comparator {comparator_index}" in finding.text
    assert "60 mV" in finding.text


@pytest.mark.parametrize("first, second", [(21e-6, 23e-6), (23e-6, 21e-6)])
def test_static_picks_the_largest(first, second):
    finding = sizing.check_static({"tt": {1: values(static=first), 8: values(static=second)}})
    assert "23.0 uA" in finding.text


@pytest.mark.parametrize("first, second", [(8.0, 12.0), (12.0, 8.0)])
def test_gain_picks_the_lowest(first, second):
    found = {"tt": {1: values(gain_plus=first * 0.5e-3, gain_minus=-first * 0.5e-3),
                    8: values(gain_plus=second * 0.5e-3, gain_minus=-second * 0.5e-3)}}
    assert f"{20 * math.log10(8.0):.1f} dB" in sizing.check_gain(found).text


def test_nothing_to_judge():
    with pytest.raises(sizing.SizingError):
        sizing.check_static({})


# ── offset estimate ───────────────────────────────────────────

def test_threshold_mismatch_by_hand(sky130):
    # the kit's vth0 coefficient times its size terms, over sqrt(w l)
    unit = sky130.Unit("nmos", 2.0, 2.0)
    hand = 3.356e-3 * (0.008 * 8 / 2 + 0.992) * (0.035 * 7 / 2 + 0.965) * (0.001 * 56 / 4 + 0.999) / 2.0
    assert sigma_vth(unit) == pytest.approx(hand, rel=1e-3)
    assert sigma_vth(unit, 4) == pytest.approx(hand / 2, rel=1e-3)
    assert sigma_vth(sky130.Unit("pmos", 2.0, 2.0)) == pytest.approx(5.856e-3 / 2.0, rel=1e-3)


def test_threshold_mismatch_of_a_resistor(sky130):
    with pytest.raises(GeneratorError, match="no threshold mismatch"):
        sigma_vth(sky130.Unit("rhigh", 0.35, 10.0))


def test_missing_kit_models(sky130, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(GeneratorError, match="not found"):
        sigma_vth(sky130.Unit("nmos", 2.0, 2.0))


@pytest.mark.parametrize("limit, passed", [(4.28e-3, True), (4.26e-3, False)])
def test_offset_limit(monkeypatch, limit, passed):
    # equal transconductances everywhere give 4.27 mV with the present map
    units, counts = maps.read("sky130")
    monkeypatch.setattr(sizing, "SIGMA_MAX", limit)
    finding = sizing.check_offset(results(), units, counts)
    assert finding.passed is passed


# ── maps and netlists ─────────────────────────────────────────

def test_map_matches_the_sizing(sky130):
    assert maps.read("sky130") == sizing.choose(sky130)


@pytest.mark.parametrize("text, words", [("{", "garbled"), ('{"units": {}}', "garbled"),
                                         ('{"units": {"input": {"kind": "nmos", "w": 0.1, "l": 1}}, '
                                          '"counts": {}}', "below the sky130 minimum")])
def test_garbled_map(tmp_path, text, words):
    source = tmp_path / "map.json"
    source.write_text(text)
    with pytest.raises(GeneratorError, match=words):
        maps.read("sky130", source)


def test_missing_map(tmp_path):
    with pytest.raises(GeneratorError, match="no device map"):
        maps.read("sky130", tmp_path / "absent.json")


def test_comparator_polarity():
    counts = maps.read("sky130")[1]
    circuit = comparator.netlist("lisfa_test", counts)
    devices = {device.name: device for device in circuit.devices}
    assert circuit.ports == comparator.PORTS
    assert devices["input_vinp"].d == "OUTN" and devices["input_vinn"].d == "OUTP"
    assert devices["input_refp"].d == "OUTP" and devices["input_refn"].d == "OUTN"
    assert devices["isolate_p"].nodes[:3] == ("OUTP", "ISOLATE", "GP")
    assert devices["isolate_n"].nodes[:3] == ("OUTN", "ISOLATE", "GN")
    assert devices["latch_input_p"].g == "GP" and devices["latch_cross_np"].d == "XN"
    assert devices["equalize"].nodes[:3] == ("OUTP", "EQUALIZEB", "OUTN")
    assert devices["nand_out_na"].g == "SN" and devices["buffer_bn_n"].d == "SN"
    assert devices["input_vinp"].count == counts["input_vinp"]


def test_missing_count():
    counts = dict(maps.read("sky130")[1])
    del counts["tail_1"]
    with pytest.raises(GeneratorError, match="no unit count for tail_1"):
        comparator.netlist("lisfa_test", counts)
    with pytest.raises(GeneratorError, match="must be a whole number"):
        bias.netlist("lisfa_test", dict(counts, bias_diode=0))


# ── reference bypass ──────────────────────────────────────────

def bypass_units(circuit):
    """Gate-capacitor units on each reference, with every other terminal on VSS."""
    units = {}
    for device in circuit.devices:
        if device.role == "gate_cap" and device.g in ("REFP", "REFN") and {device.d, device.s, device.b} == {"VSS"}:
            units[device.g] = units.get(device.g, 0) + device.count
    return units


def test_both_references_carry_the_bypass():
    _, counts = maps.read("sky130")
    units = bypass_units(comparator.netlist("lisfa_comparator", counts))
    assert units == {"REFP": 2, "REFN": 2}


def test_bypass_on_a_wrong_net_is_not_counted():
    _, counts = maps.read("sky130")
    circuit = comparator.netlist("lisfa_comparator", counts)
    circuit.devices = [device for device in circuit.devices if device.name != "bypass_refn"]
    circuit.add("bypass_refn", "gate_cap", "VSS", "VINN", "VSS", "VSS", count=2)
    assert bypass_units(circuit) == {"REFP": 2}
