# ==============================================================================
# noise.py  Output noise of the whole circuit at a static code
# ==============================================================================
"""Put the circuit at mid-scale code and trim code 12, then run .noise.

An operating point alone leaves every flop in whatever state Newton finds,
so the DAC register and the logic's ready flop get nodesets of the wanted
state, and the run checks that the operating point kept it.
"""

import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cirta import ngspice  # noqa: E402
from cirta.stimulus import static_sources  # noqa: E402

LOW_HZ     = 1e3
HIGH_HZ    = 150e3
CODE       = 128
TRIM_CODE  = 12
KIT_CELLS  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
REGISTER   = ["b0", "b1", "b2", "b3", "m0", "m1", "m2", "m3"]

DECK = """\
* noise  output noise at mid-scale code and trim code 12
.include "{header}"
.include "{netlist}"
.include "{root}/spice/cirta.spice"
.include "{root}/bench/fixture.spice"
{cells}
vclk   clk_src   0 0
vpd    pd_src    0 0

* Trim code 12 on the pins, mid-scale code 128
{sources}
{nodesets}
.control
op
{levels}
print supply_level vdac_level {names}
noise v(out) vdd dec 40 {low} {high}
setplot noise2
let out_noise_uvrms = onoise_total * 1e6
print out_noise_uvrms
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    supply = float(os.environ["SIGNOFF_VDD"])
    wanted = {net: (CODE >> index) & 1 for index, net in enumerate(REGISTER)}
    nodesets = ngspice.flop_nodesets(netlist, "dac", "xdut.xdac", wanted, supply)
    nodesets += ngspice.flop_nodesets(netlist, "cal_sar", "xdut.xsar", {"ready": 1}, supply)

    probes = {f"register_{net}": f"v(xdut.xdac.{net})" for net in REGISTER}
    probes |= {f"trim_level{bit}": f"v(trim{bit})" for bit in range(5)}
    probes |= {"supply_level": "v(vdd)", "vdac_level": "v(vdac)"}
    levels = "\n".join(f"let {name} = {vector}" for name, vector in probes.items())
    names = " ".join(name for name in probes if name not in ("supply_level", "vdac_level"))

    cells = ngspice.kit_cells((ROOT / "bench/fixture.spice").read_text(), netlist, KIT_CELLS)
    sources = static_sources(CODE, TRIM_CODE, bypass=True, level="{vdd}")
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist, root=ROOT, cells=cells, sources=sources,
                       nodesets=nodesets, levels=levels, names=names, low=LOW_HZ, high=HIGH_HZ)
    found = ngspice.figures(ngspice.run(deck, folder, "noise"))
    if any(name not in found for name in [*probes, "out_noise_uvrms"]):
        raise ngspice.SimulationError("the noise run printed no operating point or no noise")

    half = found["supply_level"] / 2
    code = sum(int(found[f"register_{net}"] > half) << index for index, net in enumerate(REGISTER))
    trim = sum(int(found[f"trim_level{bit}"] > half) << bit for bit in range(5))
    if (code, trim) != (CODE, TRIM_CODE):
        raise ngspice.SimulationError(f"the operating point holds code {code} and trim {trim}, not {CODE} and {TRIM_CODE}")
    print(f"code = {code}")
    print(f"trim_code = {trim}")
    print(f"vdac_v = {found['vdac_level']:.5f}")
    print(f"out_noise_uvrms = {found['out_noise_uvrms']:.3f}")


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # every failure must stop the bench
        print(f"cpu_s = {cpu_seconds():.2f}")
        print(f"noise: error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"cpu_s = {cpu_seconds():.2f}")
