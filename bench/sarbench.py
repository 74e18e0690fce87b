# ==============================================================================
# sarbench.py  Self-checking trim search bench on RTL and netlist
# ==============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "sar"))
import icarus  # noqa: E402

BENCH   = Path(__file__).resolve().parent / "sar" / "sar_tb.sv"
TOP     = "sar_tb"
FIGURES = ["failures", "cases", "threshold_draws"]


def combine(results):
    """Figures of the RTL and netlist runs: failures add, coverage is the lesser."""
    figures = {f"failures_{name}": found["failures"] for name, found in results.items()}
    figures["failures"]        = sum(found["failures"] for found in results.values())
    figures["cases"]           = min(found["cases"] for found in results.values())
    figures["threshold_draws"] = min(found["threshold_draws"] for found in results.values())
    return figures


def main():
    folder = icarus.work_folder("sarbench")
    designs = {"rtl": icarus.RTL, "netlist": icarus.synthesise(folder)}

    results = {}
    for name, design in designs.items():
        image = icarus.compile_bench(folder, f"sar_{name}", TOP, [design, BENCH])
        text = icarus.simulate(image)
        for line in icarus.failed_checks(text):
            print(f"{name}: {line}")
        results[name] = icarus.figures(text, FIGURES)

    for name, value in combine(results).items():
        print(f"{name} = {value}")
    print(f"cpu_s = {icarus.cpu_seconds():.2f}")


if __name__ == "__main__":
    try:
        main()
    except icarus.BenchError as error:
        sys.exit(f"sarbench: {error}")
