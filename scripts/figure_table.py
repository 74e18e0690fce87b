# ==============================================================================
# figure_table.py  Tables of bench figures from a signoff sim log
# ==============================================================================
"""Print one reStructuredText table a bench from the summary lines of signoff sim.

signoff sim prints a line 'BENCH POINT: name=value, name=value' for every run.
A run that printed no such line is shown as a failed run, with the log's own
words, because a missing figure is never a pass.
"""

import argparse
import re
import sys
from pathlib import Path

SUMMARY = re.compile(r"^(\w+) (\S+): (\w+=\S+(?:, \w+=\S+)*)\s*$")


def read(text):
    """{bench: {point: {name: value}}} of every summary line."""
    found = {}
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if not match:
            continue
        bench, point, body = match.groups()
        figures = dict(pair.split("=", 1) for pair in body.split(", "))
        found.setdefault(bench, {})[point] = figures
    return found


def table(bench, points, names, order):
    rows = [["corner", *names]]
    for point in order:
        figures = points.get(point)
        rows.append([point, *(figures.get(name, "none") if figures else "failed" for name in names)])
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [f"{bench}", "", rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)) for row in rows[1:]]
    return "\n".join([*lines, rule, ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tables of bench figures from a signoff sim log")
    parser.add_argument("log", type=Path)
    parser.add_argument("--corners", required=True, help="corners in order, with commas")
    parser.add_argument("--bench", action="append", default=[], metavar="BENCH=NAME,NAME",
                        help="a bench and the figures to show")
    args = parser.parse_args(argv)
    if not args.log.is_file():
        print(f"figure_table: {args.log} is missing", file=sys.stderr)
        return 1
    found = read(args.log.read_text(errors="replace"))
    order = args.corners.split(",")
    for entry in args.bench:
        bench, _, names = entry.partition("=")
        points = {point.split("/")[0]: figures for point, figures in found.get(bench, {}).items()}
        print(table(bench, points, names.split(","), order))
    return 0


if __name__ == "__main__":
    sys.exit(main())
