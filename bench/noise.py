# ==============================================================================
# noise.py  Output noise of the analog path at a static code
# ==============================================================================
"""Run the response search, then .noise of the DAC core, bias and filter core.

The analog path carries no flop, so its operating point has one solution.
The trim code is the one that the response search finds at the same corner,
and the DAC core takes mid-scale code 128 as DC levels.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cirta import ngspice  # noqa: E402
from cirta.noise import core_groups, group_shares, integrated  # noqa: E402
from cirta.search import KIT_CELLS, response_code, run_bench  # noqa: E402

LOW_HZ     = 1e3
HIGH_HZ    = 150e3
CODE       = 128
TRIM_BITS  = 5
DAC_BITS   = ["b0", "b1", "b2", "b3", "m0", "m1", "m2", "m3"]

# device paths of each group, in order of precedence
GROUPS = [
    ("ladder",    r"\.xcore\.xr[123][ab]?\."),
    ("feedback",  r"\.xcore\.xr[fg]\d\."),
    ("amplifier", r"\.xcore\.xamp\."),
    ("banks",     r"\.xcore\.xb\d\."),
    ("dac",       r"\.xdac\."),
    ("bias",      r"\.xbias\."),
]

DECK = """\
* noise  output noise of the analog path at code {code} and trim code {trim}
.include "{header}"
.include "{netlist}"
{cells}
* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdd    vdd    0  {{vdd}}
vhost  host   0  {{vdd}}
iref   host   iref  dc 10u ac 1
vpd    pd_src 0  0
rpd    pd_src pd 1k

* ------------------------------------------------------------------------------
* Code and trim levels through 1 kOhm each
* ------------------------------------------------------------------------------
{levels}
* ------------------------------------------------------------------------------
* Analog path as in the top level, without the register and the logic
* ------------------------------------------------------------------------------
xbias  iref pd ibias_dac ibias_amp vdd 0                              bias
xdac   b0 b1 b2 b3 m0 m1 m2 m3 pd ibias_dac vdac vdd 0                dac
xcore  vdac out out trim0 trim1 trim2 trim3 trim4 ibias_amp pd vdd 0  filter_core
cwire_ibdac  ibias_dac  0  30f
cwire_ibamp  ibias_amp  0  30f
cload  out  0  5p

* ------------------------------------------------------------------------------
* Operating point, then noise at the output and at n1
* ------------------------------------------------------------------------------
* The transient operating point is deselected, so a point that fails errors
* instead of leaving a stale level. KLU breaks .noise, so the default
* solver is kept.
.control
optran 1 1 1 0 10u 0
op
let supply_v    = v(vdd)
let vdac_v      = v(vdac)
let out_v       = v(out)
let ibias_dac_v = v(ibias_dac)
let ibias_amp_v = v(ibias_amp)
let iref_v      = v(iref)
{readback}
print supply_v vdac_v out_v ibias_dac_v ibias_amp_v iref_v
print {names}

noise v(out) iref dec 40 {low} {high} 1
print all

* densities at n1 at 1, 10 and 100 kHz, from the run's spectrum plot
noise v(vdac) iref dec 1 1k 100k
setplot previous
let n1_nv_1k   = onoise_spectrum[0] * 1e9
let n1_nv_10k  = onoise_spectrum[1] * 1e9
let n1_nv_100k = onoise_spectrum[2] * 1e9
print n1_nv_1k n1_nv_10k n1_nv_100k
shell sh {root}/scripts/cpu_time.sh
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    supply = float(os.environ["SIGNOFF_VDD"])
    trim = response_code(folder, header, netlist)

    wanted = {net: (CODE >> index) & 1 for index, net in enumerate(DAC_BITS)}
    wanted |= {f"trim{bit}": (trim >> bit) & 1 for bit in range(TRIM_BITS)}
    levels = "".join(f"v{net:<6} s_{net:<6} 0 {{vdd}}\n" if level else f"v{net:<6} s_{net:<6} 0 0\n"
                     for net, level in wanted.items())
    levels += "".join(f"r{net:<6} s_{net:<6} {net} 1k\n" for net in wanted)

    # decoder lines read back, because a wrong line is a valid operating point too
    lines = {f"line_t{index}": f"v(xdac.t{index})" for index in range(1, 16)}
    lines |= {f"line_{net}": f"v({net})" for net in wanted}
    readback = "\n".join(f"let {name} = {vector}" for name, vector in lines.items())

    # kit cells of the DAC's decoder that the netlist does not define
    cells = ngspice.kit_cells(Path(netlist).read_text(errors="replace"), netlist, KIT_CELLS)
    deck = DECK.format(code=CODE, trim=trim, header=header, netlist=netlist, root=ROOT, cells=cells, levels=levels,
                       readback=readback, names=" ".join(lines), low=LOW_HZ, high=HIGH_HZ)
    text = ngspice.run(deck, folder, "noise")
    found = ngspice.figures(text)

    needed = ["supply_v", "vdac_v", "out_v", "ibias_dac_v", "ibias_amp_v", "iref_v", *lines,
              "n1_nv_1k", "n1_nv_10k", "n1_nv_100k"]
    if missing := [name for name in needed if name not in found]:
        raise ngspice.SimulationError(f"the noise run printed no {', '.join(missing)}")
    if abs(found["supply_v"] - supply) > 1e-3:
        raise ngspice.SimulationError(f"the operating point holds vdd at {found['supply_v']:.4f} V, not {supply} V")

    # read back the code, the trim code and the thermometer
    half = supply / 2
    code = sum(int(found[f"line_{net}"] > half) << index for index, net in enumerate(DAC_BITS))
    held = sum(int(found[f"line_trim{bit}"] > half) << bit for bit in range(TRIM_BITS))
    thermometer = sum(int(found[f"line_t{index}"] > half) for index in range(1, 16))
    if (code, held, thermometer) != (CODE, trim, CODE >> 4):
        raise ngspice.SimulationError(f"the operating point holds code {code}, trim {held} and "
                                      f"{thermometer} segments, not {CODE}, {trim} and {CODE >> 4}")
    if not 1.8 < found["out_v"] / found["vdac_v"] < 2.2:
        raise ngspice.SimulationError(f"out at {found['out_v']:.4f} V is not twice vdac at {found['vdac_v']:.4f} V")

    noise = integrated(text)
    # an extracted core numbers its devices, so they are grouped by their nets
    shares = group_shares(noise, core_groups(Path(netlist).read_text(errors="replace")) + GROUPS)
    if shares["ladder"] <= 0 or shares["feedback"] <= 0:
        raise ngspice.SimulationError("the poly resistors make no noise in this run")

    print(f"code = {code}")
    print(f"trim_code = {held}")
    for name in ["vdac_v", "out_v", "ibias_dac_v", "ibias_amp_v", "iref_v"]:
        print(f"{name} = {found[name]:.5f}")
    for name in ["n1_nv_1k", "n1_nv_10k", "n1_nv_100k"]:
        print(f"{name} = {found[name]:.2f}")
    for name, value in shares.items():
        print(f"share_{name}_uvrms = {value * 1e6:.3f}")
    print(f"out_noise_uvrms = {noise['onoise_total'] * 1e6:.3f}")


if __name__ == "__main__":
    run_bench("noise", main)
