# ==============================================================================
# sarreset.py  Reset test of the trim search on RTL and netlist
# ==============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "sar"))
import icarus  # noqa: E402

BENCH   = Path(__file__).resolve().parent / "sar" / "sar_reset_tb.sv"
TOP     = "sar_reset_tb"
FIGURES = ["unknown_outputs", "samples"]


def combine(results):
    """Unknown outputs of the RTL and netlist runs, added."""
    for name, found in results.items():
        if found["samples"] <= 0:
            raise icarus.BenchError(f"the {name} reset test took no samples")
    figures = {f"unknown_outputs_{name}": found["unknown_outputs"] for name, found in results.items()}
    figures["unknown_outputs"] = sum(found["unknown_outputs"] for found in results.values())
    return figures


if __name__ == "__main__":
    icarus.run_bench("sarreset", "sar_reset", TOP, BENCH, FIGURES, combine)
