# ==============================================================================
# test_sar.py  Tests of the printout of the SAR benches
# ==============================================================================
import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
RTL   = ROOT / "rtl" / "cal_sar.sv"
BENCHES = [ROOT / "bench" / "sar" / "sar_tb.sv", ROOT / "bench" / "sar" / "sar_reset_tb.sv"]

sys.path.insert(0, str(ROOT / "bench" / "sar"))
import icarus  # noqa: E402


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


PRINTOUT = (CASES / "sar_printout.txt").read_text()
NAMES    = ["failures", "cases", "runs", "threshold_draws"]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def test_known_printout():
    assert icarus.figures(PRINTOUT, NAMES) == {"failures": 2, "cases": 32, "runs": 102, "threshold_draws": 32}
    assert len(icarus.failed_checks(PRINTOUT)) == 2


@pytest.mark.parametrize("name", NAMES)
def test_missing_line_fails(name):
    text = "\n".join(line for line in PRINTOUT.splitlines() if not line.startswith(name))
    with pytest.raises(icarus.BenchError, match=name):
        icarus.figures(text, NAMES)


@pytest.mark.parametrize("line", ["failures = two", "failures = 1.5", "failures =", "failures = 2 3"])
def test_garbled_line_fails(line):
    text = PRINTOUT.replace("failures = 2", line)
    with pytest.raises(icarus.BenchError):
        icarus.figures(text, NAMES)


def test_repeated_line_fails():
    with pytest.raises(icarus.BenchError, match="twice"):
        icarus.figures(PRINTOUT + "cases = 30\n", NAMES)


def test_empty_printout_fails():
    with pytest.raises(icarus.BenchError):
        icarus.figures("", NAMES)


# ------------------------------------------------------------------------------
# RTL and netlist together
# ------------------------------------------------------------------------------
def test_bench_adds_failures_and_takes_lesser_coverage():
    sarbench = load("sarbench")
    clean = {"failures": 0, "cases": 32, "runs": 102, "threshold_draws": 32}
    failing = {"failures": 3, "cases": 20, "runs": 60, "threshold_draws": 12}
    for results in ({"rtl": clean, "netlist": failing}, {"rtl": failing, "netlist": clean}):
        figures = sarbench.combine(results)
        assert figures["failures"] == 3
        assert figures["cases"] == 20 and figures["runs"] == 60
        assert figures["threshold_draws"] == 12


def test_reset_adds_unknowns_and_needs_samples():
    sarreset = load("sarreset")
    figures = sarreset.combine({"rtl": {"unknown_outputs": 0, "samples": 800},
                                "netlist": {"unknown_outputs": 5, "samples": 800}})
    assert figures["unknown_outputs"] == 5
    with pytest.raises(icarus.BenchError, match="samples"):
        sarreset.combine({"rtl": {"unknown_outputs": 0, "samples": 0}})


# ------------------------------------------------------------------------------
# Tool failures
# ------------------------------------------------------------------------------
def test_compile_error_fails(tmp_path):
    with pytest.raises(icarus.BenchError, match="iverilog"):
        icarus.compile_bench(tmp_path, "broken", "sar_broken", [CASES / "sar_broken.sv"])


def test_fatal_stop_fails(tmp_path):
    image = icarus.compile_bench(tmp_path, "fatal", "sar_fatal", [CASES / "sar_fatal.sv"])
    with pytest.raises(icarus.BenchError, match="vvp"):
        icarus.simulate(image)


# ------------------------------------------------------------------------------
# Benches against the module's ports
# ------------------------------------------------------------------------------
PORT = re.compile(r"^\s*(input|output)\s+logic\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*,?\s*$", re.MULTILINE)


def module_ports():
    """Direction and width of each port of cal_sar, in declaration order."""
    header = RTL.read_text().split(");", 1)[0]
    ports = {}
    for direction, high, low, name in PORT.findall(header):
        ports[name] = (direction, abs(int(high) - int(low)) + 1 if high else 1)
    assert ports, "no ports read from the RTL"
    return ports


def test_every_instance_connects_every_port():
    ports = set(module_ports())
    for bench in BENCHES:
        instances = re.findall(r"cal_sar\s+\w+\s*\((.*?)\);", bench.read_text(), re.DOTALL)
        assert instances, f"no cal_sar in {bench.name}"
        for body in instances:
            assert set(re.findall(r"\.(\w+)\s*\(", body)) == ports, bench.name


def test_reset_test_watches_every_output():
    outputs = {name: width for name, (direction, width) in module_ports().items() if direction == "output"}
    text = BENCHES[1].read_text()
    watched = re.search(r"outputs\s*=\s*\{(.*?)\};", text, re.DOTALL)
    assert watched, "the reset test builds no output vector"
    assert re.findall(r"(\w+)\[unit\]", watched[1]) == list(outputs)
    assert f"OUTPUT_BITS = {sum(outputs.values())};" in text
