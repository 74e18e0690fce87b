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


# ------------------------------------------------------------------------------
# Groups of an extracted block
# ------------------------------------------------------------------------------
FEEDBACK_NETS = {"outs", "fb"}


def core_groups(netlist_text, block="filter_core", instance="xcore"):
    """(group, pattern) of every device of the filter core, from its nets.

    An extracted netlist numbers its devices and names inner nodes by place,
    so they are grouped by what they connect: resistors on fb or outs form the
    feedback pair, resistors on the amplifier's own nets belong to it, every
    other resistor to the ladder, MOS devices gated by a trim line or by
    narrow to the banks, and the rest to the amplifier.
    """
    text = re.sub(r"\n\+", " ", netlist_text)
    match = re.search(rf"(?ims)^\.subckt\s+{block}\b[^\n]*\n(.*?)^\.ends", text)
    if not match:
        raise NoiseError(f"the netlist has no .subckt {block}")
    groups = []
    for line in match[1].split("\n"):
        words = [word for word in line.split() if "=" not in word]
        if len(words) < 4 or words[0][:1].lower() != "x":
            continue
        name, model = words[0].lower(), words[-1].lower()
        nets = [word.lower() for word in words[1:-1]]
        if "res_" in model:
            ends = set(nets[:2])
            inside = any(net.startswith("xamp") for net in ends)
            group = "feedback" if ends & FEEDBACK_NETS else "amplifier" if inside else "ladder"
        elif "fet" in model:
            group = "banks" if nets[1].startswith("trim") or nets[1] == "narrow" else "amplifier"
        else:
            continue
        groups.append((group, rf"\.{instance}\.{re.escape(name)}\."))
    if not groups:
        raise NoiseError(f"the .subckt {block} holds no resistor or transistor")
    return groups
