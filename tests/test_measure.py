# ==============================================================================
# test_measure.py  Spectra, settling and records
# ==============================================================================
import math

import numpy as np
import pytest

from cirta.measure import (MeasureError, code_fundamental, harmonics, read_final_voltages, read_wrdata,
                           settle_time, thd_db)

TONE = 20e3


def tone(second=0.0, third=0.0, samples=4000, stop=150e-6):
    time = np.linspace(0, stop, samples)
    phase = 2 * np.pi * TONE * time
    return time, 0.7 + 0.3 * np.sin(phase) + second * np.sin(2 * phase + 0.4) + third * np.sin(3 * phase)


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------
def test_harmonic_amplitudes_are_found():
    time, value = tone(second=3e-3, third=1e-3)
    amplitudes = harmonics(time, value, TONE, 50e-6, 2)
    assert amplitudes[0] == pytest.approx(0.3, rel=1e-3)
    assert amplitudes[1] == pytest.approx(3e-3, rel=2e-2)
    assert amplitudes[2] == pytest.approx(1e-3, rel=2e-2)


def test_thd_of_known_harmonics():
    time, value = tone(second=3e-3, third=1e-3)
    expected = 10 * math.log10((3e-3 ** 2 + 1e-3 ** 2) / 0.3 ** 2)
    assert thd_db(harmonics(time, value, TONE, 50e-6, 2)) == pytest.approx(expected, abs=0.1)


def test_thd_doubles_by_six_db():
    time, small = tone(second=1e-3)
    _, large = tone(second=2e-3)
    step = thd_db(harmonics(time, large, TONE, 50e-6, 2)) - thd_db(harmonics(time, small, TONE, 50e-6, 2))
    assert step == pytest.approx(20 * math.log10(2), abs=0.1)


def test_window_outside_the_record_fails():
    time, value = tone(stop=90e-6)
    with pytest.raises(MeasureError):
        harmonics(time, value, TONE, 50e-6, 2)


def test_thd_without_fundamental_fails():
    with pytest.raises(MeasureError):
        thd_db(np.array([0.0, 1e-3, 1e-3]))


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def exponential(tau, release=5e-6, final=0.7, start=0.4, stop=100e-6, samples=20001):
    time = np.linspace(0, stop, samples)
    value = np.where(time < release, start, final + (start - final) * np.exp(-(time - release) / tau))
    return time, value


def test_settle_time_of_an_exponential():
    tau = 4e-6
    time, value = exponential(tau)
    settle, final = settle_time(time, value, 5e-6, 2.35e-3, 10e-6)
    assert final == pytest.approx(0.7, abs=1e-6)
    assert settle == pytest.approx(tau * math.log(0.3 / 2.35e-3), rel=1e-3)


def test_settle_time_takes_the_last_exit_from_the_band():
    time, value = exponential(2e-6)
    bump = (time > 60e-6) & (time < 61e-6)
    value = value + np.where(bump, 5e-3, 0.0)
    settle, _ = settle_time(time, value, 5e-6, 2.35e-3, 10e-6)
    assert settle == pytest.approx(61e-6 - 5e-6, abs=0.01e-6)


def test_falling_and_rising_steps_settle_alike():
    rising = settle_time(*exponential(3e-6, start=0.4, final=0.7), 5e-6, 2.35e-3, 10e-6)[0]
    falling = settle_time(*exponential(3e-6, start=1.0, final=0.7), 5e-6, 2.35e-3, 10e-6)[0]
    assert rising == pytest.approx(falling, rel=1e-6)


def test_unsettled_record_fails():
    time, value = exponential(40e-6)
    with pytest.raises(MeasureError):
        settle_time(time, value, 5e-6, 2.35e-3, 10e-6)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
