# ==============================================================================
# sarbench.py  Self-checking trim search bench on RTL and netlist
# ==============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "sar"))
import icarus  # noqa: E402

BENCH   = Path(__file__).resolve().parent / "sar" / "sar_tb.sv"
TOP     = "sar_tb"
FIGURES = ["failures", "cases", "runs", "threshold_draws"]


def combine(results):
    """Figures of the RTL and netlist runs: failures add, coverage is the lesser."""
    figures = {f"failures_{name}": found["failures"] for name, found in results.items()}
    figures["failures"]        = sum(found["failures"] for found in results.values())
    figures["cases"]           = min(found["cases"] for found in results.values())
    figures["runs"]            = min(found["runs"] for found in results.values())
    figures["threshold_draws"] = min(found["threshold_draws"] for found in results.values())
    return figures


if __name__ == "__main__":
    icarus.run_bench("sarbench", "sar", TOP, BENCH, FIGURES, combine)
