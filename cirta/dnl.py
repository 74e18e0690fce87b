# ==============================================================================
# dnl.py  Static linearity figures of a DAC staircase
# ==============================================================================
import math
from pathlib import Path

import numpy as np

CODES = 256


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read_levels(path, count=CODES):
    """Levels of a wrdata file with one 'time level' row a code, in code order."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no level file")
    times, levels = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            time, level = float(words[0]), float(words[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a 'time level' row: {line.strip()!r}") from None
        if not (math.isfinite(time) and math.isfinite(level)) or (times and time <= times[-1]):
            raise ValueError(f"{path}:{number}: value not finite or time not rising: {line.strip()!r}")
        times.append(time)
        levels.append(level)
    if len(levels) != count:
        raise ValueError(f"{path}: {len(levels)} levels, {count} expected")
    return np.array(levels)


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