def test_wrdata_is_read(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("".join(f" {t:e} {t * 2:e} {t:e} {t * 3:e}\n" for t in (0, 1, 2, 3, 4)))
    time, (first, second) = read_wrdata(path, 2)
    assert list(first) == [0, 2, 4, 6, 8] and list(second) == [0, 3, 6, 9, 12]


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_wrdata(tmp_path / "absent.txt", 1)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("0 1\n1 2\n2 x\n3 4\n4 5\n")
    with pytest.raises(MeasureError, match="numbers"):
        read_wrdata(path, 1)


def test_short_row_fails(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("0 1\n1 2\n2\n3 4\n4 5\n")
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(path, 1)


def test_repeated_time_keeps_the_last_value(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("0 1 0 5\n1 2 1 6\n1 3 1 7\n2 4 2 8\n3 5 3 9\n")
    time, (first, second) = read_wrdata(path, 2)
    assert list(time) == [0, 1, 2, 3] and list(first) == [1, 3, 4, 5] and list(second) == [5, 7, 8, 9]


def test_falling_time_fails(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("0 1\n2 2\n1 3\n3 4\n4 5\n")
    with pytest.raises(MeasureError, match="falls"):
        read_wrdata(path, 1)


# ------------------------------------------------------------------------------
# Code streams
# ------------------------------------------------------------------------------
def test_code_fundamental_of_a_known_sine():
    phase = 2 * np.pi * np.arange(100) / 100
    codes = 127.5 + 100 * np.sin(phase + 0.3) + 5 * np.sin(2 * phase)
    assert code_fundamental(codes, 20e3, 2e6) == pytest.approx(100, rel=1e-9)
    assert code_fundamental(127.5 + 50 * np.cos(phase), 20e3, 2e6) == pytest.approx(50, rel=1e-9)


def test_code_fundamental_needs_one_whole_period():
    with pytest.raises(MeasureError, match="one tone period"):
        code_fundamental(np.zeros(99), 20e3, 2e6)
    with pytest.raises(MeasureError, match="one tone period"):
        code_fundamental(np.zeros(100), 30e3, 2e6)
    codes = np.zeros(100)
    codes[5] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        code_fundamental(codes, 20e3, 2e6)


# ------------------------------------------------------------------------------
# Final state of an ASCII rawfile
# ------------------------------------------------------------------------------
# The layout of ngspice 45's ASCII rawfile (filetype=ascii, write), three points
# of a ramp into an RC of 1 us time constant: v(b) at 1 us is exp(-1).
RAW = """Title: * ramp into an RC
Date: Fri Dec 25 04:31:55  2026
Command: ngspice-45
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(a)\tvoltage
\t2\tv(xdac.vg)\tvoltage
\t3\ti(v1)\tcurrent
Values:
 0\t0.000000000000000e+00
\t0.000000000000000e+00
\t0.000000000000000e+00
\t0.000000000000000e+00

 1\t5.000000000000000e-07
\t5.000000000000000e-01
\t1.065306597126334e-01
\t-3.934693402873666e-04

 2\t1.000000000000000e-06
\t1.000000000000000e+00
\t3.678794411714423e-01
\t-6.321205588285577e-04
"""


def test_final_voltages_are_read(tmp_path):
    path = tmp_path / "ramp.raw"
    path.write_text(RAW)
    found = read_final_voltages(path)
    assert found == {"a": 1.0, "xdac.vg": pytest.approx(math.exp(-1), rel=1e-12)}


def test_missing_rawfile_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_final_voltages(tmp_path / "none.raw")


def test_short_rawfile_fails(tmp_path):
    path = tmp_path / "ramp.raw"
    path.write_text(RAW[:RAW.rindex(" 2\t")])
    with pytest.raises(MeasureError, match="values"):
        read_final_voltages(path)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "ramp.raw"
    path.write_text(RAW.replace("3.678794411714423e-01", "nan-ish"))
    with pytest.raises(MeasureError, match="not a number"):
        read_final_voltages(path)


def test_garbled_variable_line_fails(tmp_path):
    path = tmp_path / "ramp.raw"
    path.write_text(RAW.replace("\t2\tv(xdac.vg)\tvoltage", "\t2\tv(xdac.vg)"))
    with pytest.raises(MeasureError, match="unparsed variable line"):
        read_final_voltages(path)


def test_binary_or_complex_rawfile_fails(tmp_path):
    path = tmp_path / "ramp.raw"
    path.write_text(RAW.replace("Flags: real", "Flags: complex"))
    with pytest.raises(MeasureError, match="no real points"):
        read_final_voltages(path)
