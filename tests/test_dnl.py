# ==============================================================================
# test_dnl.py  Known-answer tests of the DNL measurement
# ==============================================================================
import numpy as np
import pytest

from cirta.dnl import (LINES, check_points, dnl_lsb, expected_lines, figures, inl_lsb, read_points,
                       register_error_lsb, steps_lsb)

LSB    = 1.176e-3
V0     = 0.2
SUPPLY = 1.8


def ramp(count=256):
    return V0 + LSB * np.arange(count)


def ideal_lines(supply=SUPPLY):
    return np.array([expected_lines(code) for code in range(256)], dtype=float) * supply


def write_points(path, levels, lines, converged=None):
    """A wrdata file as the dnl bench writes it: each vector beside its own code column."""
    converged = np.ones(len(levels)) if converged is None else converged
    rows = []
    for code, (flag, level, row) in enumerate(zip(converged, levels, lines)):
        values = [flag, level, *row]
        rows.append("".join(f" {code:.10e}  {value:.10e}" for value in values) + " \n")
    path.write_text("".join(rows))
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
# Decoder read-back
# ------------------------------------------------------------------------------
def test_expected_lines_of_known_codes():
    assert expected_lines(0) == [0] * 15 + [1, 1, 1, 1]
    assert expected_lines(255) == [1] * 15 + [0, 0, 0, 0]
    # code 0x35: three segments on, binary 0101 so b1n and b3n high
    assert expected_lines(0x35) == [1, 1, 1] + [0] * 12 + [0, 1, 0, 1]
    assert LINES[2] == "t3" and LINES[16] == "b1n"
    with pytest.raises(ValueError):
        expected_lines(256)


def test_ideal_points_pass():
    check_points({"converged": np.ones(256), "level": ramp(), "lines": ideal_lines()}, SUPPLY)


def test_swapped_segment_line_fails():
    lines = ideal_lines()
    lines[0x40, 3] = 0.0
    with pytest.raises(ValueError, match="code 64.*t4"):
        check_points({"converged": np.ones(256), "level": ramp(), "lines": lines}, SUPPLY)


def test_line_between_rails_fails():
    lines = ideal_lines()
    lines[9, 15] = 0.5 * SUPPLY
    with pytest.raises(ValueError, match="code 9.*b0n"):
        check_points({"converged": np.ones(256), "level": ramp(), "lines": lines}, SUPPLY)


def test_failed_point_fails():
    converged = np.ones(256)
    converged[77] = 0
    with pytest.raises(ValueError, match="first at code 77"):
        check_points({"converged": converged, "level": ramp(), "lines": ideal_lines()}, SUPPLY)


# ------------------------------------------------------------------------------
# Register against operating points
# ------------------------------------------------------------------------------
REGISTER_CODES = np.array([1, 2, 4, 8, 16, 32, 64, 128, 0, 255, 15, 16, 127, 128])


def test_register_error_of_a_known_offset():
    static = V0 + LSB * REGISTER_CODES
    clocked = static.copy()
    clocked[10] += 0.05 * LSB
    clocked[3] -= 0.02 * LSB
    assert register_error_lsb(REGISTER_CODES, clocked, static) == pytest.approx(0.05, rel=1e-6)
    assert register_error_lsb(REGISTER_CODES, static, clocked) == pytest.approx(0.05, rel=1e-6)


def test_register_with_swapped_bits_reads_four_lsb():
    static = V0 + LSB * REGISTER_CODES
    swapped = np.array([code & ~0b1100 | (code >> 1 & 0b0100) | (code << 1 & 0b1000) for code in REGISTER_CODES])
    clocked = V0 + LSB * swapped
    assert register_error_lsb(REGISTER_CODES, clocked, static) == pytest.approx(4, rel=1e-6)


def test_register_needs_both_ends_and_equal_lengths():
    static = V0 + LSB * REGISTER_CODES
    with pytest.raises(ValueError, match="0 and 255"):
        register_error_lsb(REGISTER_CODES[:8], static[:8], static[:8])
    with pytest.raises(ValueError):
        register_error_lsb(REGISTER_CODES, static[:-1], static)
    with pytest.raises(ValueError, match="not positive"):
        register_error_lsb(REGISTER_CODES, static, static[::-1])


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def test_point_file_round_trip(tmp_path):
    path = write_points(tmp_path / "dnl_points.txt", ramp(), ideal_lines())
    points = read_points(path)
    assert np.allclose(points["level"], ramp(), rtol=0, atol=1e-12)
    assert np.array_equal(points["lines"], ideal_lines())
    assert np.array_equal(points["converged"], np.ones(256))


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_points(tmp_path / "absent.txt")


def test_too_few_points_raise(tmp_path):
    path = write_points(tmp_path / "dnl_points.txt", ramp(255), ideal_lines()[:255])
    with pytest.raises(ValueError, match="255 points"):
        read_points(path)
    with pytest.raises(ValueError):
        figures(ramp(2))


def test_garbled_line_raises(tmp_path):
    path = write_points(tmp_path / "dnl_points.txt", ramp(), ideal_lines())
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e-01", "x-01", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=":11:"):
        read_points(path)


def test_unordered_or_flat_input_raises(tmp_path):
    levels = ramp()
    path = write_points(tmp_path / "dnl_points.txt", levels, ideal_lines())
    lines = path.read_text().splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not 0 to 255"):
        read_points(path)
    with pytest.raises(ValueError, match="LSB is zero"):
        figures(np.full(256, V0))
    levels[7] = np.nan
    with pytest.raises(ValueError):
        figures(levels)
