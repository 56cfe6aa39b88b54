#!/usr/bin/env python3
import argparse
import csv
import hashlib
import itertools
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc/datasheet.md"
README = ROOT / "README.md"
CONFIGS = ("signoff/dahsampler.toml", "signoff/ota.toml")
SIGNED = ("PASS", "OPEN")
MODEL_PARAMETERS = [
    ("gain_db", "gain A0", "dB"),
    ("gain_swing_db", "gain at 0.5 V differential", "dB"),
    ("beta", "feedback factor β", ""),
    ("bandwidth_mhz", "loop unity-gain frequency", "MHz"),
    ("slew_v_per_us", "differential slew rate", "V/us"),
    ("offset_mv", "differential output offset", "mV"),
    ("cm_offset_mv", "output common-mode offset", "mV"),
    ("noise_uv", "input-referred noise", "uV rms"),
    ("error_25ns_mv", "model against transistors, read at 25 ns", "mV"),
    ("error_40ns_mv", "model against transistors, read at 40 ns", "mV"),
    ("error_60ns_mv", "model against transistors, read at 60 ns", "mV"),
    ("error_mv", "model against transistors, read at 90 ns", "mV"),
]
READ_POINTS = [(25, "error_25ns_mv"), (40, "error_40ns_mv"), (60, "error_60ns_mv"), (90, "error_mv")]
GAIN_TWO = 2
INPUT_OFFSET = "input_offset_mv"
MODEL_GAIN2_PARAMETERS = [
    ("beta", "feedback factor β", ""),
    ("ratio", "capacitor ratio Cs2/Cs1", ""),
    ("bandwidth_mhz", "loop unity-gain frequency", "MHz"),
    ("slew_v_per_us", "differential slew rate", "V/us"),
    ("offset_mv", "differential output offset", "mV"),
    (INPUT_OFFSET, "differential offset referred to the input, output offset over two", "mV"),
    ("cm_offset_mv", "output common-mode offset", "mV"),
    *[parameter for parameter in MODEL_PARAMETERS if parameter[0] in dict(READ_POINTS).values()],
]
AGREEMENT = "model.error_mv"
BROWNOUT = "brownout.bad_holds"
RIPPLE_VCM = "bias_ripple.ok_min_pct"

# Counts that add up over a row's conditions
SUMMED = {BROWNOUT}

# Where each bench's figures come from
SOURCES = {
    "sim": "transistors, OTA extracted",
    "match": "transistors, OTA extracted",
    "wake": "transistors, OTA extracted",
    "ramp": "transistors, OTA extracted",
    "psrr": "transistors, OTA extracted",
    "gain": "transistors, OTA extracted",
    "mode": "transistors, OTA extracted",
    "loop": "transistors, OTA extracted",
    "startup": "transistors, OTA extracted",
    "brownout": "transistors, OTA extracted",
    "bias_ripple": "bias block with the OTA as load, OTA extracted",
    "noise": ".noise estimate, OTA extracted",
    "model_loop": "loop block run, OTA extracted",
    "logic": "RTL and kit cell models in Icarus",
    "flow": "routed layout, OpenSTA",
}
MODEL_SOURCES = {
    "error_mv": "model against transistors, OTA extracted",
    "sndr_db": "model",
}


class DatasheetError(RuntimeError):
    pass


# CONFIGURATIONS

def files_of(config):
    """A configuration and every file it includes, in order."""
    path = ROOT / config
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    included = data.get("include", [])
    files = [(config, data)]
    for name in [included] if isinstance(included, str) else included:
        files += files_of(name)
    return files


def entries_of(config, key):
    """Every [[key]] entry of a configuration and its included files, included ones first."""
    files = files_of(config)
    return [entry for _, data in files[1:] for entry in data.get(key, [])] + files[0][1].get(key, [])


def rows_of(config):
    return entries_of(config, "spec")


def corners_of(config):
    corners = [corner["name"] for corner in entries_of(config, "corner")]
    if not corners:
        raise DatasheetError(f"{config}: no [[corner]] entry")
    return corners


