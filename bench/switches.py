# ==============================================================================
# switches.py  Ron x C of every bank switch with its units
# ==============================================================================
"""Every switch of the banks and sections is driven in series with its own
MIM units, the node at the two ends of its range, gate at the supply, and
the series R and C are read from the admittance at 1 MHz.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cirta import ngspice, switches  # noqa: E402
from cirta.search import run_bench  # noqa: E402

FREQUENCY_HZ = 1e6
LEVELS_V     = (0.15, 0.65)

DECK = """\
* switches  Ron x C of the bank and section switches with their units
.include "{header}"
.include "{netlist}"
.param node_level = {low}
.param gate_level = {{vdd}}
{body}
.control
{runs}
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    devices = switches.flatten(Path(netlist).read_text(errors="replace"))
    body, names = switches.deck_lines(devices)

    runs = []
    for step, level in enumerate(LEVELS_V):
        runs += [f"alter {source} dc = {level}" for _, source in names]
        runs.append(f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}")
        for index, (_, source) in enumerate(names):
            runs.append(f"let y_re = real(-i({source}))")
            runs.append(f"let y_im = imag(-i({source}))")
            runs.append(f"echo switch_{step}_{index} = $&y_re $&y_im")
    deck = DECK.format(header=header, netlist=netlist, low=LEVELS_V[0], body=body, runs="\n".join(runs))
    text = ngspice.run(deck, folder, "switches")

    worst = {}
    for step, level in enumerate(LEVELS_V):
        for index, (label, _) in enumerate(names):
            key = f"switch_{step}_{index} = "
            line = next((line for line in text.split("\n") if line.startswith(key)), None)
            if line is None:
                raise ngspice.SimulationError(f"the deck printed no admittance of {label} at {level} V")
            real, imag = (float(word) for word in line[len(key):].split()[:2])
            resistance, capacitance = switches.series_rc(complex(real, imag), FREQUENCY_HZ)
            node = label.split(":")[0]
            product = resistance * capacitance
            if product > worst.get(node, (0.0, ""))[0]:
                worst[node] = (product, f"{label} at {level} V, {resistance:.1f} Ohm and {capacitance * 1e12:.2f} pF")
    for node in switches.NODES:
        if node not in worst:
            raise ngspice.SimulationError(f"no switch on {node}")
        print(f"ron_c_{node}_ns = {worst[node][0] * 1e9:.3f}")
        print(f"worst on {node}: {worst[node][1]}")
    print(f"ron_c_max_ns = {max(value for value, _ in worst.values()) * 1e9:.3f}")


if __name__ == "__main__":
    run_bench("switches", main)
