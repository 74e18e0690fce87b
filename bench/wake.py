# ==============================================================================
# wake.py  Wake-up from power-down with the calibration on transistors
# ==============================================================================
"""Release pd at mid-scale code and time the output until it is within 1 LSB.

The trim search of the response bench runs first at the same corner and
sample, and the code that the logic finds must lie within one step of it:
otherwise no settling time is printed, so the row fails.

The wake-up runs in two parts. The whole circuit runs from power-down until
the logic has ended its sequence: ready is high, both enables are on, and
the logic's clock is gated off. The analog path (bias, DAC core and filter
core) then goes on alone from the state of its nodes at that instant, with
the register's code and the logic's trim code as the levels that they hold,
until the end of the record. It has no flop, so it needs neither the
breakpoints nor the tight tolerance of the whole circuit.

WAKE_RELEASE_NS moves the release instant within the clock period, and
WAKE_SEARCH_ONLY=1 stops the run once the search is over, without the
settling figures, for the sweep of the release instant (make release-sweep).
WAKE_WIDE=1 holds the wide pin high, so the IP wakes into the 300 kHz
passband (make wake-wide).
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cirta import analog_path, ngspice  # noqa: E402
from cirta.measure import read_wrdata, settle_time  # noqa: E402
from cirta.search import KIT_CELLS, response_code, run_bench  # noqa: E402
from cirta.stimulus import static_sources  # noqa: E402

LSB_V        = 2.35e-3
CODE         = 128
EDGE_S       = 2.0e-6
RELEASE_NS   = float(os.environ.get("WAKE_RELEASE_NS", "130"))
RELEASE_S    = EDGE_S + RELEASE_NS * 1e-9
SEARCH_ONLY  = os.environ.get("WAKE_SEARCH_ONLY", "0") == "1"
WIDE         = os.environ.get("WAKE_WIDE", "0") == "1"
STOP_S       = RELEASE_S + (24e-6 if SEARCH_ONLY else 70e-6)
# The hand-over falls between clock edges, 22 us after the release, 3 us
# after ready rises and the logic's clock stops.
HANDOVER_S   = EDGE_S + 22.125e-6
SPIKE_S      = 5e-6
TRIM_BITS    = 5

# blocks of the analog path, their instance in cirta, and the top level's
# nets between them with their names in the fixture or the IP
BLOCKS       = {"bias": "xbias", "dac": "xdac", "filter_core": "xcore"}
BETWEEN      = {"vdac": "vdac", "out": "out", "iref": "iref",
                "ibias_dac": "xdut.ibias_dac", "ibias_amp": "xdut.ibias_amp"}
# the logic's enables, which the analog path holds high after the hand-over,
# so the whole circuit must have raised them by then
ENABLES      = ["xdut.amp_enable", "xdut.dac_filter"]
# the mode lines, which the analog path holds as the mode sets them
MODE_LINES   = {"xdut.narrow": 0, "xdut.wide_bias": 1}
STATE_LINE   = re.compile(r"(?m)^v\(([^)\s]+)\)\[k\]\s*=\s*([-+0-9.eE]+)\s*$")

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
save v(out) v(ready) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdd) {state}
tran 50n {stop}
wrdata wake.txt v(out) v(ready) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdd)
* the analog path's nodes at the hand-over
set numdgt=12
let k = length(time) - 1
{print_state}
.endc
.end
"""

REST = """\
* wake_rest  analog path from the hand-over at code {code} and trim code {trim}
.include "{header}"
.include "{netlist}"
{cells}
{path}
* State at the hand-over
{state}
.option klu
.control
save v(out) v(vdd)
tran 50n {stop}
wrdata wake_rest.txt v(out) v(vdd)
.endc
.end
"""


