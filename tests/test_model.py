# ==============================================================================
# test_model.py  Known-answer tests of the filter and DAC model
# ==============================================================================
import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from cirta import model

IDEAL_C = {"c1": 208.84e-12, "c2": 54.656e-12, "c3": 36.553e-12}
R_UNIT  = 20e3
LOG_OF_THRESHOLD = math.log(19 / 7)


# ------------------------------------------------------------------------------
# Parameter sets
# ------------------------------------------------------------------------------
def ideal_switches():
    """Every switch of the core, closed with a conductance far above its section's."""
    found = []
    for design in model.CAPACITORS.values():
        node = design["top"]
        for bit in range(5):
            bank = f"{design['bank']}{bit}"
            found.append({"ends": ["vss", bank] if design["floating"] == "bottom" else [node, bank],
                          "gate": f"trim{bit}"})
            found.append({"ends": [node, f"{design['sections']}{bit}"], "gate": f"trimn{bit}"})
        found.append({"ends": [node, design["section"]], "gate": "narrow"})
    return [switch | {"g_on": 1e3, "c_on": 0.0, "c_off": 0.0} for switch in found]


def units_on(design, code, wide):
    """Units of a capacitor in circuit at a code and mode, its trim units counted as units."""
    quarter = design["quarter"] + 1 + sum(count for bit, count in enumerate(model.QUARTER_BITS) if code >> bit & 1)
    if wide:
        return quarter
    return quarter + design["three"] + 1 + sum(count for bit, count in enumerate(model.THREE_BITS) if code >> bit & 1)


def ideal_parameters(wide=False):
    """Units that give the ideal capacitors of a mode at code 12, no strays, a near-ideal amplifier."""
    mims = {model.size_key(size): 1e-13 for size in model.mim_sizes()}
    for name, design in model.CAPACITORS.items():
        target = IDEAL_C[name] / (4 if wide else 1) - (model.DAC_CAPACITANCE if name == "c1" else 0)
        for key in ("unit", "quarter_trim", "three_trim"):
            mims[model.size_key(design[key])] = target / units_on(design, 12, wide)

    # replica at exactly 12.5 codes on the compare edge, so code 12 is fast and 13 is slow
    unit = mims[model.size_key(model.REPLICA["bank_unit"])] = 0.145e-12
    total = 2e-6 / (LOG_OF_THRESHOLD * model.REPLICA["units"] * R_UNIT) - 12.5 * unit
    for size in model.REPLICA["fixed"]:
        mims[model.size_key(size)] = (total - model.REPLICA["parasitic_f"]) / len(model.REPLICA["fixed"])

    frequency = list(np.geomspace(0.1, 10e6, 81))
    zeros = [0.0] * len(frequency)
    amplifier = {"frequency_hz": frequency, "real": [1e8] * len(frequency), "imag": zeros,
                 "n3_real": zeros, "n3_imag": zeros, "fb_real": zeros, "fb_imag": zeros}
    return {
        "corner": "tt", "vdd": 1.8, "temp": 27.0,
        "resistor": {"r_ohm": R_UNIT, "c_body_f": 0.0},
        "mim": mims,
        "strays": [],
        "switches": ideal_switches(),
        "amplifier": amplifier,
        "amplifier_wide": copy.deepcopy(amplifier),
        "trim_code": 12,
        "dac": {"codes": [0, 1, 2, 4, 8] + list(range(16, 256, 16)),
                "volts": [0.2 + 1e-3 * code for code in [0, 1, 2, 4, 8] + list(range(16, 256, 16))]},
        "transistor": {"gain_10k_db": 5.94, "gain_75k_rel_db": -0.42, "wide_gain_300k_rel_db": -0.42},
    }


def write(tmp_path, parameters):
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(parameters))
    return path


# ------------------------------------------------------------------------------
# Target response
# ------------------------------------------------------------------------------
def test_ideal_denominator_gives_the_specified_response():
    system = model.ideal_response()
    gain_10k = model.gain_db(system, 10e3)
    assert gain_10k == pytest.approx(5.94, abs=0.01)
    assert model.gain_db(system, 75e3) - gain_10k == pytest.approx(-0.42, abs=0.01)
    assert gain_10k - model.gain_db(system, 300e3) == pytest.approx(38.5, abs=0.1)


def test_nodal_model_with_ideal_parts_matches_the_denominator(tmp_path):
    parameters = model.load_parameters(write(tmp_path, ideal_parameters()))
    system = model.ideal_response()
    for frequency in [1e3, 10e3, 50e3, 75e3, 150e3, 300e3]:
        wanted = model.gain_db(system, frequency)
        assert model.response_db(parameters, 12, [frequency])[0] == pytest.approx(wanted, abs=0.01)


