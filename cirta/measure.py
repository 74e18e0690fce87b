# ==============================================================================
# measure.py  Figures from transient records of the testbenches
# ==============================================================================
import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
def read_wrdata(path, vectors):
    """Columns of an ngspice wrdata file: time, then one array per vector.

    wrdata writes each vector beside its own copy of the scale, so a file of
    n vectors has 2 n columns, and every scale column must agree.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(rows[-1]) != 2 * vectors:
            raise MeasureError(f"{path}:{number}: {len(rows[-1])} columns, {2 * vectors} expected")
    if len(rows) < 4:
        raise MeasureError(f"{path} holds {len(rows)} rows")
    table = np.array(rows)
    time = table[:, 0]
    if any(not np.array_equal(time, table[:, 2 * index]) for index in range(vectors)):
        raise MeasureError(f"{path}: the scale columns disagree")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time falls")
    # ngspice writes a breakpoint twice at times, so keep its last value
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], [table[keep, 2 * index + 1] for index in range(vectors)]


def read_final_voltages(path):
    """{node: voltage} at the last point of an ngspice ASCII rawfile.

    Node names lose their v( ) wrapping and are lower case; currents and the
    scale are left out.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().split("\n")
    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            start = number + 1
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
    else:
        raise MeasureError(f"{path} has no variable list")
    try:
        variables, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path} gives no variable or point count") from None
    if header.get("Flags") != "real" or points < 1:
        raise MeasureError(f"{path} holds no real points")
    names = []
    for line in lines[start:start + variables]:
        words = line.split()
        if len(words) != 3 or words[0] != str(len(names)):
            raise MeasureError(f"{path}: unparsed variable line {line!r}")
        names.append((words[1].lower(), words[2]))
    if lines[start + variables].strip() != "Values:":
        raise MeasureError(f"{path}: no values after the variable list")
    values = " ".join(lines[start + variables + 1:]).split()
    if len(values) != points * (variables + 1):
        raise MeasureError(f"{path}: {len(values)} values, {points * (variables + 1)} expected")
    try:
        last = [float(word) for word in values[-variables:]]
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if values[-variables - 1] != str(points - 1):
        raise MeasureError(f"{path}: the last point is not numbered {points - 1}")
    found = {}
    for (name, kind), value in zip(names, last):
        if kind == "voltage":
            found[name[2:-1] if name.startswith("v(") and name.endswith(")") else name] = value
    if not found:
        raise MeasureError(f"{path} holds no node voltage")
    return found


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------
def harmonics(time, value, tone_hz, start, periods, count=5, points_per_period=512):
    """Amplitudes of harmonics 1 to count over a whole number of periods from start."""
    stop = start + periods / tone_hz
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the record from {time[0]:.4g} s to {time[-1]:.4g} s does not cover {start:.4g} s to {stop:.4g} s")
    samples = periods * points_per_period
    grid = start + np.arange(samples) * (stop - start) / samples
    spectrum = np.fft.rfft(np.interp(grid, time, value)) * 2 / samples
    return np.abs(spectrum[[periods * order for order in range(1, count + 1)]])


def thd_db(amplitudes):
    """Total harmonic distortion of harmonics 2 and up, against the fundamental."""
    fundamental, rest = amplitudes[0], np.asarray(amplitudes[1:])
    if len(rest) == 0 or not fundamental > 0:
        raise MeasureError("no fundamental or no harmonics to compare")
    return 10 * math.log10(max(np.sum(rest ** 2), 1e-300) / fundamental ** 2)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def settle_time(time, value, release, tolerance, final_window):
    """Time after release until value stays within tolerance of its final value.

    The final value is the mean over the last final_window seconds, and the
    record must be still there (peak to peak under a quarter of tolerance).
    """
    tail = time >= time[-1] - final_window
    if time[-1] - final_window <= release or np.count_nonzero(tail) < 2:
        raise MeasureError("the record ends too soon after release")
    final = float(np.mean(value[tail]))
    drift = float(np.ptp(value[tail]))
    if drift >= tolerance / 4:
        raise MeasureError(f"the output still moves by {drift:.3g} at the end of the record")
    after = time >= release
    outside = np.nonzero(after & (np.abs(value - final) > tolerance))[0]
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    if last + 1 >= len(time):
        raise MeasureError("the output is outside its band at the end of the record")
    # Where the record leaves the band for good, between two samples
    low, high = abs(value[last] - final), abs(value[last + 1] - final)
    share = (low - tolerance) / (low - high) if low != high else 0.0
    crossing = time[last] + share * (time[last + 1] - time[last])
    return crossing - release, final


# ------------------------------------------------------------------------------
# Code streams
# ------------------------------------------------------------------------------
def code_fundamental(codes, tone_hz, clock_hz):
    """Amplitude of the fundamental over one whole tone period of codes, one code a clock period."""
    codes = np.asarray(codes, dtype=float)
    count = clock_hz / tone_hz
    if abs(count - round(count)) > 1e-9 or len(codes) != round(count):
        raise MeasureError(f"{len(codes)} codes do not make one tone period of {count:g} clock periods")
    if not np.all(np.isfinite(codes)):
        raise MeasureError("a code is not finite")
    phase = 2 * np.pi * np.arange(len(codes)) / len(codes)
    return float(2 * abs(np.sum(codes * np.exp(-1j * phase))) / len(codes))
