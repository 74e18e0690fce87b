# ==============================================================================
# model.py  Block simulations feeding the filter and DAC model
# ==============================================================================
"""Run the blocks at one corner, fit the model to them, compare on the 75 kHz
gain and, in the wide mode, on the 300 kHz gain.

The transistors' figures are the extracted core's .ac at the code of the
replica search, in both modes, from v(n1) and without the zero-order hold.
The model's figures are its own response at the code that its own replica
equations give, so a replica or bank that differs from the design shows up
as disagreement.
"""

import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cirta import model, ngspice, switches  # noqa: E402
from cirta.dnl import LINES, expected_lines  # noqa: E402
from cirta.measure import read_wrdata  # noqa: E402
from cirta.search import (CORE_GAINS, GAIN_FIGURES, WIDE_FIGURES, WIDE_GAINS, core_fixture,  # noqa: E402
                          response_code, run_bench)

DAC_CODES = [0, 1, 2, 4, 8] + list(range(16, 256, 16))
MIM_SIZES = model.mim_sizes()
PAIR_MODEL = "sky130_fd_pr__pfet_01v8_lvt"

# ------------------------------------------------------------------------------
# Units, amplifier in place and core response
# ------------------------------------------------------------------------------
BLOCKS = """\
* model  Units and the extracted core at the searched code
.include "{header}"
.include "{netlist}"

* ==============================================================================
* Resistor unit, both ends, and MIM units
* ==============================================================================
vra    ra     0   dc 0.35 ac 1
vrb    rb     0   dc 0
xunit  ra     rb  0 sky130_fd_pr__res_high_po_1p41 l=85.63
{mims}
* ==============================================================================
* Core as in the response testbench
* ==============================================================================
{fixture}
.control
{gains}{amplifier}wrdata amplifier.txt amp_re amp_im ya_re ya_im yb_re y3_re y3_im yf_re yf_im
{mim_writes}
{wide}{amplifier}wrdata amplifier_wide.txt amp_re amp_im y3_re y3_im yf_re yf_im
.endc
.end
"""

# ------------------------------------------------------------------------------
# DAC levels
# ------------------------------------------------------------------------------
DAC = """\
* model  DAC core levels at the segment and bit codes
.include "{header}"
.include "{netlist}"

vdd      vdd    0      {{vdd}}
vss      vss    0      0
iref     ibias  vss    dc 10u
vpd      pdsrc  vss    0
rpd      pdsrc  pd     1k
vfon     fonsrc vss    {{vdd}}
rfon     fonsrc filter_on 1k
{bits}
xdac     b0 b1 b2 b3 m0 m1 m2 m3 pd filter_on ibias n1 vdd vss dac
xrload   n1     vss    vss    sky130_fd_pr__res_high_po_1p41 l=85.63

.nodeset v(ibias)={{vdd-1.2}}  v(xdac.vcas)={{vdd-1.2}} v(xdac.vg)={{vdd-1.2}}
.nodeset v(xdac.lpg)={{vdd-0.6}}
.nodeset v(xdac.sref)={{vdd-0.65}} v(xdac.sp)={{vdd-0.65}}

.control
optran 1 1 1 0 10u 0
option klu
{points}
.endc
.end
"""

BIT_NAMES = ["b0", "b1", "b2", "b3", "m0", "m1", "m2", "m3"]

# the amplifier's loaded gain and input admittances in place, and the unit
# resistor's admittance at both ends
AMPLIFIER = """\
let amp = v(out) / (v(xcore.n3) - v(xcore.fb))
let amp_re = real(amp)
let amp_im = imag(amp)
let ya_re  = real(-i(vra))
let ya_im  = imag(-i(vra))
let yb_re  = real(i(vrb))
let y3_re  = real(i(v.xcore.vprobe_n3) / v(xcore.n3))
let y3_im  = imag(i(v.xcore.vprobe_n3) / v(xcore.n3))
let yf_re  = real(i(v.xcore.vprobe_fb) / v(xcore.fb))
let yf_im  = imag(i(v.xcore.vprobe_fb) / v(xcore.fb))
"""