def row_with(config, figure, gain2=False):
    """The one row of the figure, at unity or at gain two: the gain-two rows run the same figures again."""
    found = [row for row in rows_of(config) if row.get("figure") == figure and bool(row.get("at", {}).get("gain2")) == gain2]
    if len(found) != 1:
        mode = "at gain two" if gain2 else "at unity"
        raise DatasheetError(f"{config}: {len(found)} rows with figure {figure} {mode}, and one is needed")
    return found[0]


def conditions_of(row):
    """Each combination of the row's at conditions, named and ordered as signoff names its runs."""
    at = [(name.lower(), values if isinstance(values, list) else [values]) for name, values in sorted(row.get("at", {}).items())]
    return [tuple(zip([name for name, _ in at], map(str, combination))) for combination in itertools.product(*[values for _, values in at])]


def run_folder(corner, conditions):
    return re.sub(r"[^\w.+-]", "_", " ".join([corner, *(f"{name}={value}" for name, value in conditions)]))


# RUNS

def report_of(run, config):
    name = Path(config).stem
    path = run / name / "report.json"
    try:
        report = json.loads(path.read_text())
        verdict = report["verdict"]
        open_items = sum("pending" in item for result in report["checks"].values() for item in result["items"])
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise DatasheetError(f"{path}: unreadable report ({error!r})") from None
    if report.get("name") != name:
        raise DatasheetError(f"{path}: a run of {report.get('name')}, not of {config}")
    if verdict not in SIGNED:
        raise DatasheetError(f"{path}: SIGNOFF {verdict}, and only a PASS or OPEN run is written")
    if (verdict == "OPEN") != bool(open_items):
        raise DatasheetError(f"{path}: SIGNOFF {verdict} with {open_items} open items")
    return report


def open_rows(report):
    """Rows of the spec check that the run left open on the pending list."""
    return {item["name"].split("/")[0] for item in report["checks"].get("spec", {}).get("items", []) if "pending" in item}


def git(*arguments):
    try:
        return subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git {' '.join(arguments)}: {error}") from None


def commit_of(run, reports):
    # report.json records no commit, so HEAD at write time is named, and only if the runs were made
    # on it. HEAD must be older than each run, and every tracked file that a report hashes, and
    # every configuration file read here again, must be as HEAD holds it.
    head = git("rev-parse", "HEAD").decode().strip()
    committed = int(git("show", "-s", "--format=%ct", head).decode().strip())
    tracked = set(git("ls-tree", "-r", "-z", "--name-only", head).decode().split("\0"))
    for config, report in reports.items():
        path = run / Path(config).stem / "report.json"
        if path.stat().st_mtime < committed:
            raise DatasheetError(f"{path}: the run is older than HEAD ({head[:12]})")
        inputs = report.get("inputs")
        if not isinstance(inputs, dict):
            raise DatasheetError(f"{path}: no hashes of the run's inputs")
        if not tracked & set(inputs):
            raise DatasheetError(f"{path}: no input of the run is tracked, so nothing ties it to a commit")
        for name, digest in inputs.items():
            if name in tracked and hashlib.sha256(git("cat-file", "blob", f"{head}:{name}")).hexdigest() != digest:
                raise DatasheetError(f"{path}: {name} differs from HEAD ({head[:12]})")
        for name, _ in files_of(config):
            if name not in tracked or (ROOT / name).read_bytes() != git("cat-file", "blob", f"{head}:{name}"):
                raise DatasheetError(f"{name} differs from HEAD ({head[:12]})")
    return head


def values_of(run, name):
    """{row: {corner: {conditions: [values]}}} from the run's values.csv."""
    path = run / name / "spec/values.csv"
    try:
        with open(path, newline="") as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    values = {}
    for line in table:
        match = re.fullmatch(r"(\w+)((?: \w+=\S+)*)(?: sample (\d+))?", line.get("where") or "")
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}: no number for {line.get('row')} at {line.get('where')}") from None
        if not match or not math.isfinite(value):
            raise DatasheetError(f"{path}: unreadable line for {line.get('row')}")
        conditions = tuple(re.findall(r" (\w+)=(\S+)", match[2]))
        values.setdefault(line["row"], {}).setdefault(match[1], {}).setdefault(conditions, []).append(value)
    return values