@pytest.mark.parametrize("change", ["resistor doubled", "capacitor doubled", "feedback halved"])
def test_a_factor_of_two_moves_the_response(tmp_path, change):
    parameters = ideal_parameters()
    if change == "resistor doubled":
        parameters["resistor"]["r_ohm"] *= 2
    elif change == "capacitor doubled":
        for key in ("unit", "quarter_trim", "three_trim"):
            parameters["mim"][model.size_key(model.CAPACITORS["c3"][key])] *= 2
    else:
        parameters["amplifier"]["real"] = [0.5 for value in parameters["amplifier"]["real"]]
    figures = model.gain_figures(model.load_parameters(write(tmp_path, parameters)), 12)
    assert abs(figures["gain_75k_rel_db"] - (-0.42)) > 0.1 or abs(figures["gain_10k_db"] - 5.94) > 0.1


def test_wide_mode_with_ideal_parts_is_the_same_filter_four_times_faster(tmp_path):
    parameters = model.load_parameters(write(tmp_path, ideal_parameters(wide=True)))
    system = model.ideal_response()
    for frequency in [1e3, 40e3, 75e3, 150e3]:
        wanted = model.gain_db(system, frequency)
        assert model.response_db(parameters, 12, [4 * frequency], wide=True)[0] == pytest.approx(wanted, abs=0.01)
    figures = model.gain_figures(parameters, 12, wide=True)
    assert figures["wide_gain_300k_rel_db"] == pytest.approx(model.gain_db(system, 75e3) - model.gain_db(system, 10e3),
                                                             abs=0.01)


def test_the_narrow_sections_are_open_in_the_wide_mode():
    parameters = ideal_parameters()
    narrow = model.gain_figures(parameters, 12)["gain_75k_rel_db"]
    wide = model.response_db(parameters, 12, [10e3, 75e3], wide=True)
    assert narrow == pytest.approx(-0.42, abs=0.01)
    assert abs((wide[1] - wide[0]) - narrow) > 0.1


@pytest.mark.parametrize("gate, code, wide, closed", [
    ("trim3", 8, False, True), ("trim3", 8, True, True), ("trim3", 7, False, False),
    ("trimn3", 8, False, True), ("trimn3", 8, True, False), ("trimn2", 8, False, False),
    ("narrow", 0, False, True), ("narrow", 31, True, False)])
def test_the_logic_closes_each_switch_by_its_line(gate, code, wide, closed):
    assert model.switch_closed(gate, code, wide) is closed


def test_a_switch_on_an_unknown_line_fails():
    with pytest.raises(model.ModelError):
        model.switch_closed("trim5", 31, False)


def test_an_open_section_leaves_its_off_capacitance_on_the_node():
    parameters = ideal_parameters()
    for switch in parameters["switches"]:
        if switch["gate"] == "narrow" and switch["ends"][0] == "n3":
            switch["c_off"] = 1e-12
    base = model.network(ideal_parameters(), 12, 1e4, wide=True)
    loaded = model.network(parameters, 12, 1e4, wide=True)
    index = loaded.index["n3"]
    assert loaded.matrix[index, index] - base.matrix[index, index] == pytest.approx(2j * math.pi * 1e4 * 1e-12)

    # the same switch closed puts its on capacitance there instead
    narrow = model.network(parameters, 12, 1e4)
    assert narrow.matrix[index, index] == pytest.approx(model.network(ideal_parameters(), 12, 1e4).matrix[index, index])


def test_switch_resistance_lowers_the_narrow_gain_and_shows_as_a_share():
    parameters = ideal_parameters()
    for switch in parameters["switches"]:
        if switch["gate"] == "narrow":
            switch["g_on"] = 1 / 2e3
    lossy = model.gain_figures(parameters, 12)["gain_75k_rel_db"]
    assert lossy < -0.42 - 0.01 or lossy > -0.42 + 0.01
    ideal = model.gain_figures(parameters, 12, leave_out=("switches",))["gain_75k_rel_db"]
    assert ideal == pytest.approx(-0.42, abs=0.01)


def test_wide_shares_of_a_lagging_amplifier(tmp_path):
    parameters = ideal_parameters(wide=True)
    table = parameters["amplifier_wide"]
    # one pole at 10 kHz under a DC gain of 1e4, a unity-gain frequency of 100 MHz
    frequency = np.asarray(table["frequency_hz"])
    gain = 1e4 / (1 + 1j * frequency / 1e4)
    table["real"], table["imag"] = list(gain.real), list(gain.imag)
    shares = model.wide_shares(model.load_parameters(write(tmp_path, parameters)), 12)
    assert set(shares) == set(model.PARTS)
    assert 0 < shares["amplifier"] < 0.05
    assert shares["inputs"] == pytest.approx(0.0, abs=1e-9)


