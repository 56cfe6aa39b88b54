#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import datasheet
from datasheet import DatasheetError

TRAN = re.compile(r"^\s*tran\s+(\S+)\s+(\S+)", re.IGNORECASE | re.MULTILINE)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class TimesError(RuntimeError):
    pass


def seconds(text):
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)([fpnum]?)s?", text.lower())
    if not match:
        raise TimesError(f"unreadable time {text}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def simulated(folder):
    """Transient time of every deck in a run folder and its subfolders; a command may run none."""
    decks = sorted(folder.rglob("run.sp"))
    if not decks and not (folder / "command.log.cmd").is_file():
        raise TimesError(f"{folder}: neither a deck nor a command")
    return sum(seconds(stop) for deck in decks for _, stop in TRAN.findall(deck.read_text(errors="replace")))


def span(folder):
    """From the first file written in a run folder to the last, in seconds."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(times) < 2:
        raise TimesError(f"{folder}: fewer than two files")
    return max(times) - min(times)


def bench_folders(build):
    """(label, folder) of each bench of a run's rows, then of each planted fault's rerun."""
    build = Path(build)
    found = [(path.name, path) for path in sorted((build / "spec").glob("*")) if path.is_dir()]
    for fault in sorted((build / "faults").glob("*")):
        found += [(f"{path.name}, fault {fault.name}", path) for path in sorted((fault / "run/spec").glob("*"))
                  if path.is_dir()]
    return found


def bench_times(build):
    """Runs, simulated time a run and run time of each bench of a signoff run, largest first."""
    benches = bench_folders(build)
    if not benches:
        raise TimesError(f"{Path(build) / 'spec'}: no bench folders")
    rows = []
    for label, bench in benches:
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise TimesError(f"{bench}: no runs")
        rows.append({
            "bench": label,
            "runs": len(runs),
            "simulated_us": 1e6 * sum(simulated(run) for run in runs) / len(runs),
            "seconds": sum(span(run) for run in runs),
        })
    total = sum(row["seconds"] for row in rows)
    if total <= 0:
        raise TimesError(f"{build}: no run time")
    for row in rows:
        row["share"] = 100 * row["seconds"] / total
    return sorted(rows, key=lambda row: (-row["seconds"], row["bench"]))


def table(rows, caption):
    lines = ["| Bench | Runs | Simulated a run (us) | Run time (min) | Share |", "|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['bench']} | {row['runs']} | {row['simulated_us']:.2f} | {row['seconds'] / 60:.1f} "
                     f"| {row['share']:.0f} % |")
    total = sum(row["seconds"] for row in rows) / 60
    lines.append(f"| all | {sum(row['runs'] for row in rows)} | | {total:.1f} | 100 % |")
    return "\n".join(lines) + f"\n\n{caption}\n"


def write_between(path, marker, text):
    path = Path(path)
    path.write_text(datasheet.fill(path.read_text(), marker, text.rstrip("\n"), path))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Each bench's runs and run time from a signoff build folder.")
    parser.add_argument("build", help="build/signoff/NAME of a signoff run")
    parser.add_argument("--caption", required=True, help="the line under the table that names the run")
    parser.add_argument("--write", nargs=2, metavar=("FILE", "MARKER"), help="put the table between the markers")
    args = parser.parse_args(argv)
    try:
        text = table(bench_times(args.build), args.caption)
        if args.write:
            write_between(args.write[0], args.write[1], text)
        else:
            print(text, end="")
    except (TimesError, DatasheetError, OSError) as error:
        print(f"run_times.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