def printed_figures(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE):
        try:
            figures[name] = float(value)
        except ValueError:
            raise DatasheetError(f"{path}: {name} is {value}") from None
        if not math.isfinite(figures[name]):
            raise DatasheetError(f"{path}: {name} is {value}")
    return figures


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


def corner_values(row, corner, found):
    """One corner's values: a count summed over the row's conditions, or else every value."""
    wanted = conditions_of(row)
    if sorted(found) != sorted(wanted):
        raise DatasheetError(f"{row['name']} at {corner}: runs at {sorted(found)}, where the row asks for {wanted}")
    if row["figure"] not in SUMMED:
        return [value for conditions in wanted for value in found[conditions]]
    if row.get("samples") or any(len(found[conditions]) != 1 for conditions in wanted):
        raise DatasheetError(f"{row['name']} at {corner}: a count needs one value a run")
    return [sum(found[conditions][0] for conditions in wanted)]


def corner_cell(row, samples):
    worst, _ = worst_and_margin(row, samples)
    if not row.get("samples"):
        return number(worst)
    mean = sum(samples) / len(samples)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in samples) / (len(samples) - 1))
    return f"{number(worst)} ({number(sigma)})"


def source_of(row):
    bench, figure = row["figure"].split(".")
    if bench == "model":
        return MODEL_SOURCES[figure]
    return SOURCES[bench]


def row_corners(row, corners):
    """The corners at which the row must have values. A mismatch row with no corners of its own runs at one."""
    return row.get("corners") or ([] if row.get("samples") else corners)


def rows_table(run, configs, pending):
    columns = list(dict.fromkeys(corner for config in configs for corner in corners_of(config)))
    lines = ["| Row | Limit | " + " | ".join(columns) + " | Worst | Margin | Source |",
             "|---|---|" + "---|" * len(columns) + "---|---|---|"]
    for config in configs:
        name = Path(config).stem
        corners = corners_of(config)
        values = values_of(run, name)
        if unknown := sorted(set(values) - {row["name"] for row in rows_of(config)}):
            raise DatasheetError(f"{name}: values of rows that {config} does not have: {', '.join(unknown)}")
        for row in rows_of(config):
            label = row["name"] + (" (stretch)" if row.get("stretch") else "")
            if config != configs[0]:
                label += f" ({config})"
            found = values.get(row["name"])
            if not found and row["name"] in pending[config]:
                cells = [f"{label}, pending", limit_text(row), *[""] * (len(columns) + 2), source_of(row)]
                lines.append("| " + " | ".join(cells) + " |")
                continue
            if not found:
                raise DatasheetError(f"{name}: no value of row {row['name']}")
            if unknown := [corner for corner in found if corner not in corners]:
                raise DatasheetError(f"{name}: row {row['name']} at unknown corners {', '.join(unknown)}")
            if missing := [corner for corner in row_corners(row, corners) if corner not in found]:
                raise DatasheetError(f"{name}: row {row['name']} has no value at {', '.join(missing)}")
            by_corner = {corner: corner_values(row, corner, found[corner]) for corner in found}
            cells = [corner_cell(row, by_corner[corner]) if corner in by_corner else "" for corner in columns]
            worst, margin = worst_and_margin(row, [value for samples in by_corner.values() for value in samples])
            if margin < 0:
                label += ", missed"
            if row["name"] in pending[config]:
                label += ", pending"
            lines.append(f"| {label} | {limit_text(row)} | " + " | ".join(cells)
                         + f" | {number(worst)} | {number(margin)} | {source_of(row)} |")
    return "\n".join(lines)