# ------------------------------------------------------------------------------
# Switches of the banks and sections
# ------------------------------------------------------------------------------
# Each switch alone, its ends at the node's level. The closed switch's
# conductance comes from a drive of its outer end with the other end held,
# and the capacitance that it puts on its node from a drive of both ends
# together, because through its few ohms the section side moves with the
# node and loads it with its half of the channel and its own junction. A
# switch with one end on vss is driven from its outer end alone, and the
# open switch too, whose far side floats with its section.
SWITCH_HZ = 300e3
SWITCHES = """\
* model  Bank and section switches alone, closed and open
.include "{header}"
vgate  gate 0 {{vdd}}
{devices}
.control
ac lin 1 {frequency:g} {frequency:g}
{conductance}
{together}
ac lin 1 {frequency:g} {frequency:g}
{closed}
{apart}
alter vgate dc = 0
ac lin 1 {frequency:g} {frequency:g}
{opened}
.endc
.end
"""



def probed_netlist(netlist_text):
    """The netlist with a 0 V source between each amplifier input and its pair's gates.

    The sources carry the amplifier's input current, so its input admittance
    is measured in place, with every stray of the extracted core around it.
    """
    lines, inside, probed = [], False, {"n3": 0, "fb": 0}
    for line in netlist_text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1] == "filter_core"
        elif words and words[0].lower() == ".ends" and inside:
            lines += [f"vprobe_{node} {node} {node}_gate 0" for node in probed]
            inside = False
        elif inside and len(words) > 5 and words[5] == PAIR_MODEL and words[2] in probed:
            probed[words[2]] += 1
            words[2] += "_gate"
            line = " ".join(words)
        lines.append(line)
    if not probed["n3"] or probed["n3"] != probed["fb"]:
        raise ngspice.SimulationError("the extracted core has no matching pair devices on n3 and fb")
    return "\n".join(lines)


def blocks_deck(header, netlist, code):
    mims, writes = [], []
    for index, size in enumerate(MIM_SIZES):
        mims.append(f"vc{index}   cm{index}  0  dc 0 ac 1\n"
                    f"xc{index}   cm{index}  0  sky130_fd_pr__cap_mim_m3_1 w={size:g} l={size:g}\n")
        writes.append(f"let mim_{index} = real(-imag(i(vc{index})[0]) / (2 * pi * frequency[0]))\n"
                      f"print mim_{index}")
    return BLOCKS.format(header=header, netlist=netlist, fixture=core_fixture(code), gains=CORE_GAINS,
                         wide=WIDE_GAINS, amplifier=AMPLIFIER, mims="".join(mims),
                         mim_writes="\n".join(writes))


def switch_deck(header, devices, level):
    """The switches deck, and (outer, inner, gate) of each switch in its order."""
    lines, found = [], []
    runs = {"conductance": [], "together": [], "closed": [], "apart": [], "opened": []}
    for index, ((name, nets, kind, parameters), outer, inner, gate) in enumerate(switches.bank_switches(devices)):
        volts = 0.0 if "vss" in (outer, inner) else level
        drain, _, source, _ = nets
        ends = [f"a{index}" if net == outer else f"b{index}" for net in (drain, source)]
        lines += [f"va{index} a{index} 0 dc {volts:.6g} ac 1", f"vb{index} b{index} 0 dc {volts:.6g} ac 0",
                  f"xs{index} {ends[0]} gate {ends[1]} 0 {kind} {' '.join(parameters)}"]
        for run, current in (("conductance", f"-i(va{index})"), ("opened", f"-i(va{index})"),
                             ("closed", f"-i(va{index}) - i(vb{index})")):
            runs[run] += [f"let y_re = real({current})", f"let y_im = imag({current})",
                          f"echo {run}_{index} = $&y_re $&y_im"]
        if inner != "vss":
            runs["together"].append(f"alter @vb{index}[acmag] = 1")
            runs["apart"].append(f"alter @vb{index}[acmag] = 0")
        found.append((outer, inner, gate))
    deck = SWITCHES.format(header=header, devices="\n".join(lines), frequency=SWITCH_HZ,
                           **{run: "\n".join(text) for run, text in runs.items()})
    return deck, found


