# ==============================================================================
# cpu_table.py  CPU time of every simulation of a sign-off run
# ==============================================================================
"""Read the cpu_s figure that each bench prints into its log and sum them.

Every bench ends its ngspice run by printing the CPU time of the ngspice
process (user and system) as cpu_s. A run folder without that figure makes
the table fail, and so does a total over the budget.
"""

import argparse
import re
import sys
from pathlib import Path

BUDGET_MINUTES = 90
FIGURE = re.compile(r"(?m)^\s*cpu_s\s*=\s*([0-9.eE+-]+)\s*$")


class CpuError(Exception):
    pass


def runs(folder):
    """(bench, point, seconds) of every run folder under spec/."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise CpuError(f"{spec} is missing: no sign-off run to read")
    found = []
    for run in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        logs = [run / name for name in ("run.log", "command.log") if (run / name).is_file()]
        if not logs:
            raise CpuError(f"{run} holds no log")
        values = [float(value) for log in logs for value in FIGURE.findall(log.read_text(errors="replace"))]
        if not values:
            raise CpuError(f"{run} has no cpu_s figure")
        found.append((run.parent.name, run.name, sum(values)))
    if not found:
        raise CpuError(f"{spec} holds no run")
    return found


def table(found):
    benches = {}
    for bench, _, seconds in found:
        count, total, longest = benches.get(bench, (0, 0.0, 0.0))
        benches[bench] = (count + 1, total + seconds, max(longest, seconds))
    lines = [f"{'bench':<12} {'runs':>5} {'CPU min':>9} {'longest min':>12}"]
    for bench, (count, total, longest) in sorted(benches.items()):
        lines.append(f"{bench:<12} {count:>5} {total / 60:>9.2f} {longest / 60:>12.2f}")
    whole = sum(seconds for _, _, seconds in found) / 60
    lines.append(f"{'all':<12} {len(found):>5} {whole:>9.2f}")
    return "\n".join(lines), whole


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of the simulations of a sign-off run")
    parser.add_argument("folder", type=Path, help="build/signoff/NAME")
    args = parser.parse_args(argv)
    try:
        text, whole = table(runs(args.folder))
    except CpuError as error:
        print(f"cpu_table: error: {error}", file=sys.stderr)
        return 1
    print(text)
    if whole > BUDGET_MINUTES:
        print(f"cpu_table: the run took {whole:.1f} CPU-minutes, over the budget of {BUDGET_MINUTES}", file=sys.stderr)
        return 1
    print(f"cpu_table: {whole:.1f} CPU-minutes of {BUDGET_MINUTES}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
