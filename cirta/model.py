# ==============================================================================
# model.py  Error and noise model of the filter and DAC
# ==============================================================================
"""Nodal model of the filter core, the replica search and the DAC.

The filter is solved as Y(jw) v = i over its named nodes, from unit values
that block simulations give at one corner, the strays of the extracted
core and the amplifier's loaded gain A(jw) measured in place.
"""

import json
import math
import re
from pathlib import Path

import control
import numpy as np

BOLTZMANN = 1.380649e-23
CLOCK_HZ  = 2e6
BITS      = 8

# ------------------------------------------------------------------------------
# Design of the filter core
# ------------------------------------------------------------------------------
# Each capacitor is a quarter section, the wide mode's capacitor, and a
# three-quarter section that a node-side switch adds in the narrow mode. Each
# is a fixed array of equal MIM units with one trim unit, beside a binary
# bank split the same way: bit k holds 2^k units in its quarter section and
# 3 x 2^k in its three-quarter section. The quarter bank of C1 and C3 is
# switched at its bottom plates, that of C2 on its n2 side.
CAPACITORS = {
    "c1": {"top": "n1", "bottom": "vss", "unit": 24.48, "quarter": 29, "quarter_trim": 16.19,
           "three": 91, "three_trim": 2.0, "section": "s1", "bank": "xb1_b", "sections": "xb1_s",
           "floating": "bottom"},
    "c2": {"top": "n2", "bottom": "out", "unit": 12.46, "quarter": 27, "quarter_trim": 10.39,
           "three": 87, "three_trim": 12.3, "section": "s2", "bank": "xb2_t", "sections": "xb2_s",
           "floating": "top"},
    "c3": {"top": "n3", "bottom": "vss", "unit": 10.16, "quarter": 24, "quarter_trim": 9.93,
           "three": 86, "three_trim": 8.93, "section": "s3", "bank": "xb3_b", "sections": "xb3_s",
           "floating": "bottom"},
}
QUARTER_BITS = [1, 2, 4, 8, 16]
THREE_BITS   = [3, 6, 12, 24, 48]

# name: (node a, node b, units in parallel)
RESISTORS = {
    "r1":  ("n1",  "vss", 1),
    "r2a": ("n1",  "n12", 1),
    "r2b": ("n12", "n2",  1),
    "r3a": ("n2",  "n23", 1),
    "r3b": ("n23", "n3",  1),
    "rf":  ("out", "fb",  4),
    "rg":  ("fb",  "vss", 4),
}

SIGNAL_NODES = ["n1", "n12", "n2", "n23", "n3", "fb", "out"]

# DAC drains and wire on n1, as in the response testbench
DAC_CAPACITANCE = 0.18e-12

# Extracted net names of the core that stand for the signal nodes
NET_ALIASES = {"outs": "out", "outf": "out",
               "net_507_295_15_105": "n12", "net_515_295_15_105": "n23"}

# The pair's tail follows its gates in the closed loop, so strays to it
# carry no current and are left out
BOOTSTRAPPED = {"xamp_tail"}

# Elements that the replica does not track, each of which can be left out
# to show its share of an error: the amplifier's finite gain and lag, its
# input admittances, the switches' junctions and the switches themselves
PARTS = ("amplifier", "inputs", "junctions", "switches")

# The in-place gain holds the amplifier's common-mode response too, because
# n3 and fb swing together, so at low frequency it can even come out
# negative. Left out, the amplifier is this large instead.
IDEAL_GAIN = 1e9

# ------------------------------------------------------------------------------
# Design of the replica and its search
# ------------------------------------------------------------------------------
REPLICA = {
    "units":          16,
    "fixed":          [30.0, 30.0, 18.62],
    "bank_unit":      8.36,
    "bits":           [1, 2, 4, 8, 16],
    "parasitic_f":    0.087e-12,
    "threshold":      12 / 19,
    "charge_periods": 4,
}
TRIM_BITS = 5

# ------------------------------------------------------------------------------
# Target response
# ------------------------------------------------------------------------------
DENOMINATOR = [1.0, 0.59e6, 0.341e12, 0.749e17]
DC_GAIN     = 2.0