def model_figures(run, corners, folders=None, keys=None, label="model"):
    folders = folders or {corner: corner for corner in corners}
    figures = {corner: printed_figures(run / f"dahsampler/spec/model/{folders[corner]}/command.log") for corner in corners}
    for key in keys or [key for key, _, _ in MODEL_PARAMETERS]:
        if missing := [corner for corner in corners if key not in figures[corner]]:
            raise DatasheetError(f"{label}: no {key} at {', '.join(missing)}")
    return figures


def model_gain2_figures(run, row, corners):
    """The model bench's figures in the runs of the row at gain two, and the differential output
    offset referred to the input."""
    conditions = conditions_of(row)
    if len(conditions) != 1:
        raise DatasheetError(f"{row['name']}: {len(conditions)} combinations of conditions, and one is needed")
    folders = {corner: run_folder(corner, conditions[0]) for corner in corners}
    keys = [key for key, _, _ in MODEL_GAIN2_PARAMETERS if key != INPUT_OFFSET]
    figures = model_figures(run, corners, folders, keys, "model at gain two")
    for corner in corners:
        figures[corner][INPUT_OFFSET] = figures[corner]["offset_mv"] / GAIN_TWO
    return figures


def model_table(figures, corners, parameters=MODEL_PARAMETERS):
    lines = ["| Parameter | Unit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for key, label, unit in parameters:
        lines.append(f"| {label} | {unit} | " + " | ".join(number(figures[corner][key]) for corner in corners) + " |")
    return "\n".join(lines)


def read_point_sentence(figures, corners, limit, mode=""):
    """The earliest read point from which the model agrees within limit at every corner, later points included."""
    model = f"The model {mode}" if mode else "The model"
    earliest = None
    for delay, key in reversed(READ_POINTS):
        if any(abs(figures[corner][key]) > limit for corner in corners):
            break
        earliest = delay
    if earliest is None:
        return f"{model} is not within {limit:g} mV of the transistors at every corner at any read point, 90 ns included."
    return f"{model} is within {limit:g} mV of the transistors at every corner from the {earliest} ns read point on."


def brownout_table(run, config, values, pending):
    row = row_with(config, BROWNOUT)
    bench, _ = row["figure"].split(".")
    corners = row_corners(row, corners_of(config))
    trips, floors = [], []
    for corner in corners:
        if row["name"] in pending and row["name"] not in values:
            trips.append("pending")
            floors.append("pending")
            continue
        tripped, valid = [], []
        for conditions in conditions_of(row):
            path = run / Path(config).stem / "spec" / bench / run_folder(corner, conditions) / "post.log"
            figures = printed_figures(path)
            if "valid_v" not in figures:
                raise DatasheetError(f"{path}: no valid_v")
            counted = values.get(row["name"], {}).get(corner, {}).get(conditions)
            if counted != [figures.get("bad_holds")]:
                raise DatasheetError(f"{path}: bad_holds is {figures.get('bad_holds')}, and values.csv has {counted}")
            valid.append(figures["valid_v"])
            if "trip_v" in figures:
                tripped.append(figures["trip_v"])
        trips.append(number(max(tripped)) if tripped else "none")
        floors.append(number(min(valid)))
    return "\n".join([
        "| Figure | Unit | " + " | ".join(corners) + " |",
        "|---|---|" + "---|" * len(corners),
        "| supply at which bias_ok falls | V | " + " | ".join(trips) + " |",
        "| lowest supply of a valid hold with ready high | V | " + " | ".join(floors) + " |",
        ripple_line(config, values, pending, corners),
    ])


def ripple_line(config, values, pending, corners):
    """bias_ok's lowest share of the supply under the ripple at the range's low supply, with vcm at
    both ends of its range: the worst run and sample at each corner where the row runs."""
    row = row_with(config, RIPPLE_VCM)
    conditions = conditions_of(row)
    ranges = dict(conditions[0]) if conditions else {}
    vcm = [dict(combination).get("vcm") for combination in conditions]
    label = (f"lowest bias_ok under the ripple at {ranges.get('vdd', 'the corner')} V, vcm {' and '.join(vcm)} V"
             + (f", worst of {row['samples']} samples" if row.get("samples") else ""))
    cells = []
    for corner in corners:
        if corner not in row_corners(row, corners_of(config)):
            cells.append("not run")
        elif row["name"] in pending and row["name"] not in values:
            cells.append("pending")
        elif corner not in values.get(row["name"], {}):
            raise DatasheetError(f"{row['name']} has no value at {corner}")
        else:
            cells.append(number(worst_and_margin(row, corner_values(row, corner, values[row["name"]][corner]))[0]))
    return f"| {label} | % of the supply | " + " | ".join(cells) + " |"


def flow_table(run):
    base = run / "dahsampler/spec/flow/tt/logs/sky130hd/sequencer/base"
    try:
        floorplan = json.loads((base / "2_1_floorplan.json").read_text())
        cells = floorplan["floorplan__design__instance__count__stdcell"]
        cell_area = floorplan["floorplan__design__instance__area__stdcell"]
        die_area = floorplan["floorplan__design__die__area"]
    except (OSError, ValueError, KeyError) as error:
        raise DatasheetError(f"{base}: {error!r}") from None
    path = run / "dahsampler/spec/flow/tt/command.log"
    figures = printed_figures(path)
    if missing := [key for key in ("violations", "setup_slack_ns", "hold_slack_ns") if key not in figures]:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    entries = [
        ("Standard cells after synthesis", f"{cells}"),
        ("Cell area", f"{cell_area:.1f} um2"),
        ("Die area", f"{die_area:.1f} um2"),
        ("Routing, DRC and antenna violations", f"{figures['violations']:.0f}"),
        ("Worst setup slack, slow and fast, 5 % derate", f"{figures['setup_slack_ns']:.3f} ns"),
        ("Worst hold slack, slow and fast, 5 % derate", f"{figures['hold_slack_ns']:.3f} ns"),
    ]
    return "\n".join(["| Figure | Value |", "|---|---|"] + [f"| {label} | {value} |" for label, value in entries])


def provenance(reports, commit):
    runs = " and ".join(f"`signoff run {config}` (SIGNOFF {report['verdict']})" for config, report in reports.items())
    return f"From {runs} on commit {commit[:12]}."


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
    macro = CONFIGS[0]
    try:
        reports = {config: report_of(run, config) for config in CONFIGS}
        for config, report in reports.items():
            print(f"{Path(config).stem}: SIGNOFF {report['verdict']}")
        commit = commit_of(run, reports)
        pending = {config: open_rows(report) for config, report in reports.items()}
        line = provenance({macro: reports[macro]}, commit)
        corners = corners_of(macro)

        rows = rows_table(run, CONFIGS, pending) + "\n\n" + provenance(reports, commit)
        figures = model_figures(run, corners)
        model = "\n\n".join([model_table(figures, corners), line,
                             read_point_sentence(figures, corners, row_with(macro, AGREEMENT)["max"])])
        gain2_row = row_with(macro, AGREEMENT, gain2=True)
        gain2_corners = row_corners(gain2_row, corners)
        figures = model_gain2_figures(run, gain2_row, gain2_corners)
        model_gain2 = "\n\n".join([model_table(figures, gain2_corners, MODEL_GAIN2_PARAMETERS), line,
                                   read_point_sentence(figures, gain2_corners, gain2_row["max"], "at gain two")])
        brownout = brownout_table(run, macro, values_of(run, Path(macro).stem), pending[macro]) + "\n\n" + line
        flow = flow_table(run) + "\n\n" + line

        text = DATASHEET.read_text()
        for section, table in (("rows", rows), ("model", model), ("model_gain2", model_gain2), ("brownout", brownout),
                               ("flow", flow)):
            text = fill(text, section, table)
        readme = fill(fill(README.read_text(), "rows", rows, README), "brownout", brownout, README)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    DATASHEET.write_text(text)
    README.write_text(readme)
    return 0


if __name__ == "__main__":
    sys.exit(main())
