#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import datasheet
import run_times
from datasheet import DatasheetError


def worst_by_corner(run, config):
    """{row: {corner: worst}} of a sign-off run, with a count summed over the row's conditions."""
    values = datasheet.values_of(Path(run), Path(config).stem)
    worst = {}
    for row in datasheet.rows_of(config):
        for corner, found in values.get(row["name"], {}).items():
            samples = datasheet.corner_values(row, corner, found)
            worst.setdefault(row["name"], {})[corner] = datasheet.worst_and_margin(row, samples)[0]
    return worst


def cell(before, after):
    """One value where both print alike, else both."""
    if before is None and after is None:
        return ""
    before, after = ("none" if value is None else datasheet.number(value) for value in (before, after))
    return after if before == after else f"{before} → {after}"


def table(before_run, after_run, configs, caption):
    lines = []
    for config in configs:
        corners = datasheet.corners_of(config)
        for run in (before_run, after_run):
            datasheet.report_of(Path(run), config)
        before, after = worst_by_corner(before_run, config), worst_by_corner(after_run, config)
        lines += [f"| Row ({Path(config).stem}) | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
        for row in datasheet.rows_of(config):
            name = row["name"]
            if name not in before and name not in after:
                continue
            cells = [cell(before.get(name, {}).get(corner), after.get(name, {}).get(corner)) for corner in corners]
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        lines.append("")
    return "\n".join(lines) + f"\n{caption}\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst figure of every row and corner in two sign-off runs.")
    parser.add_argument("before", help="build/signoff of the first run")
    parser.add_argument("after", help="build/signoff of the second run")
    parser.add_argument("--caption", required=True, help="the line under the tables that names the runs")
    parser.add_argument("--write", nargs=2, metavar=("FILE", "MARKER"), help="put the tables between the markers")
    args = parser.parse_args(argv)
    try:
        text = table(args.before, args.after, datasheet.CONFIGS, args.caption)
        if args.write:
            run_times.write_between(args.write[0], args.write[1], text)
        else:
            print(text, end="")
    except (DatasheetError, OSError) as error:
        print(f"compare_runs.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