def state_nodes(netlist):
    """{node in the whole circuit: node in the analog path} of every node that the hand-over carries."""
    nodes = {whole: alone for alone, whole in BETWEEN.items()}
    for block, instance in BLOCKS.items():
        _, inner = ngspice.inner_nets(netlist, block)
        if not inner:
            raise ngspice.SimulationError(f"{block} has no inner net in the netlist")
        nodes |= {f"xdut.{instance}.{net}": f"{instance}.{net}" for net in inner}
    return nodes


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    expected = response_code(folder, header, netlist)

    nodes = {} if SEARCH_ONLY else state_nodes(netlist)
    printed = [] if SEARCH_ONLY else [*nodes, *ENABLES, *MODE_LINES]
    sources = static_sources(CODE, 0, bypass=False, level="{vdd}", wide=WIDE)
    deck = CIRCUIT.format(header=header, netlist=netlist, root=ROOT, sources=sources, release=f"{RELEASE_S:.6g}",
                          release_end=f"{RELEASE_S + 2e-9:.6g}",
                          stop=f"{(STOP_S if SEARCH_ONLY else HANDOVER_S):.6g}",
                          state=" ".join(f"v({node})" for node in printed),
                          print_state="\n".join(f"print v({node})[k]" for node in printed))
    fixture = (ROOT / "bench/fixture.spice").read_text()
    deck = deck.replace(".control", ngspice.kit_cells(fixture, netlist, KIT_CELLS) + ".control", 1)
    text = ngspice.run(deck, folder, "wake")
    time, (out, ready, *trim_bits, supply) = read_wrdata(folder / "wake.txt", 3 + TRIM_BITS)

    threshold = supply[-1] / 2
    code = sum(int(bit[-1] > threshold) << (TRIM_BITS - 1 - index) for index, bit in enumerate(trim_bits))
    ready_at_end = bool(ready[-1] > threshold)
    print(f"trim_code = {code}")
    print(f"expected_code = {expected}")
    print(f"trim_error_codes = {abs(code - expected)}")
    print(f"ready_end = {int(ready_at_end)}")
    print(f"release_ns = {RELEASE_NS:.3f}")
    print(f"wide = {int(WIDE)}")

    early = (time >= RELEASE_S) & (time <= RELEASE_S + SPIKE_S)
    peak = int(np.argmax(np.where(early, out, -np.inf)))
    print(f"spike_peak_v = {out[peak]:.4f}")
    print(f"spike_at_us = {(time[peak] - RELEASE_S) * 1e6:.3f}")
    if SEARCH_ONLY:
        if not (ready_at_end and abs(code - expected) <= 1):
            raise ngspice.SimulationError(f"the search ended with ready {int(ready_at_end)} at code {code}, "
                                          f"against {expected} from the response search")
        return
    if not (ready_at_end and abs(code - expected) <= 1):
        print("wake: ready is low or the code is off the search's, so no settling time is given", file=sys.stderr)
        return

    # the analog path from the hand-over, its nodes as the whole circuit left them
    found = {name.lower(): float(value) for name, value in STATE_LINE.findall(text)}
    if missing := [node for node in printed if node not in found]:
        raise ngspice.SimulationError(f"the first run printed no state of {len(missing)} nodes, {missing[0]} first")
    if low := [node for node in ENABLES if found[node] < threshold]:
        raise ngspice.SimulationError(f"{', '.join(low)} still low at the hand-over, which the analog path would hide")
    if wrong := [node for node, wide_level in MODE_LINES.items()
                 if (found[node] > threshold) != bool(wide_level if WIDE else 1 - wide_level)]:
        raise ngspice.SimulationError(f"{', '.join(wrong)} off the {'wide' if WIDE else 'narrow'} mode at the hand-over")
    state = "\n".join(f".ic v({alone})={found[whole]:.12g}" for whole, alone in nodes.items())
    rest_netlist = analog_path.netlist(CODE, code, wide=WIDE)
    deck = REST.format(code=CODE, trim=code, header=header, netlist=netlist, path=rest_netlist, state=state,
                       cells=ngspice.kit_cells(Path(netlist).read_text(errors="replace"), netlist, KIT_CELLS),
                       stop=f"{STOP_S - HANDOVER_S:.6g}")
    ngspice.run(deck, folder, "wake_rest")
    rest_time, (rest_out, rest_supply) = read_wrdata(folder / "wake_rest.txt", 2)
    if abs(rest_supply[-1] - vdd) > 1e-3:
        raise ngspice.SimulationError(f"the analog path ran at {rest_supply[-1]:.4f} V, not {vdd} V")
    print(f"handover_step_mv = {(rest_out[0] - out[-1]) * 1e3:.4f}")
    time = np.concatenate([time, rest_time[1:] + HANDOVER_S])
    out = np.concatenate([out, rest_out[1:]])
    settle, final = settle_time(time, out, RELEASE_S, LSB_V, 10e-6)
    print(f"settle_us = {settle * 1e6:.3f}")
    print(f"final_out_v = {final:.5f}")


if __name__ == "__main__":
    run_bench("wake", main)