class ModelError(Exception):
    pass


def ideal_response():
    """K a0 / (s^3 + a2 s^2 + a1 s + a0) as a control transfer function."""
    return control.tf([DC_GAIN * DENOMINATOR[-1]], DENOMINATOR)


def gain_db(system, frequency_hz):
    response = control.evalfr(system, 2j * np.pi * frequency_hz)
    return 20 * np.log10(abs(response))


# ==============================================================================
# Parameters from the block simulations
# ==============================================================================
REQUIRED = {
    "corner":         str,
    "vdd":            float,
    "temp":           float,
    "resistor":       dict,
    "mim":            dict,
    "strays":         list,
    "switches":       list,
    "amplifier":      dict,
    "amplifier_wide": dict,
    "trim_code":      int,
    "dac":            dict,
    "transistor":     dict,
}
SWITCH_KEYS = ["g_on", "c_on", "c_off"]


AMPLIFIER_COLUMNS = ["frequency_hz", "real", "imag", "n3_real", "n3_imag", "fb_real", "fb_imag"]


def load_parameters(path):
    """Read and check a parameter file of the model bench."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no parameter file {path}")
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error}") from None
    if not isinstance(found, dict):
        raise ModelError(f"{path} holds no parameter table")
    for key, kind in REQUIRED.items():
        if key not in found:
            raise ModelError(f"{path} lacks {key}")
        value = found[key]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = found[key] = float(value)
        if not isinstance(value, kind) or isinstance(value, bool):
            raise ModelError(f"{path}: {key} is not a {kind.__name__}")
    check_numbers(found["resistor"], ["r_ohm", "c_body_f"], path)
    if found["resistor"]["r_ohm"] <= 0:
        raise ModelError(f"{path}: the resistor unit is not positive")
    check_numbers(found["mim"], [size_key(size) for size in mim_sizes()], path)
    check_numbers(found["transistor"], ["gain_10k_db", "gain_75k_rel_db", "wide_gain_300k_rel_db"], path)
    for table in ("amplifier", "amplifier_wide"):
        lengths = set()
        for key in AMPLIFIER_COLUMNS:
            column = found[table].get(key)
            if not isinstance(column, list) or not column:
                raise ModelError(f"{path}: {table}.{key} is missing")
            if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in column):
                raise ModelError(f"{path}: {table}.{key} holds a value that is not a number")
            lengths.add(len(column))
        if len(lengths) != 1:
            raise ModelError(f"{path}: the columns of {table} differ in length")
    for switch in found["switches"]:
        if not (isinstance(switch, dict) and isinstance(switch.get("ends"), list) and len(switch["ends"]) == 2
                and isinstance(switch.get("gate"), str)):
            raise ModelError(f"{path}: garbled switch {switch!r}")
        check_numbers(switch, SWITCH_KEYS, path)
    for key in ["codes", "volts"]:
        if not isinstance(found["dac"].get(key), list) or not found["dac"][key]:
            raise ModelError(f"{path}: dac.{key} is missing")
    for stray in found["strays"]:
        if not (isinstance(stray, list) and len(stray) == 3 and isinstance(stray[2], (int, float))):
            raise ModelError(f"{path}: garbled stray {stray!r}")
    return found


def check_numbers(table, keys, path):
    for key in keys:
        value = table.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ModelError(f"{path}: {key} is missing or not a number")


def parse_strays(netlist_text, block="filter_core"):
    """Capacitors of the extracted block as (net, net, farads)."""
    inside = False
    found = []
    for line in netlist_text.split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == block
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Cc":
            if len(words) < 4:
                raise ModelError(f"garbled capacitor line: {line}")
            try:
                value = float(words[3])
            except ValueError:
                raise ModelError(f"garbled capacitor value: {line}") from None
            found.append([words[1], words[2], value])
    if not found:
        raise ModelError(f"no capacitors of {block} in the netlist")
    return found


# ==============================================================================
# Filter
# ==============================================================================
class Network:
    """Admittance matrix over named nodes at one frequency; vss is ground."""

    def __init__(self, nodes, omega):
        self.index = {node: position for position, node in enumerate(nodes)}
        self.omega = omega
        self.matrix = np.zeros((len(nodes), len(nodes)), complex)

    def add(self, a, b, admittance):
        first, second = self.index.get(a), self.index.get(b)
        if first is not None:
            self.matrix[first, first] += admittance
        if second is not None:
            self.matrix[second, second] += admittance
        if first is not None and second is not None:
            self.matrix[first, second] -= admittance
            self.matrix[second, first] -= admittance

    def capacitor(self, a, b, farads):
        self.add(a, b, 1j * self.omega * farads)


def mim_sizes():
    """Side lengths in um of every MIM unit that the model uses."""
    sizes = {float(design[key]) for design in CAPACITORS.values() for key in ("unit", "quarter_trim", "three_trim")}
    return sorted(sizes | {float(size) for size in REPLICA["fixed"] + [REPLICA["bank_unit"]]})


def size_key(size):
    return f"{float(size):g}"


def mim(parameters, size):
    return parameters["mim"][size_key(size)]


def section_nets():
    """Every bank and section net of the core, which the network keeps as a node whatever its switch does."""
    nets = []
    for design in CAPACITORS.values():
        nets += [design["section"]] + [f"{design[kind]}{bit}" for kind in ("bank", "sections") for bit in range(TRIM_BITS)]
    return nets


def stray_node(net):
    """Signal node, bank or section node, ground (None) or left out (False) for an extracted net."""
    net = NET_ALIASES.get(net, net)
    if net in SIGNAL_NODES or net in section_nets():
        return net
    if net in BOOTSTRAPPED:
        return False
    return None


def switch_closed(gate, code, wide):
    """Whether the logic closes a switch on this gate line at a code and mode."""
    if gate == "narrow":
        return not wide
    match = re.fullmatch(r"trim(n?)([0-4])", gate)
    if not match:
        raise ModelError(f"a switch on the unknown gate line {gate}")
    return bool(code >> int(match[2]) & 1) and not (wide and match[1])


def capacitor_arrays(design):
    """(top net, bottom net, units, trim size or None) of every array of one capacitor."""
    top, bottom, floating = design["top"], design["bottom"], design["floating"]
    arrays = [(top, bottom, design["quarter"], design["quarter_trim"]),
              (design["section"], bottom, design["three"], design["three_trim"])]
    for bit in range(TRIM_BITS):
        bank = f"{design['bank']}{bit}"
        arrays.append((top, bank, QUARTER_BITS[bit], None) if floating == "bottom" else
                      (bank, bottom, QUARTER_BITS[bit], None))
        arrays.append((f"{design['sections']}{bit}", bottom, THREE_BITS[bit], None))
    return arrays


def network(parameters, code, frequency_hz, wide=False, leave_out=()):
    """Nodal matrix of the core at one frequency, with the amplifier's input and feedback nodes.

    Every bank and section net is a node. A closed switch joins its ends by
    its conductance and puts its own capacitance on its outer end, an open
    one puts only its off capacitance there. leave_out names parts that the
    replica does not track (PARTS), to show their share of an error.
    """
    omega = 2 * np.pi * frequency_hz
    net = Network(SIGNAL_NODES + section_nets(), omega)

    unit = parameters["resistor"]
    for a, b, parallel in RESISTORS.values():
        net.add(a, b, parallel / unit["r_ohm"])
        net.capacitor(a, "vss", parallel * unit["c_body_f"] / 2)
        net.capacitor(b, "vss", parallel * unit["c_body_f"] / 2)

    for design in CAPACITORS.values():
        for top, bottom, count, trim in capacitor_arrays(design):
            farads = count * mim(parameters, design["unit"]) + (mim(parameters, trim) if trim else 0.0)
            net.capacitor(top, bottom, farads)

    # a switch left out is an ideal one: closed it joins its ends, open it is nothing
    for switch in parameters["switches"]:
        a, b = switch["ends"]
        closed = switch_closed(switch["gate"], code, wide)
        outer = a if a != "vss" else b
        if "switches" in leave_out:
            if closed:
                net.add(a, b, 1e6)
            continue
        if closed:
            net.add(a, b, switch["g_on"])
        if "junctions" not in leave_out:
            net.capacitor(outer, "vss", switch["c_on"] if closed else switch["c_off"])

    for a, b, farads in parameters["strays"]:
        node_a, node_b = stray_node(a), stray_node(b)
        if node_a is False or node_b is False:
            continue
        node_a = node_a or "vss"
        node_b = node_b or "vss"
        if node_a != node_b:
            net.capacitor(node_a, node_b, farads)

    net.capacitor("n1", "vss", DAC_CAPACITANCE)
    if "inputs" not in leave_out:
        for node in ("n3", "fb"):
            net.add(node, "vss", input_admittance(parameters, node, frequency_hz, wide))
    return net


def amplifier_table(wide):
    return "amplifier_wide" if wide else "amplifier"


def amplifier_gain(parameters, frequency_hz, wide=False):
    """Loaded open-loop gain measured in place, in log magnitude and phase over log frequency."""
    frequency, gain = amplifier_column(parameters, "real", "imag", frequency_hz, wide)
    log_f = np.log(frequency)
    magnitude = np.interp(np.log(frequency_hz), log_f, np.log(np.abs(gain)))
    phase = np.interp(np.log(frequency_hz), log_f, np.unwrap(np.angle(gain)))
    return np.exp(magnitude + 1j * phase)


def input_admittance(parameters, node, frequency_hz, wide=False):
    """Admittance into an amplifier input, as capacitance and conductance over log frequency."""
    frequency, admittance = amplifier_column(parameters, f"{node}_real", f"{node}_imag", frequency_hz, wide)
    log_f, omega = np.log(frequency), 2 * np.pi * frequency
    conductance = np.interp(np.log(frequency_hz), log_f, admittance.real)
    capacitance = np.interp(np.log(frequency_hz), log_f, admittance.imag / omega)
    return conductance + 2j * np.pi * frequency_hz * capacitance


def amplifier_column(parameters, real, imag, frequency_hz, wide=False):
    table = parameters[amplifier_table(wide)]
    frequency = np.asarray(table["frequency_hz"], float)
    values = np.asarray(table[real], float) + 1j * np.asarray(table[imag], float)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ModelError("the amplifier's frequencies do not rise")
    if not frequency[0] <= frequency_hz <= frequency[-1]:
        raise ModelError(f"{frequency_hz:g} Hz lies outside the amplifier's table")
    return frequency, values


def solve(parameters, code, frequency_hz, injections=(("n1", 1.0),), input_noise=0.0, wide=False, leave_out=()):
    """Node voltages for currents injected into nodes, with out = A (v(n3) - v(fb) + e)."""
    net = network(parameters, code, frequency_hz, wide, leave_out)
    gain = IDEAL_GAIN if "amplifier" in leave_out else amplifier_gain(parameters, frequency_hz, wide)
    size = len(net.index)
    matrix = np.zeros((size + 1, size + 1), complex)
    matrix[:size, :size] = net.matrix
    current = np.zeros(size + 1, complex)
    for node, amps in injections:
        if node in net.index:
            current[net.index[node]] += amps

    # The amplifier's output is an extra unknown: its current leaves out
    out, n3, fb = net.index["out"], net.index["n3"], net.index["fb"]
    matrix[out, size] = -1.0
    matrix[size, out] = 1.0
    matrix[size, n3] = -gain
    matrix[size, fb] = gain
    current[size] = gain * input_noise
    voltages = np.linalg.solve(matrix, current)
    return {node: voltages[position] for node, position in net.index.items()}


def response(parameters, code, frequency_hz, wide=False, leave_out=()):
    """Output over the DAC's source voltage, which is the current times R1 at DC."""
    source = parameters["resistor"]["r_ohm"] / RESISTORS["r1"][2]
    return solve(parameters, code, frequency_hz, wide=wide, leave_out=leave_out)["out"] / source


