#!/usr/bin/env python3
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc/datasheet.md"
README = ROOT / "README.md"
CONFIGS = ("signoff/dahsampler.toml", "signoff/ota.toml")
CORNERS = ("tt", "ss", "ff", "ff_cold")
MODEL_PARAMETERS = [
    ("gain_db", "gain A0", "dB"),
    ("gain_swing_db", "gain at 0.5 V differential", "dB"),
    ("beta", "feedback factor β", ""),
    ("bandwidth_mhz", "loop unity-gain frequency", "MHz"),
    ("slew_v_per_us", "differential slew rate", "V/us"),
    ("offset_mv", "differential output offset", "mV"),
    ("cm_offset_mv", "output common-mode offset", "mV"),
    ("noise_uv", "input-referred noise", "uV rms"),
]

# Where each bench's figures come from
SOURCES = {
    "sim": "transistors, OTA extracted",
    "wake": "transistors, OTA extracted",
    "ramp": "transistors, OTA extracted",
    "psrr": "transistors, OTA extracted",
    "loop": "transistors, OTA extracted",
    "startup": "transistors, OTA extracted",
    "noise": ".noise estimate, OTA extracted",
    "logic": "RTL and kit cell models in Icarus",
    "flow": "routed layout, OpenSTA",
}
MODEL_SOURCES = {
    "error_mv": "model against transistors, OTA extracted",
    "gain_db": "loop block run, OTA extracted",
    "sndr_db": "model",
}


class DatasheetError(RuntimeError):
    pass


# INPUTS

def rows_of(config):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    path = ROOT / config
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    rows = []
    included_files = data.get("include", [])
    for included in [included_files] if isinstance(included_files, str) else included_files:
        rows += rows_of(included)
    return rows + data.get("spec", [])


def values_of(run, name):
    path = run / name / "spec/values.csv"
    try:
        with open(path, newline="") as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    values = {}
    for line in table:
        match = re.fullmatch(r"(\w+)(?: sample (\d+))?", line.get("where") or "")
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}: no number for {line.get('row')} at {line.get('where')}") from None
        if not match or not math.isfinite(value):
            raise DatasheetError(f"{path}: unreadable line for {line.get('row')}")
        values.setdefault(line["row"], {}).setdefault(match[1], []).append(value)
    return values


def verdict_of(run, name):
    path = run / name / "report.json"
    try:
        return json.loads(path.read_text())["verdict"]
    except (OSError, ValueError, KeyError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def printed_figures(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


# TABLES

def number(value):
    if value == 0:
        return "0"
    if abs(value) < 0.01 or abs(value) >= 1e5:
        return f"{value:.2e}"
    return f"{value:.4g}" if abs(value) < 100 else f"{value:.1f}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}"


def worst_and_margin(row, values):
    if "max" in row:
        worst = max(values)
        return worst, row["max"] - worst
    worst = min(values)
    return worst, worst - row["min"]


def corner_cell(row, samples):
    if not row.get("samples"):
        return number(samples[0])
    worst, _ = worst_and_margin(row, samples)
    mean = sum(samples) / len(samples)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in samples) / (len(samples) - 1))
    return f"{number(worst)} ({number(sigma)})"


def source_of(row):
    bench, figure = row["figure"].split(".")
    if bench == "model":
        return MODEL_SOURCES[figure]
    return SOURCES[bench]


def rows_table(run):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Worst | Margin | Source |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|---|"]
    for config in CONFIGS:
        name = Path(config).stem
        values = values_of(run, name)
        for row in rows_of(config):
            found = values.get(row["name"])
            if not found:
                raise DatasheetError(f"{name}: no value of row {row['name']}")
            cells = [corner_cell(row, found[corner]) if corner in found else "" for corner in CORNERS]
            worst, margin = worst_and_margin(row, [value for samples in found.values() for value in samples])
            label = row["name"] + (" (stretch)" if row.get("stretch") else "")
            if config != CONFIGS[0]:
                label += f" ({config})"
            if margin < 0:
                label += ", missed"
            lines.append(f"| {label} | {limit_text(row)} | " + " | ".join(cells)
                         + f" | {number(worst)} | {number(margin)} | {source_of(row)} |")
    return "\n".join(lines)


def model_table(run):
    figures = {corner: printed_figures(run / f"dahsampler/spec/model/{corner}/command.log") for corner in CORNERS}
    lines = ["| Parameter | Unit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for key, label, unit in MODEL_PARAMETERS:
        missing = [corner for corner in CORNERS if key not in figures[corner]]
        if missing:
            raise DatasheetError(f"model: no {key} at {', '.join(missing)}")
        lines.append(f"| {label} | {unit} | " + " | ".join(number(figures[corner][key]) for corner in CORNERS) + " |")
    return "\n".join(lines)


def flow_table(run):
    base = run / "dahsampler/spec/flow/tt/logs/sky130hd/sequencer/base"
    try:
        floorplan = json.loads((base / "2_1_floorplan.json").read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{base}: {error}") from None
    figures = printed_figures(run / "dahsampler/spec/flow/tt/command.log")
    entries = [
        ("Standard cells after synthesis", f"{floorplan['floorplan__design__instance__count__stdcell']}"),
        ("Cell area", f"{floorplan['floorplan__design__instance__area__stdcell']:.1f} um2"),
        ("Die area", f"{floorplan['floorplan__design__die__area']:.1f} um2"),
        ("Routing, DRC and antenna violations", f"{figures['violations']:.0f}"),
        ("Worst setup slack, slow and fast, 5 % derate", f"{figures['setup_slack_ns']:.3f} ns"),
        ("Worst hold slack, slow and fast, 5 % derate", f"{figures['hold_slack_ns']:.3f} ns"),
    ]
    return "\n".join(["| Figure | Value |", "|---|---|"] + [f"| {label} | {value} |" for label, value in entries])


# DATASHEET

def fill(text, section, table, path=DATASHEET):
    pattern = re.compile(rf"(<!-- {section} -->\n)(?:.*?\n)?(<!-- /{section} -->)", re.DOTALL)
    if not pattern.search(text):
        raise DatasheetError(f"{path}: no {section} markers")
    return pattern.sub(lambda match: match[1] + table + "\n" + match[2], text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's tables from a sign-off run.")
    parser.add_argument("run", nargs="?", default=str(ROOT / "build/signoff"),
                        help="folder of the signoff runs (default build/signoff)")
    args = parser.parse_args(argv)
    run = Path(args.run)
    try:
        for name in ("dahsampler", "ota"):
            print(f"{name}: SIGNOFF {verdict_of(run, name)}")
        rows = rows_table(run)
        text = DATASHEET.read_text()
        text = fill(text, "rows", rows)
        text = fill(text, "model", model_table(run))
        text = fill(text, "flow", flow_table(run))
        readme = fill(README.read_text(), "rows", rows, README)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    DATASHEET.write_text(text)
    README.write_text(readme)
    return 0


if __name__ == "__main__":
    sys.exit(main())
