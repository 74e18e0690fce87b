# ==============================================================================
# cpu_table.py  CPU time of every simulation of a sign-off run
# ==============================================================================
"""Read the cpu_s figure that each bench prints into its log and sum them.

Every bench ends its ngspice run by printing the CPU time of the ngspice
process (user and system) as cpu_s. A run folder without that figure makes
the table fail. A total over the budget fails too, unless the pending list
holds the row cpu-budget, and that row must go once the budget is met.
"""

import argparse
import re
import sys
from pathlib import Path

BUDGET_MINUTES = 90
PENDING_KEY    = "cpu-budget"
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


def listed(pending):
    """Whether the pending list holds the budget's row, with a reason."""
    if pending is None:
        return False
    if not pending.is_file():
        raise CpuError(f"{pending} is missing")
    for line in pending.read_text().split("\n"):
        words = line.split()
        if words and words[0] == PENDING_KEY:
            if len(words) < 4:
                raise CpuError(f"the row {PENDING_KEY} in {pending} needs its reason")
            return True
    return False


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of the simulations of a sign-off run")
    parser.add_argument("folder", type=Path, help="build/signoff/NAME")
    parser.add_argument("--pending", type=Path, help="the pending list, which may hold the row cpu-budget")
    args = parser.parse_args(argv)
    try:
        text, whole = table(runs(args.folder))
        open_row = listed(args.pending)
    except CpuError as error:
        print(f"cpu_table: error: {error}", file=sys.stderr)
        return 1
    print(text)
    if whole > BUDGET_MINUTES:
        if open_row:
            print(f"cpu_table: {whole:.1f} CPU-minutes, over the budget of {BUDGET_MINUTES}: unmet, listed as {PENDING_KEY}")
            return 0
        print(f"cpu_table: the run took {whole:.1f} CPU-minutes, over the budget of {BUDGET_MINUTES}", file=sys.stderr)
        return 1
    if open_row:
        print(f"cpu_table: {whole:.1f} CPU-minutes meets the budget of {BUDGET_MINUTES}: remove the row {PENDING_KEY}",
              file=sys.stderr)
        return 1
    print(f"cpu_table: {whole:.1f} CPU-minutes of {BUDGET_MINUTES}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
