# ==============================================================================
# response.py  Filter response at the code of the replica search
# ==============================================================================
"""Run the trim search on the replica and comparator, then .ac of the core.

The two halves are separate decks, because the transients of the search
gain nothing from the filter core, whose extracted netlist made them several
times slower.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cirta import ngspice  # noqa: E402
from cirta.search import response_code, run_bench  # noqa: E402

TRIM_BITS = 5
FIGURES   = ["gain_10k_db", "gain_75k_rel_db", "atten_300k_db"]

CIRCUIT = """\
* response  Filter core at the code of the replica search
.include "{header}"
.include "{netlist}"

* ==============================================================================
* Supplies and trim code
* ==============================================================================
vdd    vdd     0  {{vdd}}
vpdf   pd_core 0  0
ibias  ibias   0  10u
{trim}
* ==============================================================================
* Filter core with the DAC as a current source on n1
* ==============================================================================
* 17.5 uA puts n1 at mid-scale, and 0.18 pF stands for the DAC's own drains and wire
idac   0  n1  dc 17.5u ac 1
cdac   n1 0   0.18p
xcore  n1 out out ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ibias pd_core vdd 0 filter_core
cload  out 0  5p

* ==============================================================================
* Response
* ==============================================================================
.control
save v(n1) v(out)
ac dec 50 1 1meg
let out_db    = db(v(out))
let source_db = db(v(n1))
meas ac source_1 find source_db at=1
meas ac out_10k  find out_db at=10e3
meas ac out_75k  find out_db at=75e3
meas ac out_300k find out_db at=300e3
let gain_10k_db     = out_10k - source_1
let gain_75k_rel_db = out_75k - out_10k
let atten_300k_db   = out_10k - out_300k
print gain_10k_db gain_75k_rel_db atten_300k_db
let response_db = out_db - source_1
wrdata response.txt response_db
.endc
.end
"""


def trim_sources(code):
    levels = ["{vdd}" if code >> bit & 1 else "0" for bit in range(TRIM_BITS)]
    return "".join(f"vft{bit}   ftrim{bit}  0  dc {level}\n" for bit, level in enumerate(levels))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    code = response_code(folder, header, netlist)
    deck = CIRCUIT.format(header=header, netlist=netlist, trim=trim_sources(code))
    found = ngspice.figures(ngspice.run(deck, folder, "response"))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ngspice.SimulationError(f"the response deck printed no {', '.join(missing)}")
    print(f"trim_code = {code}")
    for name in FIGURES:
        print(f"{name} = {found[name]:.4f}")


if __name__ == "__main__":
    run_bench("response", main)
