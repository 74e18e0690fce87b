# ==============================================================================
# wake.py  Wake-up from power-down with the calibration on transistors
# ==============================================================================
"""Release pd at mid-scale code and time the output until it is within 1 LSB.

The trim search of the response bench runs first at the same corner and
sample, and the code that the logic finds must lie within one step of it:
otherwise no settling time is printed, so the row fails.
"""

import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cirta import ngspice  # noqa: E402
from cirta.measure import read_wrdata, settle_time  # noqa: E402
from cirta.stimulus import static_sources  # noqa: E402

LSB_V      = 2.35e-3
CODE       = 128
RELEASE_S  = 2.13e-6
STOP_S     = 72e-6
TRIM_BITS  = 5
KIT_CELLS  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

CIRCUIT = """\
* wake  whole circuit released from power-down at mid-scale code
.include "{header}"
.include "{netlist}"
.include "{root}/spice/cirta.spice"
.include "{root}/bench/fixture.spice"

* The comparator regenerates in under 1 ns, where trapezoidal integration
* rings, so gear with a tight truncation tolerance is used. Device bypass
* stays off: with it, or without the fixture's timestep aid, the search at
* ff_hot ended at code 27 or never ended.
.option klu method=gear trtol=1

vclk   clk_src   0 pulse(0 {{vdd}} 0 1n 1n 249n 500n)

* pd falls between clock edges, so the release synchroniser takes it on the next
vpd    pd_src    0 pwl(0 {{vdd}} {release} {{vdd}} {release_end} 0)

* Search on, trim pins low, mid-scale code 128
{sources}
.control
save v(out) v(ready) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdd)
tran 50n {stop}
wrdata wake.txt v(out) v(ready) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdd)
.endc
.end
"""


def response_code(folder, header, netlist):
    """Run the response bench's deck as it stands and take its trim code."""
    lines = (ROOT / "bench/response.sp").read_text().split("\n")
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    body = body.replace("$ROOT", str(ROOT))
    cells = ngspice.kit_cells(body, netlist, KIT_CELLS)
    deck = f"* response search for wake\n.include \"{header}\"\n.include \"{netlist}\"\n{cells}{body}\n.end\n"
    found = ngspice.figures(ngspice.run(deck, folder, "search"))
    if "trim_code" not in found:
        raise ngspice.SimulationError("the response search printed no trim_code")
    return int(round(found["trim_code"]))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    expected = response_code(folder, header, netlist)

    sources = static_sources(CODE, 0, bypass=False, level="{vdd}")
    deck = CIRCUIT.format(header=header, netlist=netlist, root=ROOT, sources=sources, release=f"{RELEASE_S:.6g}",
                          release_end=f"{RELEASE_S + 2e-9:.6g}", stop=f"{STOP_S:.6g}")
    fixture = (ROOT / "bench/fixture.spice").read_text()
    deck = deck.replace(".control", ngspice.kit_cells(fixture, netlist, KIT_CELLS) + ".control", 1)
    ngspice.run(deck, folder, "wake")
    time, (out, ready, *trim_bits, supply) = read_wrdata(folder / "wake.txt", 3 + TRIM_BITS)

    threshold = supply[-1] / 2
    code = sum(int(bit[-1] > threshold) << (TRIM_BITS - 1 - index) for index, bit in enumerate(trim_bits))
    ready_at_end = bool(ready[-1] > threshold)
    print(f"trim_code = {code}")
    print(f"expected_code = {expected}")
    print(f"trim_error_codes = {abs(code - expected)}")
    print(f"ready_end = {int(ready_at_end)}")
    if ready_at_end and abs(code - expected) <= 1:
        settle, final = settle_time(time, out, RELEASE_S, LSB_V, 10e-6)
        print(f"settle_us = {settle * 1e6:.3f}")
        print(f"final_out_v = {final:.5f}")
    else:
        print("wake: ready is low or the code is off the search's, so no settling time is given", file=sys.stderr)


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # every failure must stop the bench
        print(f"cpu_s = {cpu_seconds():.2f}")
        print(f"wake: error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"cpu_s = {cpu_seconds():.2f}")
