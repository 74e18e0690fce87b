# ==============================================================================
# test_sar.py  Tests of the printout of the SAR benches
# ==============================================================================
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(ROOT / "bench" / "sar"))
import icarus  # noqa: E402


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


PRINTOUT = (CASES / "sar_printout.txt").read_text()
NAMES    = ["failures", "cases", "threshold_draws"]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def test_known_printout():
    assert icarus.figures(PRINTOUT, NAMES) == {"failures": 2, "cases": 32, "threshold_draws": 31}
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
    clean = {"failures": 0, "cases": 32, "threshold_draws": 31}
    failing = {"failures": 3, "cases": 20, "threshold_draws": 12}
    for results in ({"rtl": clean, "netlist": failing}, {"rtl": failing, "netlist": clean}):
        figures = sarbench.combine(results)
        assert figures["failures"] == 3
        assert figures["cases"] == 20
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
