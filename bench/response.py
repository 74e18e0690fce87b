# ==============================================================================
# response.py  Filter response at the code of the replica search
# ==============================================================================
"""Run the trim search on the replica and comparator, then .ac of the core
in the narrow mode and in the wide mode at the code found.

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
from cirta.search import (CORE_GAINS, GAIN_FIGURES, WIDE_FIGURES, WIDE_GAINS, core_fixture,  # noqa: E402
                          response_code, run_bench)

CIRCUIT = """\
* response  Filter core in both modes at the code of the replica search
.include "{header}"
.include "{netlist}"

* ==============================================================================
* Filter core with the DAC as a current source on n1
* ==============================================================================
{fixture}
* ==============================================================================
* Response
* ==============================================================================
.control
save v(n1) v(out)
{gains}let response_db = out_db - source_1
wrdata response.txt response_db
{wide}let wide_response_db = out_db - wide_source_1
wrdata wide_response.txt wide_response_db
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    code = response_code(folder, header, netlist)
    deck = CIRCUIT.format(header=header, netlist=netlist, fixture=core_fixture(code), gains=CORE_GAINS,
                          wide=WIDE_GAINS)
    found = ngspice.figures(ngspice.run(deck, folder, "response"))
    missing = [name for name in GAIN_FIGURES + WIDE_FIGURES if name not in found]
    if missing:
        raise ngspice.SimulationError(f"the response deck printed no {', '.join(missing)}")
    print(f"trim_code = {code}")
    for name in GAIN_FIGURES + WIDE_FIGURES:
        print(f"{name} = {found[name]:.4f}")


if __name__ == "__main__":
    run_bench("response", main)