def response_db(parameters, code, frequencies, wide=False, leave_out=()):
    return np.array([20 * np.log10(abs(response(parameters, code, f, wide, leave_out))) for f in frequencies])


def gain_figures(parameters, code, wide=False, leave_out=()):
    """The response bench's figures of one mode, under the same names."""
    if wide:
        gain_40k, gain_300k, gain_1200k = response_db(parameters, code, [40e3, 300e3, 1.2e6], True, leave_out)
        return {"wide_gain_40k_db": gain_40k, "wide_gain_300k_rel_db": gain_300k - gain_40k,
                "wide_atten_1200k_db": gain_40k - gain_1200k}
    gain_10k, gain_75k, gain_300k = response_db(parameters, code, [10e3, 75e3, 300e3], False, leave_out)
    return {"gain_10k_db": gain_10k, "gain_75k_rel_db": gain_75k - gain_10k,
            "atten_300k_db": gain_10k - gain_300k}


def wide_shares(parameters, code):
    """{part: dB} of the wide 300 kHz gain that each untracked part moves, relative to 40 kHz."""
    figure = "wide_gain_300k_rel_db"
    whole = gain_figures(parameters, code, wide=True)[figure]
    return {part: whole - gain_figures(parameters, code, wide=True, leave_out=(part,))[figure] for part in PARTS}


