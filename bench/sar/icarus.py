# ==============================================================================
# icarus.py  Icarus runs of the calibration logic testbenches
# ==============================================================================
import os
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT         = Path(__file__).resolve().parents[2]
RTL          = ROOT / "rtl" / "cal_sar.sv"
SYNTHESIS    = ROOT / "scripts" / "synth.tcl"
LIBERTY_NAME = "sky130_fd_sc_hd__tt_025C_1v80.lib"

# Functional cell models with a unit delay each, to avoid zero-delay races
# between the free-running clock and the gated one in the netlist
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]

COMPILE_SECONDS = 120
RUN_SECONDS     = 300

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
COUNT  = re.compile(r"[-+]?\d+")


class BenchError(Exception):
    pass


def cpu_seconds():
    """CPU time of every finished child process: synthesis, compiles and runs."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


# ------------------------------------------------------------------------------
# Kit and folders
# ------------------------------------------------------------------------------
def kit():
    """Verilog models and typical Liberty file of the kit's standard cells."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    library = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    models  = [library / "verilog" / "primitives.v", library / "verilog" / "sky130_fd_sc_hd.v"]
    liberty = library / "lib" / LIBERTY_NAME
    missing = [str(path) for path in models + [liberty] if not path.is_file()]
    if missing:
        raise BenchError(f"the kit lacks {', '.join(missing)}")
    return models, liberty


def work_folder(prefix):
    """The run folder of signoff, or a fresh one under /tmp when run by hand."""
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        Path(folder).mkdir(parents=True, exist_ok=True)
        return Path(folder)
    return Path(tempfile.mkdtemp(prefix=f"{prefix}-", dir="/tmp"))


def _run(command, log, seconds, **options):
    """Run a tool, keep its output in the file log, return its stdout."""
    log = Path(log)
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=seconds, **options)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran out of its {seconds} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}; see {log.name}")
    return done.stdout


# ------------------------------------------------------------------------------
# Synthesis, compile and run
# ------------------------------------------------------------------------------
def synthesise(folder):
    """Kit-cell netlist of the RTL, written into folder by the project's script."""
    _, liberty = kit()
    out = Path(folder).resolve() / "cal_sar"
    environment = dict(os.environ, LIBERTY=str(liberty), OUT=str(out), TMPDIR="/tmp")
    _run(["yosys", "-q", "-c", str(SYNTHESIS)], out.with_suffix(".log"), COMPILE_SECONDS,
         cwd=ROOT, env=environment)
    netlist = out.with_suffix(".v")
    if not netlist.is_file():
        raise BenchError("synthesis wrote no netlist")
    return netlist


def compile_bench(folder, name, top, sources):
    """Compile the sources with the kit's cell models into folder/name.vvp."""
    models, _ = kit()
    image = Path(folder).resolve() / f"{name}.vvp"
    command = ["iverilog", "-g2012", *DEFINES, "-s", top, "-o", str(image),
               *[str(path) for path in models], *[str(Path(path).resolve()) for path in sources]]
    _run(command, image.with_suffix(".compile.log"), COMPILE_SECONDS, cwd=folder)
    return image


def simulate(image):
    """Run a compiled bench and return what it printed."""
    image = Path(image)
    return _run(["vvp", "-n", image.name], image.with_suffix(".log"), RUN_SECONDS, cwd=image.parent)


# ------------------------------------------------------------------------------
# Printout
# ------------------------------------------------------------------------------
def figures(text, names):
    """Integer figures printed as 'name = number', each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        name, value = match[1], match[2]
        if not COUNT.fullmatch(value):
            raise BenchError(f"unreadable figure line: {line.strip()}")
        if name in found:
            raise BenchError(f"{name} printed twice")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}")
    return found


def failed_checks(text):
    return [line.strip() for line in text.splitlines() if line.startswith("FAIL")]


# ------------------------------------------------------------------------------
# Testbench
# ------------------------------------------------------------------------------
def run_bench(name, prefix, top, bench, names, combine):
    """Run a testbench on the RTL and on the synthesised netlist, print its figures and CPU time.

    Failed checks are printed per design, and combine turns the two sets of
    figures into the testbench's own. Any failure exits non-zero.
    """
    try:
        folder = work_folder(name)
        designs = {"rtl": RTL, "netlist": synthesise(folder)}
        results = {}
        for design, source in designs.items():
            text = simulate(compile_bench(folder, f"{prefix}_{design}", top, [source, bench]))
            for line in failed_checks(text):
                print(f"{design}: {line}")
            results[design] = figures(text, names)
        for figure, value in combine(results).items():
            print(f"{figure} = {value}")
    except BenchError as error:
        sys.exit(f"{name}: {error}")
    print(f"cpu_s = {cpu_seconds():.2f}")
