# ==============================================================================
# test_analog_path.py  Code levels and read-back of the analog path
# ==============================================================================
import pytest

from cirta import analog_path
from cirta.ngspice import SimulationError

SUPPLY = 1.8


def held(code, trim, suffix="", wide=False):
    """Printed figures of an operating point that holds code, trim and mode."""
    found = {f"line_t{index}{suffix}": SUPPLY if index <= code >> 4 else 0.0 for index in range(1, 16)}
    for net, level in analog_path.code_levels(code, trim, wide).items():
        found[f"line_{net}{suffix}"] = SUPPLY * level
    return found


def test_code_levels_follow_the_bits():
    levels = analog_path.code_levels(0b10010110, 0b01100)
    assert [levels[net] for net in analog_path.DAC_BITS] == [0, 1, 1, 0, 1, 0, 0, 1]
    assert [levels[f"trim{bit}"] for bit in range(5)] == [0, 0, 1, 1, 0]
    assert [levels[f"trimn{bit}"] for bit in range(5)] == [0, 0, 1, 1, 0]
    assert (levels["narrow"], levels["wide_bias"]) == (1, 0)


def test_the_wide_mode_opens_every_three_quarter_section():
    levels = analog_path.code_levels(128, 0b11111, wide=True)
    assert [levels[f"trim{bit}"] for bit in range(5)] == [1, 1, 1, 1, 1]
    assert [levels[f"trimn{bit}"] for bit in range(5)] == [0, 0, 0, 0, 0]
    assert (levels["narrow"], levels["wide_bias"]) == (0, 1)


def test_codes_out_of_range_fail():
    with pytest.raises(ValueError):
        analog_path.code_levels(256, 0)
    with pytest.raises(ValueError):
        analog_path.code_levels(0, 32)


def test_netlist_drives_every_input_once():
    text = analog_path.netlist(255, 0)
    for net in analog_path.code_levels(0, 0):
        assert f"v{net:<6} s_{net:<6} 0 " in text
        assert f"r{net:<6} s_{net:<6} {net} 1k" in text
    assert text.count("{vdd}") == 3 + 8 + 1


@pytest.mark.parametrize("code, trim", [(0, 0), (128, 12), (255, 31), (17, 4)])
def test_a_held_code_passes(code, trim):
    analog_path.check_readback(held(code, trim, "_x"), code, trim, SUPPLY, "_x")


@pytest.mark.parametrize("code, trim", [(128, 12), (17, 31)])
def test_a_held_wide_mode_passes(code, trim):
    analog_path.check_readback(held(code, trim, wide=True), code, trim, SUPPLY, wide=True)


@pytest.mark.parametrize("held_wide, asked_wide", [(True, False), (False, True)])
def test_the_other_mode_fails(held_wide, asked_wide):
    with pytest.raises(SimulationError, match="narrow"):
        analog_path.check_readback(held(128, 12, wide=held_wide), 128, 12, SUPPLY, wide=asked_wide)


def test_a_three_quarter_line_off_its_bit_fails():
    found = held(128, 12)
    found["line_trimn2"] = 0.0
    with pytest.raises(SimulationError, match="trimn2"):
        analog_path.check_readback(found, 128, 12, SUPPLY)


def test_a_wrong_bit_fails():
    found = held(128, 12)
    found["line_b0"] = SUPPLY
    with pytest.raises(SimulationError, match="holds code 129"):
        analog_path.check_readback(found, 128, 12, SUPPLY)


def test_a_wrong_segment_fails():
    found = held(128, 12)
    found["line_t9"] = SUPPLY
    with pytest.raises(SimulationError, match="9 segments"):
        analog_path.check_readback(found, 128, 12, SUPPLY)


def test_a_missing_line_fails():
    found = held(128, 12)
    del found["line_trim3"]
    with pytest.raises(SimulationError, match="printed no line_trim3"):
        analog_path.check_readback(found, 128, 12, SUPPLY)


def test_given_dac_inputs_replace_the_code_levels():
    text = analog_path.netlist(255, 5, dac_inputs="xdrive b0 b1 driver\n")
    assert "xdrive b0 b1 driver" in text
    for net in analog_path.DAC_BITS:
        assert f"r{net:<6} s_{net:<6}" not in text
    for bit in range(5):
        assert f"rtrim{bit}  s_trim{bit}  trim{bit} 1k" in text
        assert f"rtrimn{bit} s_trimn{bit} trimn{bit} 1k" in text
    assert "vtrim0  s_trim0  0 {vdd}" in text and "vtrim1  s_trim1  0 0" in text
    assert "rnarrow s_narrow narrow 1k" in text and "rwide_bias s_wide_bias wide_bias 1k" in text
