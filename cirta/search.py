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

CORE_GAINS = """\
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
"""
GAIN_FIGURES = ["gain_10k_db", "gain_75k_rel_db", "atten_300k_db"]

# The same core turned to the wide mode in place, so that one deck gives both
# responses: the three-quarter sections open and the amplifier's bias rises.
# Its passband is a quarter as long, so 40 kHz, 300 kHz and 1.2 MHz take the
# places of 10, 75 and 300 kHz.
WIDE_GAINS = """\
let vsup = @vdd[dc]
alter vfn0 dc = 0
alter vfn1 dc = 0
alter vfn2 dc = 0
alter vfn3 dc = 0
alter vfn4 dc = 0
alter vfn  dc = 0
alter vfw  dc = $&vsup
ac dec 50 1 3meg
let out_db    = db(v(out))
let source_db = db(v(n1))
meas ac wide_source_1 find source_db at=1
meas ac out_40k       find out_db at=40e3
meas ac out_300k      find out_db at=300e3
meas ac out_1200k     find out_db at=1.2e6
let wide_gain_40k_db      = out_40k - wide_source_1
let wide_gain_300k_rel_db = out_300k - out_40k
let wide_atten_1200k_db   = out_40k - out_1200k
print wide_gain_40k_db wide_gain_300k_rel_db wide_atten_1200k_db
"""
WIDE_FIGURES = ["wide_gain_40k_db", "wide_gain_300k_rel_db", "wide_atten_1200k_db"]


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
