# ==============================================================================
# wake.py  Wake-up from power-down with the calibration on transistors
# ==============================================================================
"""Release pd at mid-scale code and time the output until it is within 1 LSB.

The trim search of the response bench runs first at the same corner and
sample, and the code that the logic finds must lie within one step of it:
otherwise no settling time is printed, so the row fails.

WAKE_RELEASE_NS moves the release instant within the clock period, and
WAKE_SEARCH_ONLY=1 stops the run once the search is over, without the
settling figures, for the sweep of the release instant (make release-sweep).
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cirta import ngspice  # noqa: E402
from cirta.measure import read_wrdata, settle_time  # noqa: E402
from cirta.search import KIT_CELLS, response_code, run_bench  # noqa: E402
from cirta.stimulus import static_sources  # noqa: E402

LSB_V        = 2.35e-3
CODE         = 128
EDGE_S       = 2.0e-6
RELEASE_NS   = float(os.environ.get("WAKE_RELEASE_NS", "130"))
RELEASE_S    = EDGE_S + RELEASE_NS * 1e-9
SEARCH_ONLY  = os.environ.get("WAKE_SEARCH_ONLY", "0") == "1"
STOP_S       = RELEASE_S + (24e-6 if SEARCH_ONLY else 70e-6)
SPIKE_S      = 5e-6
TRIM_BITS    = 5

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
    print(f"release_ns = {RELEASE_NS:.3f}")

    early = (time >= RELEASE_S) & (time <= RELEASE_S + SPIKE_S)
    peak = int(np.argmax(np.where(early, out, -np.inf)))
    print(f"spike_peak_v = {out[peak]:.4f}")
    print(f"spike_at_us = {(time[peak] - RELEASE_S) * 1e6:.3f}")
    if SEARCH_ONLY:
        if not (ready_at_end and abs(code - expected) <= 1):
            raise ngspice.SimulationError(f"the search ended with ready {int(ready_at_end)} at code {code}, "
                                          f"against {expected} from the response search")
        return
    if ready_at_end and abs(code - expected) <= 1:
        settle, final = settle_time(time, out, RELEASE_S, LSB_V, 10e-6)
        print(f"settle_us = {settle * 1e6:.3f}")
        print(f"final_out_v = {final:.5f}")
    else:
        print("wake: ready is low or the code is off the search's, so no settling time is given", file=sys.stderr)


if __name__ == "__main__":
    run_bench("wake", main)
