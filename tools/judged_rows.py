#!/usr/bin/env python3
import argparse
import math
import re
import sys

import datasheet
from datasheet import DatasheetError

PARAMETER = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*([^\s{}]+)\s*$", re.IGNORECASE | re.MULTILINE)
CORNER_KEYS = ("temp", "vdd")
COMMAND_DEFAULTS = {"gain2": "0"}  # a command bench runs at unity unless a row sets gain2


def setting(text):
    """A parameter's value or list of values as a sorted tuple of numbers."""
    values = text if isinstance(text, list) else str(text).split(",")
    try:
        return tuple(sorted(float(value) for value in values))
    except ValueError:
        raise DatasheetError(f"unreadable parameter value {text}") from None


def bench_of(config, name):
    found = [bench for bench in datasheet.entries_of(config, "bench") if bench.get("name") == name]
    if len(found) != 1:
        raise DatasheetError(f"{config}: {len(found)} benches named {name}, and one is needed")
    return found[0]


def defaults_of(bench):
    """The .param values of a bench's deck; a command bench has the macro's own defaults."""
    if "deck" not in bench:
        return dict(COMMAND_DEFAULTS)
    path = datasheet.ROOT / bench["deck"]
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    return {name.lower(): value for name, value in PARAMETER.findall(text)}


def condition(name, at, corner, defaults):
    if name in at:
        return setting(at[name])
    if name in CORNER_KEYS:
        return setting(corner[name])
    if name in defaults:
        return setting(defaults[name])
    raise DatasheetError(f"parameter {name} is set neither by the corner nor by the bench")


def same(first, second):
    return len(first) == len(second) and all(math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-12) for a, b in zip(first, second))


def sort_rows(config, bench_name, corner_name, run_at):
    """Rows that read the bench, split into those that the run judges and those that it only prints."""
    corners = {corner["name"]: corner for corner in datasheet.entries_of(config, "corner")}
    if corner_name not in corners:
        raise DatasheetError(f"{config}: no corner named {corner_name}")
    corner = corners[corner_name]
    defaults = defaults_of(bench_of(config, bench_name))
    run_at = {name.lower(): value for name, value in run_at.items()}

    judged, printed = [], []
    for row in datasheet.rows_of(config):
        if row.get("figure", "").split(".")[0] != bench_name:
            continue
        row_at = {name.lower(): value for name, value in row.get("at", {}).items()}
        reasons = []
        held = row.get("corners", list(corners))
        if corner_name not in held:
            reasons.append("held at " + ", ".join(held))
        for name in sorted(set(run_at) | set(row_at)):
            wanted = condition(name, row_at, corner, defaults)
            if not same(wanted, condition(name, run_at, corner, defaults)):
                reasons.append(f"{name} = " + ", ".join(f"{value:g}" for value in wanted))
        notes = ["stretch"] if row.get("stretch") else []
        (printed if reasons else judged).append((row["name"], notes, reasons))
    return judged, printed


def label(name, *notes):
    notes = [note for note in notes if note]
    return f"{name} ({'; '.join(notes)})" if notes else name


def words(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def sentence(config, bench_name, corner_name, run_at):
    judged, printed = sort_rows(config, bench_name, corner_name, run_at)
    settings = ", ".join([corner_name] + [f"{name}={value}" for name, value in sorted(run_at.items())])
    if not judged and not printed:
        return f"{bench_name} at {settings}: no row reads the {bench_name} bench, so this run judges none."
    text = f"{bench_name} at {settings}: signoff sim prints every row that reads the {bench_name} bench, and this run "
    text += f"judges {words([label(name, *notes) for name, notes, _ in judged])}." if judged else "judges none of them."
    if printed:
        text += " Printed but not judged here: "
        text += ", ".join(label(name, *notes, ", ".join(reasons)) for name, notes, reasons in printed) + "."
    return text


def parameter(text):
    name, equals, value = text.partition("=")
    if not equals or not name or not value:
        raise argparse.ArgumentTypeError(f"{text} is not NAME=VALUE")
    return name, value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Which rows that read a bench a signoff sim run of it judges.")
    parser.add_argument("config")
    parser.add_argument("bench")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--at", type=parameter, action="append", default=[], help="NAME=VALUE as given to signoff sim")
    args = parser.parse_args(argv)
    try:
        print(sentence(args.config, args.bench, args.corner, dict(args.at)))
    except DatasheetError as error:
        print(f"judged_rows: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
