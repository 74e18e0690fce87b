# ==============================================================================
# test_dnl.py  Known-answer tests of the DNL measurement
# ==============================================================================
import numpy as np
import pytest

from cirta.dnl import dnl_lsb, figures, inl_lsb, read_levels, steps_lsb

LSB = 1.176e-3
V0  = 0.2


def ramp(count=256):
    return V0 + LSB * np.arange(count)


def write_levels(path, levels):
    times = 2.565e-6 + 0.5e-6 * np.arange(len(levels))
    path.write_text("".join(f" {t:.10e}  {v:.10e} \n" for t, v in zip(times, levels)))
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_ideal_ramp_has_no_error():
    result = figures(ramp())
    assert result["dnl_max_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["inl_max_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["step_min_lsb"] == pytest.approx(1, abs=1e-9)
    assert result["lsb_mv"] == pytest.approx(1.176, rel=1e-9)


def test_one_wide_step_gives_its_dnl_and_inl():
    # Every level from code 100 up rises by 0.4 LSB, so the endpoint LSB grows
    # by 0.4/255 and every other step reads slightly narrow.
    levels = ramp()
    levels[100:] += 0.4 * LSB
    growth = 0.4 / 255
    dnl = dnl_lsb(levels)
    assert dnl[99] == pytest.approx(1.4 / (1 + growth) - 1, abs=1e-9)
    assert dnl[99] == pytest.approx(0.39781, abs=1e-5)
    assert dnl[0] == pytest.approx(1 / (1 + growth) - 1, abs=1e-9)
    assert figures(levels)["dnl_max_lsb"] == pytest.approx(0.39781, abs=1e-5)

    inl = inl_lsb(levels)
    assert inl[99] == pytest.approx(-99 * growth / (1 + growth), abs=1e-9)
    assert inl[100] == pytest.approx((0.4 - 100 * growth) / (1 + growth), abs=1e-9)
    assert figures(levels)["inl_max_lsb"] == pytest.approx(0.24276, abs=1e-5)


def test_narrow_step_has_negative_dnl():
    levels = ramp()
    levels[128:] -= 0.3 * LSB
    assert dnl_lsb(levels)[127] == pytest.approx(-0.3, abs=2e-3)
    assert figures(levels)["step_min_lsb"] == pytest.approx(0.7, abs=2e-3)


def test_falling_step_gives_negative_step_min():
    levels = ramp()
    levels[64:] -= 1.5 * LSB
    assert figures(levels)["step_min_lsb"] == pytest.approx(-0.5, abs=1e-2)
    assert steps_lsb(levels)[63] < 0


def test_worst_is_the_same_in_both_orders():
    first, second = ramp(), ramp()
    first[50:] += 0.2 * LSB
    first[200:] -= 0.5 * LSB
    second[50:] -= 0.5 * LSB
    second[200:] += 0.2 * LSB
    assert figures(first)["dnl_max_lsb"] == pytest.approx(figures(second)["dnl_max_lsb"], abs=1e-9)
    assert figures(first)["dnl_max_lsb"] == pytest.approx(0.5, abs=5e-3)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def test_level_file_round_trip(tmp_path):
    path = write_levels(tmp_path / "dnl_levels.txt", ramp())
    assert np.allclose(read_levels(path), ramp(), rtol=0, atol=1e-12)


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_levels(tmp_path / "absent.txt")


def test_too_few_levels_raise(tmp_path):
    path = write_levels(tmp_path / "dnl_levels.txt", ramp(255))
    with pytest.raises(ValueError, match="255 levels"):
        read_levels(path)
    with pytest.raises(ValueError):
        figures(ramp(2))


def test_garbled_line_raises(tmp_path):
    path = write_levels(tmp_path / "dnl_levels.txt", ramp())
    lines = path.read_text().splitlines()
    lines[10] = " 7.5650000000e-06  2.0x17e-01"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=":11:"):
        read_levels(path)


def test_unordered_or_flat_input_raises(tmp_path):
    levels = ramp()
    path = write_levels(tmp_path / "dnl_levels.txt", levels)
    lines = path.read_text().splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="time not rising"):
        read_levels(path)
    with pytest.raises(ValueError, match="LSB is zero"):
        figures(np.full(256, V0))
    levels[7] = np.nan
    with pytest.raises(ValueError):
        figures(levels)
