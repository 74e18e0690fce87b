# ==============================================================================
# noise.py  Output noise of the whole circuit at a static code
# ==============================================================================
"""Clock mid-scale code and trim code 12 into the circuit, then run .noise.

An operating point alone leaves every flop of the DAC register and the logic
in whatever state Newton finds. So a short transient loads the code first,
and the inner nodes of every flop and latch at its last point seed the
operating point of the .noise run as nodesets. The run then checks that the
trim code held.
"""

import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cirta import ngspice  # noqa: E402

LOAD_STOP_S  = 30.4e-6
LOW_HZ       = 1e3
HIGH_HZ      = 150e3
TRIM_CODE    = 12
KIT_CELLS    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

SOURCES = """\
.include "{header}"
.include "{netlist}"
.include "{root}/spice/cirta.spice"
.include "{root}/bench/fixture.spice"

{clock}
vpd    pd_src    0 {pd}

* Trim code 12 on the pins, mid-scale code 128
vbyp   byp_src   0 {{vdd}}
vtrim4 trim_src4 0 0
vtrim3 trim_src3 0 {{vdd}}
vtrim2 trim_src2 0 {{vdd}}
vtrim1 trim_src1 0 0
vtrim0 trim_src0 0 0
vcode7 code_src7 0 {{vdd}}
vcode6 code_src6 0 0
vcode5 code_src5 0 0
vcode4 code_src4 0 0
vcode3 code_src3 0 0
vcode2 code_src2 0 0
vcode1 code_src1 0 0
vcode0 code_src0 0 0
"""

LOAD = """\
* noise  code loading transient
{sources}
.option klu
.control
set filetype=ascii
save {saved}
tran 100n {stop} {start}
write load.raw
.endc
.end
"""

NOISE = """\
* noise  output noise at the loaded code
{sources}
{nodesets}
.control
op
let trim_level4 = v(trim4)
let trim_level3 = v(trim3)
let trim_level2 = v(trim2)
let trim_level1 = v(trim1)
let trim_level0 = v(trim0)
let vdac_level = v(vdac)
let supply_level = v(vdd)
print trim_level4 trim_level3 trim_level2 trim_level1 trim_level0 vdac_level supply_level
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
    common = {"header": os.environ["SIGNOFF_HEADER"], "netlist": netlist, "root": ROOT}
    cells = ngspice.kit_cells((ROOT / "bench/fixture.spice").read_text(), netlist, KIT_CELLS)

    # The clock stops low after its last rising edge, as the .noise run has it
    clock = "vclk   clk_src   0 pulse(0 {vdd} 0 1n 1n 249n 500n)"
    pd = "pwl(0 {vdd} 2.1u {vdd} 2.102u 0)"
    sources = SOURCES.format(clock=clock, pd=pd, **common) + cells
    storage = ngspice.storage_nodes(netlist, {"xdac": "dac", "xsar": "cal_sar"})
    saved = " ".join(f"v({node})" for node in storage)
    ngspice.run(LOAD.format(sources=sources, saved=saved, stop=f"{LOAD_STOP_S:.6g}",
                            start=f"{LOAD_STOP_S - 20e-9:.6g}"), folder, "load")
    voltages = ngspice.final_voltages(folder / "load.raw")
    if sorted(voltages) != sorted(storage):
        raise ngspice.SimulationError("the loading transient did not save every flop node")
    nodesets = "\n".join(f".nodeset v({node})={volts:.6g}" for node, volts in sorted(voltages.items()))

    sources = SOURCES.format(clock="vclk   clk_src   0 0", pd="0", **common) + cells
    text = ngspice.run(NOISE.format(sources=sources, nodesets=nodesets, low=LOW_HZ, high=HIGH_HZ), folder, "noise")
    found = ngspice.figures(text)
    supply = found.get("supply_level")
    levels = [found.get(f"trim_level{bit}") for bit in range(4, -1, -1)]
    if supply is None or None in levels or "vdac_level" not in found or "out_noise_uvrms" not in found:
        raise ngspice.SimulationError("the noise run printed no operating point or no noise")
    code = sum(int(level > supply / 2) << (4 - index) for index, level in enumerate(levels))
    if code != TRIM_CODE:
        raise ngspice.SimulationError(f"the operating point lost the trim code: {code}, not {TRIM_CODE}")
    print(f"trim_code = {code}")
    print(f"vdac_v = {found['vdac_level']:.5f}")
    print(f"out_noise_uvrms = {found['out_noise_uvrms']:.3f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.2f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # every failure must stop the bench
        print(f"noise: error: {error}", file=sys.stderr)
        sys.exit(1)