def switch_table(text, found):
    """The model's switch entries from the switches deck's printout."""
    values = {}
    for line in text.split("\n"):
        words = line.split()
        if len(words) >= 4 and words[1] == "=" and words[0].startswith(("conductance_", "closed_", "opened_")):
            values[words[0]] = complex(float(words[2]), float(words[3]))
    omega = 2 * np.pi * SWITCH_HZ
    table = []
    for index, (outer, inner, gate) in enumerate(found):
        runs = [values.get(f"{run}_{index}") for run in ("conductance", "closed", "opened")]
        if any(value is None for value in runs):
            raise ngspice.SimulationError(f"the switches deck printed no admittance of switch {index}")
        conductance, closed, opened = runs
        if not conductance.real > 0:
            raise ngspice.SimulationError(f"switch {index} between {outer} and {inner} does not conduct")
        table.append({"ends": [outer, inner], "gate": gate, "g_on": conductance.real,
                      "c_on": closed.imag / omega, "c_off": opened.imag / omega})
    return table


def dac_deck(header, netlist, supply):
    bits = []
    for name in BIT_NAMES:
        bits.append(f"v{name}      s{name}    vss    0\nr{name}      s{name}    {name}     1k")
    lines = " ".join(f"v(xdac.{line})" for line in LINES)
    points = []
    for code in DAC_CODES:
        for bit, name in enumerate(BIT_NAMES):
            points.append(f"alter v{name} dc = {supply if code >> bit & 1 else 0}")
        points += ["op", f"print v(vdd) v(n1) {lines}"]
    return DAC.format(header=header, netlist=netlist, bits="\n".join(bits), points="\n".join(points))


