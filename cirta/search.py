# ==============================================================================
# search.py  Shared parts of the command testbenches
# ==============================================================================
import os
import resource
import sys
from pathlib import Path

from cirta import ngspice

ROOT      = Path(__file__).resolve().parents[1]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def response_code(folder, header, netlist):
    """Run the trim search of the response bench and take its code."""
    lines = (ROOT / "bench/search.sp").read_text().split("\n")
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    body = body.replace("$ROOT", str(ROOT))
    cells = ngspice.kit_cells(body, netlist, KIT_CELLS)
    deck = f"* response search\n.include \"{header}\"\n.include \"{netlist}\"\n{cells}{body}\n.end\n"
    found = ngspice.figures(ngspice.run(deck, folder, "search"))
    if "trim_code" not in found:
        raise ngspice.SimulationError("the response search printed no trim_code")
    return int(round(found["trim_code"]))


def cpu_seconds():
    """CPU time of every finished child process, ngspice runs among them."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def run_bench(name, main):
    """Run a command testbench's main, print its CPU time, and exit non-zero on any failure."""
    try:
        main()
    except Exception as error:  # every failure must stop the bench
        print(f"cpu_s = {cpu_seconds():.2f}")
        print(f"{name}: error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"cpu_s = {cpu_seconds():.2f}")