# ==============================================================================
# Replica and search
# ==============================================================================
def replica_tau(parameters, code):
    """Replica time constant at a code: 16 units charging the fixed part, bank and parasitics."""
    capacitance = sum(mim(parameters, size) for size in REPLICA["fixed"]) + REPLICA["parasitic_f"]
    on = sum(count for bit, count in enumerate(REPLICA["bits"]) if code >> bit & 1)
    capacitance += on * mim(parameters, REPLICA["bank_unit"])
    return REPLICA["units"] * parameters["resistor"]["r_ohm"] * capacitance


def replica_fast(parameters, code, offset_v=0.0, clock_hz=CLOCK_HZ):
    """The replica crosses the divider threshold before the compare edge."""
    threshold = REPLICA["threshold"] + offset_v / parameters["vdd"]
    if not 0 < threshold < 1:
        return threshold <= 0
    crossing = replica_tau(parameters, code) * math.log(1 / (1 - threshold))
    return crossing < REPLICA["charge_periods"] / clock_hz


def search_code(fast):
    """Successive approximation keeping the largest code whose replica is still fast."""
    code = 0
    for bit in reversed(range(TRIM_BITS)):
        trial = code | 1 << bit
        if fast(trial):
            code = trial
    return code


def model_code(parameters, offset_v=0.0):
    return search_code(lambda trial: replica_fast(parameters, trial, offset_v))


