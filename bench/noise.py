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
from cirta import analog_path, ngspice  # noqa: E402
from cirta.noise import core_groups, group_shares, integrated  # noqa: E402
from cirta.search import KIT_CELLS, response_code, run_bench  # noqa: E402

LOW_HZ     = 1e3
HIGH_HZ    = 150e3
CODE       = 128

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
{path}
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
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    supply = float(os.environ["SIGNOFF_VDD"])
    trim = response_code(folder, header, netlist)

    # decoder lines read back, because a wrong line is a valid operating point too
    lines = analog_path.readback()
    readback = "\n".join(f"let {name} = {vector}" for name, vector in lines.items())

    # kit cells of the DAC's decoder that the netlist does not define
    cells = ngspice.kit_cells(Path(netlist).read_text(errors="replace"), netlist, KIT_CELLS)
    deck = DECK.format(code=CODE, trim=trim, header=header, netlist=netlist, cells=cells,
                       path=analog_path.netlist(CODE, trim), readback=readback, names=" ".join(lines),
                       low=LOW_HZ, high=HIGH_HZ)
    text = ngspice.run(deck, folder, "noise")
    found = ngspice.figures(text)

    needed = ["supply_v", "vdac_v", "out_v", "ibias_dac_v", "ibias_amp_v", "iref_v",
              "n1_nv_1k", "n1_nv_10k", "n1_nv_100k"]
    if missing := [name for name in needed if name not in found]:
        raise ngspice.SimulationError(f"the noise run printed no {', '.join(missing)}")
    if abs(found["supply_v"] - supply) > 1e-3:
        raise ngspice.SimulationError(f"the operating point holds vdd at {found['supply_v']:.4f} V, not {supply} V")
    analog_path.check_readback(found, CODE, trim, supply)
    if not 1.8 < found["out_v"] / found["vdac_v"] < 2.2:
        raise ngspice.SimulationError(f"out at {found['out_v']:.4f} V is not twice vdac at {found['vdac_v']:.4f} V")

    noise = integrated(text)
    # an extracted core numbers its devices, so they are grouped by their nets
    shares = group_shares(noise, core_groups(Path(netlist).read_text(errors="replace")) + GROUPS)
    if shares["ladder"] <= 0 or shares["feedback"] <= 0:
        raise ngspice.SimulationError("the poly resistors make no noise in this run")

    print(f"code = {CODE}")
    print(f"trim_code = {trim}")
    for name in ["vdac_v", "out_v", "ibias_dac_v", "ibias_amp_v", "iref_v"]:
        print(f"{name} = {found[name]:.5f}")
    for name in ["n1_nv_1k", "n1_nv_10k", "n1_nv_100k"]:
        print(f"{name} = {found[name]:.2f}")
    for name, value in shares.items():
        print(f"share_{name}_uvrms = {value * 1e6:.3f}")
    print(f"out_noise_uvrms = {noise['onoise_total'] * 1e6:.3f}")


if __name__ == "__main__":
    run_bench("noise", main)
