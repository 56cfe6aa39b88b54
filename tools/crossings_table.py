#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from datasheet import DatasheetError, fill, printed_figures

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "benches/crossings.toml"
DOCUMENT = ROOT / "doc/crossings.md"
SOURCES = ("ip", "benches", "layout", "rtl", "scripts", "signoff", "tools")
DIP_LEVELS = ("1.6", "1.5", "1.4", "1.3", "1.2")
VCM_LEVELS = ("0.885", "0.915")
RIPPLE_SAMPLES = 8

# Bench, figure, decimals, limit as written
FIGURES = [
    ("startup", "start_ns", 1, "600"),
    ("startup", "stop_v", 3, "printed"),
    ("loop", "gain_db", 2, "60 min"),
    ("loop", "pm_dm_deg", 1, "55 min"),
    ("loop", "pm_cm_deg", 1, "45 min"),
    ("loop", "gain_swing_db", 2, "printed"),
    ("sim", "settle_pct", None, "0.1"),
    ("sim", "hold_error_mv", 3, "5"),
    ("sim", "vocm_err_mv", 2, "30"),
    ("sim", "idd_ma", 3, "1 at tt"),
    ("wake", "sleep_ua", 3, "2 at ff"),
    ("wake", "ready_ns", 1, "2000"),
    ("wake", "first_ns", 0, "2000"),
    ("wake", "first_error_pct", None, "0.1"),
    ("wake", "burst_sleep_ua", 3, "0.5"),
    ("wake_twice", "ready_first_ns", 1, "2000"),
    ("wake_twice", "ready_second_ns", 1, "2000"),
    ("wake_twice", "held_second_v", 4, "printed"),
    ("ramp", "sequence_edges", 0, "7 min"),
    ("ramp", "clear_v", 3, "printed"),
    ("mode", "switch_mv", 4, "1"),
    ("model", "error_mv", 3, "1"),
    ("model", "error_25ns_mv", 3, "printed"),
    ("model", "error_40ns_mv", 3, "printed"),
    ("model", "gain_db", 2, "60 min"),
    ("model", "cm_offset_mv", 2, "printed"),
    ("model", "sndr_db", 1, "62 min at tt"),
]
# The same at gain two, errors referred to the input
GAIN2_FIGURES = [
    ("sim", "settle_pct", None, "0.1"),
    ("sim", "hold_error_mv", 3, "5"),
    ("sim", "vocm_err_mv", 2, "30"),
    ("sim", "idd_ma", 3, "1 at tt"),
    ("gain", "gain_error_pct", 3, "0.5"),
    ("gain", "hold_error_mv", 3, "5"),
    ("psrr", "err_mv", 3, "0.5"),
    ("psrr", "ok_min_pct", 2, "90 min"),
    ("model", "error_mv", 3, "1"),
    ("model", "error_40ns_mv", 3, "printed"),
    ("model", "beta", 3, "printed"),
    ("model", "ratio", 4, "printed"),
]
GAIN2_RUNS = "_gain2_1.0"  # run folder of a corner at gain2=1
BROWNOUT = [
    ("bad_holds", "sum", 0, "0"),
    ("trip_v", "max", 3, "printed"),
    ("valid_v", "min", 3, "printed"),
]


class TableError(RuntimeError):
    pass