# ==============================================================================
# DAC
# ==============================================================================
def dac_levels(parameters):
    """All 256 source voltages, by superposition of the measured segment and bit levels.

    The measured codes hold 0, each binary LSB (1, 2, 4, 8) and each multiple
    of 16, so a code's level is its segment's level plus its LSB bits' steps.
    """
    table = dict(zip(parameters["dac"]["codes"], parameters["dac"]["volts"]))
    needed = [0, 1, 2, 4, 8] + list(range(16, 256, 16))
    missing = [code for code in needed if code not in table]
    if missing:
        raise ModelError(f"the DAC table lacks codes {missing}")
    levels = np.zeros(2 ** BITS)
    for code in range(2 ** BITS):
        segment = code & 0xF0
        levels[code] = table[segment] + sum(table[1 << bit] - table[0] for bit in range(4) if code >> bit & 1)
    return levels


def mismatched_levels(levels, unit_sigma, seed):
    """Levels with each of the 255 unit sources drawn with a relative sigma, fixed seed."""
    rng = np.random.default_rng(seed)
    unit = (levels[255] - levels[0]) / 255
    errors = rng.normal(0.0, unit_sigma, 255) * unit
    segments = [errors[16 * index:16 * index + 16].sum() for index in range(15)]
    bits = [errors[240:241].sum(), errors[241:243].sum(), errors[243:247].sum(), errors[247:255].sum()]
    result = levels.copy()
    for code in range(2 ** BITS):
        result[code] += sum(segments[:code >> 4]) + sum(bits[bit] for bit in range(4) if code >> bit & 1)
    return result