def test_a_bank_stray_lands_on_its_own_node():
    parameters = ideal_parameters()
    parameters["strays"] = [["xb3_b0", "vss", 1e-15]]
    base = model.network(ideal_parameters(), 12, 1e4)
    loaded = model.network(parameters, 12, 1e4)
    index = loaded.index["xb3_b0"]
    assert loaded.matrix[index, index] - base.matrix[index, index] == pytest.approx(2j * math.pi * 1e4 * 1e-15)


# ------------------------------------------------------------------------------
# Replica search
# ------------------------------------------------------------------------------
def test_replica_search_keeps_the_largest_fast_code():
    parameters = ideal_parameters()
    assert model.replica_fast(parameters, 12)
    assert not model.replica_fast(parameters, 13)
    assert model.model_code(parameters) == 12


def test_replica_one_bank_step_larger_gives_one_code_less():
    parameters = ideal_parameters()
    parameters["mim"]["18.62"] += parameters["mim"]["8.36"]
    assert model.model_code(parameters) == 11


def test_comparator_offset_raises_the_threshold_and_the_code_falls():
    parameters = ideal_parameters()
    assert model.model_code(parameters, offset_v=0.02) < 12
    assert model.model_code(parameters, offset_v=-0.02) > 12


@pytest.mark.parametrize("target", [0, 1, 16, 17, 30, 31])
def test_search_code_against_a_known_threshold(target):
    assert model.search_code(lambda trial: trial <= target) == target


# ------------------------------------------------------------------------------
# DAC
# ------------------------------------------------------------------------------
def test_levels_by_superposition_are_linear_for_linear_parts():
    levels = model.dac_levels(ideal_parameters())
    assert np.allclose(np.diff(levels), 1e-3)
    dnl, inl = model.linearity(levels)
    assert np.max(np.abs(dnl)) < 1e-9 and np.max(np.abs(inl)) < 1e-9


def test_a_segment_error_shows_in_every_code_of_the_segment():
    parameters = ideal_parameters()
    index = parameters["dac"]["codes"].index(32)
    parameters["dac"]["volts"][index] += 0.5e-3
    levels = model.dac_levels(parameters)
    assert levels[32] - levels[31] == pytest.approx(1.5e-3)
    assert levels[47] - levels[32] == pytest.approx(15e-3)
    assert levels[48] - levels[47] == pytest.approx(0.5e-3)


def test_dac_table_without_a_needed_code_fails():
    parameters = ideal_parameters()
    index = parameters["dac"]["codes"].index(64)
    del parameters["dac"]["codes"][index], parameters["dac"]["volts"][index]
    with pytest.raises(model.ModelError):
        model.dac_levels(parameters)


def test_mismatch_draw_is_fixed_by_its_seed():
    levels = model.dac_levels(ideal_parameters())
    first = model.mismatched_levels(levels, 0.02, seed=3)
    assert np.array_equal(first, model.mismatched_levels(levels, 0.02, seed=3))
    assert not np.array_equal(first, model.mismatched_levels(levels, 0.02, seed=4))
    assert first[0] == levels[0]


@pytest.mark.parametrize("order", ["spur above", "spur below"])
def test_sfdr_takes_the_largest_spur(order):
    amplitude = np.zeros(64)
    amplitude[0] = 5.0
    tone, spurs = 9, (20, 40) if order == "spur above" else (40, 20)
    amplitude[tone] = 1.0
    amplitude[spurs[0]] = 0.01
    amplitude[spurs[1]] = 0.001
    assert model.sfdr_dbc(np.arange(64), amplitude, tone) == pytest.approx(40.0)


def test_quantised_full_scale_tone_has_the_sfdr_of_eight_bits():
    parameters = ideal_parameters()
    levels = model.dac_levels(parameters)
    sfdr = model.tone_sfdr(parameters, 12, levels)
    assert 60 < sfdr < 80


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
def test_noise_at_low_frequency_is_the_ladder_at_a_gain_of_two():
    parameters = ideal_parameters()
    kelvin = parameters["temp"] + 273.15
    # Each ladder unit's noise voltage reaches n3 whole and the output at a
    # gain of 2, and Rf and Rg (5 kOhm each) each reach it at Rf
    wanted = math.sqrt(4 * model.BOLTZMANN * kelvin * (5 * 4 * R_UNIT + 2 * R_UNIT / 4))
    assert model.output_noise_density(parameters, 12, 10.0) == pytest.approx(wanted, rel=0.01)


