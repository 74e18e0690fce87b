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
TRIM_BITS = 5

# ------------------------------------------------------------------------------
# Extracted core at a trim code, driven as the DAC drives it
# ------------------------------------------------------------------------------
# 17.5 uA puts n1 at mid-scale, and 0.18 pF stands for the DAC's own drains
# and wire. Gains are referred to v(n1) at 1 Hz, where no current flows into
# the filter.
CORE_FIXTURE = """\
vdd    vdd     0  {{vdd}}
vpdf   pd_core 0  0
venf   en_core 0  {{vdd}}
ibias  ibias   0  10u
{trim}idac   0  n1  dc 17.5u ac 1
cdac   n1 0   0.18p
xcore  n1 out out ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 fnarrow0 fnarrow1 fnarrow2 fnarrow3 fnarrow4 fnarrow
+      ibias pd_core en_core fwide vdd 0 filter_core
cload  out 0  5p
"""

def gain_measures(prefix, stop, points):
    """.ac and the three gain figures of one mode, under the names that the response bench prints.

    points holds the passband's (label, Hz) at its low reference, its edge
    and its stopband: the first figure is the low gain from v(n1) at 1 Hz,
    the second the edge against it, the third the stopband's attenuation.
    """
    (low, low_hz), (edge, edge_hz), (stop_label, stop_hz) = points
    source = f"{prefix}source_1"
    figures = [f"{prefix}gain_{low}_db", f"{prefix}gain_{edge}_rel_db", f"{prefix}atten_{stop_label}_db"]
    text = f"""\
ac dec 50 1 {stop}
let out_db    = db(v(out))
let source_db = db(v(n1))
meas ac {source} find source_db at=1
meas ac out_{low} find out_db at={low_hz:g}
meas ac out_{edge} find out_db at={edge_hz:g}
meas ac out_{stop_label} find out_db at={stop_hz:g}
let {figures[0]} = out_{low} - {source}
let {figures[1]} = out_{edge} - out_{low}
let {figures[2]} = out_{low} - out_{stop_label}
print {' '.join(figures)}
"""
    return text, figures


CORE_GAINS, GAIN_FIGURES = gain_measures("", "1meg", [("10k", 10e3), ("75k", 75e3), ("300k", 300e3)])

# The same core turned to the wide mode in place, so that one deck gives both
# responses: the three-quarter sections open and the amplifier's bias rises.
# Its passband is a quarter as long, so 40 kHz, 300 kHz and 1.2 MHz take the
# places of 10, 75 and 300 kHz.
WIDE_SWITCH = """\
let vsup = @vdd[dc]
alter vfn0 dc = 0
alter vfn1 dc = 0
alter vfn2 dc = 0
alter vfn3 dc = 0
alter vfn4 dc = 0
alter vfn  dc = 0
alter vfw  dc = $&vsup
"""
WIDE_MEASURES, WIDE_FIGURES = gain_measures("wide_", "3meg", [("40k", 40e3), ("300k", 300e3), ("1200k", 1.2e6)])
WIDE_GAINS = WIDE_SWITCH + WIDE_MEASURES


def core_fixture(code, wide=False):
    """Supplies, trim and mode sources at code and the core loaded as in the circuit."""
    if not 0 <= code < 2 ** TRIM_BITS:
        raise ValueError(f"trim code {code} is outside 0 to {2 ** TRIM_BITS - 1}")
    high = lambda on: "{vdd}" if on else "0"  # noqa: E731
    trim = "".join(f"vft{bit}   ftrim{bit}  0  dc {high(code >> bit & 1)}\n" for bit in range(TRIM_BITS))
    trim += "".join(f"vfn{bit}   fnarrow{bit} 0  dc {high(code >> bit & 1 and not wide)}\n"
                    for bit in range(TRIM_BITS))
    trim += f"vfn    fnarrow 0  dc {high(not wide)}\nvfw    fwide   0  dc {high(wide)}\n"
    return CORE_FIXTURE.format(trim=trim)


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