def linearity(levels):
    """DNL and end-point INL in LSB."""
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    dnl = np.diff(levels) / lsb - 1
    inl = (levels - levels[0]) / lsb - np.arange(len(levels))
    return dnl, inl


def tone_codes(samples, cycles, level_dbfs=0.0):
    amplitude = 10 ** (level_dbfs / 20) * (2 ** BITS - 1) / 2
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    return np.clip(np.round((2 ** BITS - 1) / 2 + amplitude * np.sin(phase)), 0, 2 ** BITS - 1).astype(int)


def sfdr_dbc(frequency, amplitude, tone_bin):
    """Carrier over the largest other line, DC excluded."""
    others = np.delete(amplitude[1:], tone_bin - 1)
    if amplitude[tone_bin] <= 0 or others.max() <= 0:
        raise ModelError("no carrier or no spur in the spectrum")
    return 20 * np.log10(amplitude[tone_bin] / others.max())


def filter_grid(parameters, code, samples, points=400):
    """The filter's magnitude on a log grid from the first bin of a record to the Nyquist frequency."""
    grid = np.geomspace(CLOCK_HZ / samples, CLOCK_HZ / 2, points)
    return grid, np.array([abs(response(parameters, code, f)) for f in grid])


def tone_spectrum(grid, shape, levels, samples, tone_hz=20e3):
    """Output amplitudes of a full-scale tone near tone_hz with an odd cycle count.

    Each line is the DAC's level spectrum times the hold's sinc and the
    filter's magnitude, interpolated from its log grid, because a solve at
    every bin takes far longer and the response is smooth on that grid.
    """
    cycles = int(round(tone_hz * samples / CLOCK_HZ)) | 1
    lines = np.fft.rfft(levels[tone_codes(samples, cycles)]) / samples * 2
    frequency = np.arange(len(lines)) * CLOCK_HZ / samples
    magnitude = np.interp(np.log(frequency[1:]), np.log(grid), np.log(shape))
    output = np.zeros(len(lines))
    output[1:] = np.abs(lines[1:]) * np.abs(np.sinc(frequency[1:] / CLOCK_HZ)) * np.exp(magnitude)
    return frequency, output, cycles


def tone_sfdr(parameters, code, levels, samples=4096, bandwidth_hz=500e3):
    """SFDR of a full-scale tone near 20 kHz, spurs up to bandwidth_hz."""
    grid, shape = filter_grid(parameters, code, samples)
    frequency, output, cycles = tone_spectrum(grid, shape, levels, samples)
    last = int(bandwidth_hz / CLOCK_HZ * samples) + 1
    return sfdr_dbc(frequency[:last], output[:last], cycles)


# ==============================================================================
# Noise
# ==============================================================================
def output_noise_density(parameters, code, frequency_hz, amplifier_v=0.0, dac_a=0.0):
    """Output noise in V/rtHz from the resistors' thermal noise, the amplifier and the DAC."""
    kelvin = parameters["temp"] + 273.15
    total = 0.0
    for a, b, parallel in RESISTORS.values():
        current = math.sqrt(4 * BOLTZMANN * kelvin * parallel / parameters["resistor"]["r_ohm"])
        out = solve(parameters, code, frequency_hz, injections=((a, current), (b, -current)))["out"]
        total += abs(out) ** 2
    if amplifier_v:
        total += abs(solve(parameters, code, frequency_hz, injections=(), input_noise=amplifier_v)["out"]) ** 2
    if dac_a:
        total += abs(solve(parameters, code, frequency_hz, injections=(("n1", dac_a),))["out"]) ** 2
    return math.sqrt(total)


def integrated_noise(parameters, code, low_hz=1e3, high_hz=150e3, points=60, **sources):
    """Noise integrated over a band, trapezoids on a log grid."""
    frequency = np.geomspace(low_hz, high_hz, points)
    density = np.array([output_noise_density(parameters, code, f, **sources) for f in frequency])
    return math.sqrt(np.trapezoid(density ** 2, frequency))
