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


def main():
    folder = icarus.work_folder("sarreset")
    designs = {"rtl": icarus.RTL, "netlist": icarus.synthesise(folder)}

    results = {}
    for name, design in designs.items():
        image = icarus.compile_bench(folder, f"sar_reset_{name}", TOP, [design, BENCH])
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
        sys.exit(f"sarreset: {error}")