def corners():
    try:
        data = tomllib.loads(CONFIG.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{CONFIG}: {error}") from None
    names = [corner["name"] for corner in data.get("corner", [])]
    if not names:
        raise TableError(f"{CONFIG}: no corners")
    return names


def printed(folder):
    """Figures a run printed as 'name = number', from its post script or else its own log."""
    for name in ("post.log", "command.log", "run.log"):
        if (folder / name).exists():
            return printed_figures(folder / name)
    raise TableError(f"{folder}: no log with figures")


def cell(value, decimals):
    if decimals is None:
        return f"{value:.1e}"
    return f"{value:.{decimals}f}"


def figures_table(run, names, figures=FIGURES, suffix=""):
    lines = ["| Figure | " + " | ".join(names) + " | Limit |", "|---|" + "---|" * len(names) + "---|"]
    for bench, figure, decimals, limit in figures:
        cells = []
        for corner in names:
            found = printed(run / "spec" / bench / f"{corner}{suffix}")
            if figure not in found:
                raise TableError(f"{bench} at {corner}: no {figure}")
            cells.append(cell(found[figure], decimals))
        lines.append(f"| {bench} {figure} | " + " | ".join(cells) + f" | {limit} |")
    return "\n".join(lines)


def brownout_table(run, names):
    lines = ["| Figure | " + " | ".join(names) + " | Limit |", "|---|" + "---|" * len(names) + "---|"]
    runs = {corner: [printed(run / "spec/brownout" / f"{corner}_dip_{level}") for level in DIP_LEVELS]
            for corner in names}
    for figure, pick, decimals, limit in BROWNOUT:
        cells = []
        for corner in names:
            values = [found[figure] for found in runs[corner] if figure in found]
            if figure == "bad_holds" and len(values) != len(DIP_LEVELS):
                raise TableError(f"brownout at {corner}: bad_holds at {len(values)} of {len(DIP_LEVELS)} levels")
            if not values:
                cells.append("none")
                continue
            cells.append(cell({"sum": sum, "max": max, "min": min}[pick](values), decimals))
        lines.append(f"| brownout {figure} ({pick} over the levels) | " + " | ".join(cells) + f" | {limit} |")
    return "\n".join(lines)


def ripple_table(run, names):
    """bias_ok's lowest share of the supply under the ripple, worst over the mismatch samples, per vcm."""
    lines = ["| Figure | " + " | ".join(names) + " | Limit |", "|---|" + "---|" * len(names) + "---|"]
    for level in VCM_LEVELS:
        cells = []
        for corner in names:
            values = []
            for sample in range(1, RIPPLE_SAMPLES + 1):
                found = printed(run / "spec/bias_ripple" / f"{corner}_vcm_{level}_sample_{sample}")
                if "ok_min_pct" not in found:
                    raise TableError(f"bias_ripple at {corner}, vcm {level}, sample {sample}: no ok_min_pct")
                values.append(found["ok_min_pct"])
            cells.append(cell(min(values), 2))
        lines.append(f"| bias_ripple ok_min_pct, vcm {level} V (min over {RIPPLE_SAMPLES} samples) | "
                     + " | ".join(cells) + " | 90 min |")
    return "\n".join(lines)


def git(*arguments):
    try:
        return subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, check=True,
                              text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise TableError(f"git {' '.join(arguments)}: {error}") from None


def provenance(run_commit):
    """The line under each table. The runs may be older than HEAD only where no circuit, bench or
    configuration changed since, and the working tree must hold HEAD's sources."""
    head = git("rev-parse", "HEAD")
    run_commit = git("rev-parse", run_commit)
    changed = git("status", "--porcelain", "--", *SOURCES)
    if changed:
        raise TableError(f"sources differ from HEAD:\n{changed}")
    if run_commit == head:
        return f"From `make crossings` on commit {head[:12]}."
    circuits = [name for name in SOURCES if name != "tools"]
    moved = git("diff", "--name-only", run_commit, head, "--", *circuits)
    if moved:
        raise TableError(f"changed since {run_commit[:12]}:\n{moved}")
    return (f"From `make crossings` on commit {run_commit[:12]}. Its circuits, benches and configurations "
            f"are the same at {head[:12]}.")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the crossing tables of doc/crossings.md from make crossings.")
    parser.add_argument("--run", default=str(ROOT / "build/crossings"))
    parser.add_argument("--brownout", default=str(ROOT / "build/crossings_brownout"))
    parser.add_argument("--ripple", default=str(ROOT / "build/crossings_ripple"))
    parser.add_argument("--gain2", default=str(ROOT / "build/crossings_gain2"))
    parser.add_argument("--commit", default="HEAD", help="commit that make crossings ran on (default HEAD)")
    args = parser.parse_args(argv)
    try:
        names = corners()
        source = provenance(args.commit)
        text = DOCUMENT.read_text()
        text = fill(text, "crossings", figures_table(Path(args.run), names) + "\n\n" + source, DOCUMENT)
        text = fill(text, "crossings_brownout", brownout_table(Path(args.brownout), names) + "\n\n" + source,
                    DOCUMENT)
        text = fill(text, "crossings_ripple", ripple_table(Path(args.ripple), names) + "\n\n" + source, DOCUMENT)
        text = fill(text, "crossings_gain2",
                    figures_table(Path(args.gain2), names, GAIN2_FIGURES, GAIN2_RUNS) + "\n\n" + source, DOCUMENT)
    except (TableError, DatasheetError) as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    DOCUMENT.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
