# ==============================================================================
# noise.py  Group shares of an ngspice .noise run
# ==============================================================================
import math
import re

TOTAL = "onoise_total"

# integrated output noise of one device or generator, as `print all` gives it
ENTRY = re.compile(r"(?m)^\s*(onoise_total(?:[._]\S+)?)\s*=\s*([-+0-9.eE]+)\s*$")


class NoiseError(Exception):
    pass


def integrated(text):
    """{name: Vrms} of every integrated output noise entry in ngspice's printout."""
    found = {name: float(value) for name, value in ENTRY.findall(text)}
    if TOTAL not in found:
        raise NoiseError("the printout holds no onoise_total")
    if any(value < 0 or not math.isfinite(value) for value in found.values()):
        raise NoiseError("the printout holds a negative or non-finite noise entry")
    return found


def device_totals(found):
    """{device: Vrms} with each device's generators left out.

    ngspice names a generator after its device, with a dot (MOSFET) or an
    underscore (resistor) and the generator's name added, so an entry that
    extends another entry that way is a generator and not a device.
    """
    names = [name for name in found if name != TOTAL]
    devices = {}
    for name in names:
        if any(name != other and name.startswith((other + ".", other + "_")) for other in names):
            continue
        devices[name[len(TOTAL) + 1:]] = found[name]
    if not devices:
        raise NoiseError("the printout holds no device entries; run .noise with a points-per-summary count")
    return devices


def group_shares(found, groups, tolerance=0.01):
    """{group: Vrms} for groups given as (name, pattern) in order of precedence.

    A device goes to the first group whose pattern it matches, and every
    device left goes to "other". Shares add in power, and their sum must
    give the run's own total within the tolerance.
    """
    devices = device_totals(found)
    power = {name: 0.0 for name, _ in groups}
    power["other"] = 0.0
    for device, value in devices.items():
        group = next((name for name, pattern in groups if re.search(pattern, device)), "other")
        power[group] += value ** 2
    total = found[TOTAL]
    summed = math.sqrt(sum(power.values()))
    if total <= 0 or abs(summed - total) > tolerance * total:
        raise NoiseError(f"the devices add up to {summed:.4g} V against a total of {total:.4g} V")
    return {name: math.sqrt(value) for name, value in power.items()}
