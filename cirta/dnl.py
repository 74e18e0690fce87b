# ==============================================================================
# dnl.py  Static linearity of the DAC from its code levels
# ==============================================================================
import math
from pathlib import Path

import numpy as np

CODES = 256


# ------------------------------------------------------------------------------
# Operating points of the DAC core
# ------------------------------------------------------------------------------
# Thermometer lines t1 to t15 follow code[7:4], the binary drivers b0n to b3n
# are the inverted code[3:0].
LINES = [f"t{segment}" for segment in range(1, 16)] + [f"b{bit}n" for bit in range(4)]


def expected_lines(code):
    """Logic levels (0 or 1) of the decoder lines that code must give, in LINES order."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0 to {CODES - 1}")
    segments = code >> 4
    return [int(segments >= segment) for segment in range(1, 16)] + [1 - (code >> bit & 1) for bit in range(4)]


def read_points(path, count=CODES):
    """Converged flag, level and decoder lines of each code from the dnl bench's wrdata file.

    The file holds, each beside its own copy of the code scale, the converged
    flag (the point's supply over the first point's, 0 where the point
    failed), the level of n1, and one column per decoder line.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no operating point file")
    columns = 2 * (2 + len(LINES))
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(row) != columns or not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number}: {len(row)} columns or a value not finite, {columns} finite expected")
        if any(row[index] != row[0] for index in range(0, columns, 2)):
            raise ValueError(f"{path}:{number}: the code columns disagree")
        rows.append(row)
    if len(rows) != count:
        raise ValueError(f"{path}: {len(rows)} points, {count} expected")
    table = np.array(rows)
    if not np.array_equal(table[:, 0], np.arange(count)):
        raise ValueError(f"{path}: the codes are not 0 to {count - 1} in order")
    return {"converged": table[:, 1], "level": table[:, 3], "lines": table[:, 5::2]}


def check_points(points, supply, margin=0.1):
    """Raise unless every point converged and its decoder lines match its code.

    A line counts as high above 1 - margin of the supply and as low below
    margin, so a line stuck between the rails fails as well.
    """
    converged, lines = np.asarray(points["converged"]), np.asarray(points["lines"], dtype=float)
    failed = np.nonzero(np.abs(converged - 1) > 1e-6)[0]
    if len(failed):
        raise ValueError(f"{len(failed)} operating points did not converge, first at code {failed[0]}")
    if lines.shape != (len(converged), len(LINES)):
        raise ValueError(f"decoder lines of shape {lines.shape}, {(len(converged), len(LINES))} expected")
    if not supply > 0:
        raise ValueError(f"supply {supply} is not positive")
    for code, row in enumerate(lines):
        wanted = np.array(expected_lines(code))
        wrong = (wanted == 1) & (row < (1 - margin) * supply) | (wanted == 0) & (row > margin * supply)
        if np.any(wrong):
            names = ", ".join(f"{LINES[index]} at {row[index]:.3f} V" for index in np.nonzero(wrong)[0])
            raise ValueError(f"code {code}: decoder lines disagree with the code ({names})")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def endpoint_lsb(levels):
    levels = _checked(levels)
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if lsb == 0:
        raise ValueError("first and last levels are equal, so the LSB is zero")
    return lsb


def steps_lsb(levels):
    """Code steps V(k+1) - V(k) in endpoint LSB."""
    levels = _checked(levels)
    return np.diff(levels) / endpoint_lsb(levels)


def dnl_lsb(levels):
    return steps_lsb(levels) - 1


def inl_lsb(levels):
    levels = _checked(levels)
    lsb = endpoint_lsb(levels)
    return (levels - levels[0] - lsb * np.arange(len(levels))) / lsb


def figures(levels):
    """Worst DNL and INL magnitudes, smallest step, and the LSB in mV."""
    return {
        "dnl_max_lsb":  float(np.max(np.abs(dnl_lsb(levels)))),
        "step_min_lsb": float(np.min(steps_lsb(levels))),
        "inl_max_lsb":  float(np.max(np.abs(inl_lsb(levels)))),
        "lsb_mv":       float(endpoint_lsb(levels) * 1e3),
    }


def _checked(levels):
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 3:
        raise ValueError(f"at least 3 levels are needed, got shape {levels.shape}")
    if not np.all(np.isfinite(levels)):
        raise ValueError("levels hold a value that is not finite")
    return levels


# ------------------------------------------------------------------------------
# Register against operating points
# ------------------------------------------------------------------------------
def register_error_lsb(codes, clocked, static):
    """Largest difference between levels taken through the register and operating points, in LSB.

    The LSB is the operating points' span from code 0 to code 255 over 255,
    so both codes must be among those given.
    """
    codes = np.asarray(codes)
    clocked, static = _checked(clocked), _checked(static)
    if not (len(codes) == len(clocked) == len(static)):
        raise ValueError(f"{len(codes)} codes, {len(clocked)} clocked and {len(static)} static levels")
    if not np.array_equal(codes, np.round(codes)) or np.any((codes < 0) | (codes >= CODES)):
        raise ValueError("codes must be whole numbers from 0 to 255")
    if 0 not in codes or CODES - 1 not in codes:
        raise ValueError("codes 0 and 255 are needed for the LSB")
    lsb = (static[codes == CODES - 1][0] - static[codes == 0][0]) / (CODES - 1)
    if not lsb > 0:
        raise ValueError(f"the LSB from the operating points is {lsb:.4g} V, not positive")
    return float(np.max(np.abs(clocked - static)) / lsb)