def dac_levels(text, supply):
    """Level of n1 at each DAC code, each point checked for convergence and decoder lines."""
    rows = []
    for line in text.split("\n"):
        words = line.split("=")
        if len(words) == 2 and words[0].strip() == "v(vdd)":
            rows.append({"v(vdd)": float(words[1])})
        elif len(words) == 2 and rows and words[0].strip().startswith("v("):
            rows[-1][words[0].strip()] = float(words[1])
    points = rows
    if len(points) != len(DAC_CODES):
        raise ngspice.SimulationError(f"the DAC deck gave {len(points)} points, {len(DAC_CODES)} expected")
    volts = []
    for code, point in zip(DAC_CODES, points):
        if abs(point["v(vdd)"] - supply) > 1e-6:
            raise ngspice.SimulationError(f"DAC code {code}: the operating point did not converge")
        for line, wanted in zip(LINES, expected_lines(code)):
            level = point[f"v(xdac.{line})"]
            if wanted and level < 0.9 * supply or not wanted and level > 0.1 * supply:
                raise ngspice.SimulationError(f"DAC code {code}: decoder line {line} at {level:.3f} V")
        volts.append(point["v(n1)"])
    return volts


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    supply = float(os.environ["SIGNOFF_VDD"])
    netlist_text = Path(netlist).read_text(errors="replace")

    # Transistors: the replica search, then the core at its code
    code = response_code(folder, header, netlist)
    probed = folder / "probed_core.spice"
    probed.write_text(probed_netlist(netlist_text))
    text = ngspice.run(blocks_deck(header, probed, code), folder, "blocks")
    found = ngspice.figures(text)
    for name in GAIN_FIGURES + WIDE_FIGURES:
        if name not in found:
            raise ngspice.SimulationError(f"the blocks deck printed no {name}")
    mims = {}
    for index, size in enumerate(MIM_SIZES):
        key = f"mim_{index}"
        if key not in found:
            raise ngspice.SimulationError(f"the blocks deck printed no {key}")
        mims[model.size_key(size)] = found[key]
    names = ["amp_re", "amp_im", "ya_re", "ya_im", "yb_re", "y3_re", "y3_im", "yf_re", "yf_im"]
    frequency, columns = read_wrdata(folder / "amplifier.txt", len(names))
    table = {name: list(map(float, column)) for name, column in zip(names, columns)}
    wide_names = ["amp_re", "amp_im", "y3_re", "y3_im", "yf_re", "yf_im"]
    wide_frequency, columns = read_wrdata(folder / "amplifier_wide.txt", len(wide_names))
    wide_table = {name: list(map(float, column)) for name, column in zip(wide_names, columns)}

    # Unit resistor as a pi: series from the far end's current, body from the rest
    series = table["yb_re"][0]
    body_index = int(np.argmin(np.abs(frequency - 100e3)))
    body = 2 * table["ya_im"][body_index] / (2 * np.pi * frequency[body_index])

    # switches at the nodes' level, the DAC's 17.5 uA in R1
    devices = switches.flatten(netlist_text)
    deck, found_switches = switch_deck(header, devices, 17.5e-6 / series)
    switch_entries = switch_table(ngspice.run(deck, folder, "switches"), found_switches)

    dac_text = ngspice.run(dac_deck(header, netlist, supply), folder, "dac")

    parameters = {
        "corner":     os.environ.get("SIGNOFF_CORNER", "unknown"),
        "vdd":        supply,
        "temp":       float(os.environ["SIGNOFF_TEMP"]),
        "resistor":   {"r_ohm": 1 / series, "c_body_f": body},
        "mim":        mims,
        "strays":     model.parse_strays(netlist_text),
        "switches":   switch_entries,
        "amplifier":  {"frequency_hz": frequency.tolist(), "real": table["amp_re"], "imag": table["amp_im"],
                       "n3_real": table["y3_re"], "n3_imag": table["y3_im"],
                       "fb_real": table["yf_re"], "fb_imag": table["yf_im"]},
        "amplifier_wide": {"frequency_hz": wide_frequency.tolist(), "real": wide_table["amp_re"],
                           "imag": wide_table["amp_im"], "n3_real": wide_table["y3_re"],
                           "n3_imag": wide_table["y3_im"], "fb_real": wide_table["yf_re"],
                           "fb_imag": wide_table["yf_im"]},
        "trim_code":  code,
        "dac":        {"codes": DAC_CODES, "volts": dac_levels(dac_text, supply)},
        "transistor": {name: found[name] for name in GAIN_FIGURES + WIDE_FIGURES},
    }
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1))

    # Model, read back as any user of the parameter file would
    parameters = model.load_parameters(folder / "model_parameters.json")
    predicted = model.model_code(parameters)
    figures = model.gain_figures(parameters, predicted)
    wide = model.gain_figures(parameters, predicted, wide=True)
    shares = model.wide_shares(parameters, predicted)
    levels = model.dac_levels(parameters)
    sfdr = model.tone_sfdr(parameters, predicted, levels)

    print(f"trim_code = {code}")
    print(f"model_code = {predicted}")
    print(f"gain_75k_rel_db = {found['gain_75k_rel_db']:.4f}")
    print(f"model_gain_10k_db = {figures['gain_10k_db']:.4f}")
    print(f"model_gain_75k_rel_db = {figures['gain_75k_rel_db']:.4f}")
    print(f"model_atten_300k_db = {figures['atten_300k_db']:.4f}")
    print(f"gain_75k_error_db = {abs(figures['gain_75k_rel_db'] - found['gain_75k_rel_db']):.4f}")
    print(f"wide_gain_300k_rel_db = {found['wide_gain_300k_rel_db']:.4f}")
    print(f"model_wide_gain_40k_db = {wide['wide_gain_40k_db']:.4f}")
    print(f"model_wide_gain_300k_rel_db = {wide['wide_gain_300k_rel_db']:.4f}")
    print(f"model_wide_atten_1200k_db = {wide['wide_atten_1200k_db']:.4f}")
    print(f"gain_300k_error_db = {abs(wide['wide_gain_300k_rel_db'] - found['wide_gain_300k_rel_db']):.4f}")
    for part, share in shares.items():
        print(f"wide_share_{part}_db = {share:.4f}")
    print(f"sfdr_dbc = {sfdr:.2f}")


if __name__ == "__main__":
    run_bench("model", main)
