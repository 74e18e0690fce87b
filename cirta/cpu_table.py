# ==============================================================================
# cpu_table.py  CPU time of every simulation of a sign-off run
# ==============================================================================
"""Read the cpu_s figure that each bench prints into its log and sum them.

Every bench ends its ngspice run by printing the CPU time of the ngspice
process (user and system) as cpu_s. A run folder without that figure makes
the table fail. Runs of other configurations (the drawn core's checks) come
as logs of cirta.timed. A total over the budget, or one run over its cap,
fails too, unless the pending list holds the row cpu-budget. CPU time on a
shared machine moves with its load (a tone run took 7.7 to 10.9
CPU-minutes in clean-clone runs of the same circuit), so a run that meets
both while the row is listed says so and passes: the row stands while
recorded runs miss.
"""

import argparse
import re
import sys
from pathlib import Path

BUDGET_MINUTES = 100
RUN_CAP_MINUTES = 9
PENDING_KEY    = "cpu-budget"
FIGURE = re.compile(r"(?m)^\s*cpu_s\s*=\s*([0-9.eE+-]+)\s*$")


class CpuError(Exception):
    pass


def seconds(log):
    values = [float(value) for value in FIGURE.findall(log.read_text(errors="replace"))]
    if not values:
        raise CpuError(f"{log} has no cpu_s figure")
    return sum(values)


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
        try:
            found.append((run.parent.name, run.name, sum(seconds(log) for log in logs)))
        except CpuError:
            raise CpuError(f"{run} has no cpu_s figure") from None
    if not found:
        raise CpuError(f"{spec} holds no run")
    return found


def timed_runs(logs):
    """(name, 'whole', seconds) of each log written by cirta.timed."""
    found = []
    for log in logs:
        log = Path(log)
        if not log.is_file():
            raise CpuError(f"{log} is missing")
        found.append((log.stem, "whole", seconds(log)))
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
    parser.add_argument("--timed", type=Path, nargs="*", default=[], help="logs of cirta.timed to add")
    parser.add_argument("--whole", type=Path,
                        help="log of cirta.timed for the whole run of the folder; what its benches do not print "
                             "is added as the row 'other'")
    args = parser.parse_args(argv)
    try:
        found = runs(args.folder)
        if args.whole is not None:
            spent = sum(value for _, _, value in found)
            total = timed_runs([args.whole])[0][2]
            if total < spent:
                raise CpuError(f"{args.whole} gives {total:.1f} s, less than the {spent:.1f} s that the benches print")
            found.append(("other", "whole", total - spent))
        found += timed_runs(args.timed)
        text, whole = table(found)
        open_row = listed(args.pending)
    except CpuError as error:
        print(f"cpu_table: error: {error}", file=sys.stderr)
        return 1
    print(text)
    misses = []
    if whole > BUDGET_MINUTES:
        misses.append(f"{whole:.1f} CPU-minutes in all, over the budget of {BUDGET_MINUTES}")
    misses += [f"{bench} at {point} took {value / 60:.1f} CPU-minutes, over the cap of {RUN_CAP_MINUTES} a run"
               for bench, point, value in found if value > RUN_CAP_MINUTES * 60 and bench != "other"]
    if misses:
        for miss in misses:
            print(f"cpu_table: {miss}", file=sys.stdout if open_row else sys.stderr)
        if open_row:
            print(f"cpu_table: unmet, listed as {PENDING_KEY}")
            return 0
        return 1
    if open_row:
        longest = max(value for bench, _, value in found if bench != "other") / 60
        print(f"cpu_table: {whole:.1f} CPU-minutes and {longest:.1f} for the longest run meet the budget of "
              f"{BUDGET_MINUTES} and the cap of {RUN_CAP_MINUTES} in this run; the row {PENDING_KEY} stands "
              f"for the recorded runs that missed")
        return 0
    print(f"cpu_table: {whole:.1f} CPU-minutes of {BUDGET_MINUTES}, no run over {RUN_CAP_MINUTES}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