def test_amplifier_noise_adds_at_the_noise_gain():
    parameters = ideal_parameters()
    resistors = model.output_noise_density(parameters, 12, 10.0)
    total = model.output_noise_density(parameters, 12, 10.0, amplifier_v=10e-9)
    assert total ** 2 - resistors ** 2 == pytest.approx((2 * 10e-9) ** 2, rel=0.01)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_parameters(tmp_path / "none.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text('{"corner": "tt", "vdd": 1.8,')
    with pytest.raises(model.ModelError):
        model.load_parameters(path)


@pytest.mark.parametrize("damage", ["no resistor", "text for a number", "short amplifier column",
                                    "missing mim size", "garbled stray", "no wide amplifier", "garbled switch",
                                    "switch without its off capacitance"])
def test_damaged_parameters_fail(tmp_path, damage):
    parameters = copy.deepcopy(ideal_parameters())
    if damage == "no resistor":
        del parameters["resistor"]
    elif damage == "text for a number":
        parameters["resistor"]["r_ohm"] = "20k"
    elif damage == "short amplifier column":
        parameters["amplifier"]["imag"] = parameters["amplifier"]["imag"][:-1]
    elif damage == "missing mim size":
        del parameters["mim"]["24.48"]
    elif damage == "no wide amplifier":
        del parameters["amplifier_wide"]
    elif damage == "garbled switch":
        parameters["switches"][0]["ends"] = ["n1"]
    elif damage == "switch without its off capacitance":
        del parameters["switches"][3]["c_off"]
    else:
        parameters["strays"] = [["n1", "vss"]]
    with pytest.raises(model.ModelError):
        model.load_parameters(write(tmp_path, parameters))


def test_strays_are_read_from_the_block_only():
    text = (".subckt other a b\nC1 a b 1e-12\n.ends\n"
            ".subckt filter_core n1 outf\nCw0 n1 vss 2.5e-15\nX1 n1 vss cap\nCw1 n1 n2 1e-16\n.ends\n")
    assert model.parse_strays(text) == [["n1", "vss", 2.5e-15], ["n1", "n2", 1e-16]]


@pytest.mark.parametrize("text", [".subckt filter_core n1\nCw0 n1 vss 2.5f\n.ends\n",
                                  ".subckt filter_core n1\nCw0 n1\n.ends\n",
                                  ".subckt filter_core n1\n.ends\n"])
def test_garbled_or_empty_strays_fail(text):
    with pytest.raises(model.ModelError):
        model.parse_strays(text)


# ------------------------------------------------------------------------------
# Long records
# ------------------------------------------------------------------------------
def test_long_record_carrier_is_the_code_amplitude_through_hold_and_filter():
    parameters = ideal_parameters()
    levels = model.dac_levels(parameters)
    grid, shape = model.filter_grid(parameters, 12, 8192)
    frequency, output, cycles = model.tone_spectrum(grid, shape, levels, 8192)
    tone = frequency[cycles]
    wanted = 127.5 * 1e-3 * np.sinc(tone / model.CLOCK_HZ) * abs(model.response(parameters, 12, tone))
    assert output[cycles] == pytest.approx(wanted, rel=0.005)
    assert 60 < model.sfdr_dbc(frequency, output, cycles) < 80


# ------------------------------------------------------------------------------
# Design tables against the schematic
# ------------------------------------------------------------------------------
def mim_lines(text):
    """{instance: (nets, width, count)} of the MIM lines of a SPICE file."""
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if len(words) > 3 and words[3] == "sky130_fd_pr__cap_mim_m3_1":
            values = dict(word.split("=") for word in words[4:])
            found[words[0]] = (words[1:3], float(values["w"]), int(values.get("m", 1)))
    return found


def test_the_model_holds_the_schematic_capacitors():
    root = Path(__file__).resolve().parents[1]
    core = mim_lines((root / "spice/filter_core.spice").read_text())
    banks = (root / "spice/trim_bank.spice").read_text()
    for index, (name, design) in enumerate(model.CAPACITORS.items(), 1):
        assert core[f"xc{index}q"][1:] == (design["unit"], design["quarter"])
        assert core[f"xc{index}qt"][1:] == (design["quarter_trim"], 1)
        assert core[f"xc{index}t"][1:] == (design["unit"], design["three"])
        assert core[f"xc{index}tt"][1:] == (design["three_trim"], 1)
        assert core[f"xc{index}t"][0][0] == design["section"]
        bank = banks.split(f".subckt trim_bank_c{index}")[1].split(".ends")[0]
        lines = mim_lines(bank)
        for bit in range(5):
            assert lines[f"xq{bit}"][1:] == (design["unit"], model.QUARTER_BITS[bit])
            assert lines[f"xt{bit}"][1:] == (design["unit"], model.THREE_BITS[bit])
