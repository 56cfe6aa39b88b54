import hashlib
import json
import re
from pathlib import Path

import numpy as np
import pytest

import datasheet
import plots
from datasheet import DatasheetError


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0]])
def test_worst_of_a_max_row(values):
    assert datasheet.worst_and_margin({"max": 5.0}, values) == (3.0, 2.0)


@pytest.mark.parametrize("values", [[61.0, 70.0], [70.0, 61.0]])
def test_worst_of_a_min_row(values):
    assert datasheet.worst_and_margin({"min": 60.0}, values) == (61.0, 1.0)


def test_missed_row_has_a_negative_margin():
    assert datasheet.worst_and_margin({"max": 1.0}, [0.5, 2.5]) == (2.5, -1.5)


def test_sample_cell_gives_worst_and_spread():
    # 2, 4, 4, 4, 5, 5, 7, 9: sample standard deviation 2.138
    assert datasheet.corner_cell({"samples": 8, "max": 30}, [2, 4, 4, 4, 5, 5, 7, 9]) == "9 (2.138)"


def test_values_by_corner_and_sample(tmp_path):
    folder = tmp_path / "macro/spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "gain,tt,71.8,dB,schematic\n"
        "offset,tt sample 1,2.5,mV,schematic\n"
        "offset,tt sample 2,-1.0,mV,schematic\n")
    assert datasheet.values_of(tmp_path, "macro") == {"gain": {"tt": {(): [71.8]}}, "offset": {"tt": {(): [2.5, -1.0]}}}


@pytest.mark.parametrize("line", ["gain,tt,7x,dB,schematic", "gain,tt,nan,dB,schematic", "gain,,1,dB,schematic"])
def test_garbled_value_is_refused(tmp_path, line):
    folder = tmp_path / "macro/spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + line + "\n")
    with pytest.raises(DatasheetError):
        datasheet.values_of(tmp_path, "macro")


def test_missing_run_is_refused(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.values_of(tmp_path, "macro")


def test_section_is_filled_and_filled_again():
    text = "before\n<!-- rows -->\n<!-- /rows -->\nafter\n"
    once = datasheet.fill(text, "rows", "| a |")
    assert once == "before\n<!-- rows -->\n| a |\n<!-- /rows -->\nafter\n"
    assert datasheet.fill(once, "rows", "| b |") == "before\n<!-- rows -->\n| b |\n<!-- /rows -->\nafter\n"


def test_missing_markers_are_refused():
    with pytest.raises(DatasheetError):
        datasheet.fill("no markers\n", "rows", "| a |")


# RUNS FOR THE WRITER

HEAD = "0123456789abcdef0123456789abcdef01234567"
DECK = b"* divider\n"
LIMITS = """\
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.7
temp = -40
"""
MACRO = """\
[[spec]]
name = "settling"
figure = "sim.settle_pct"
max = 0.1
unit = "%"

[[spec]]
name = "model_agreement"
figure = "model.error_mv"
max = 1.0
unit = "mV"

[[spec]]
name = "brownout_bad_holds"
figure = "brownout.bad_holds"
max = 0
unit = "holds"
at = {dip = [1.6, 1.5, 1.4]}

[[spec]]
name = "bias_ok_ripple_vcm"
figure = "bias_ripple.ok_min_pct"
min = 90
unit = "%"
samples = 2
corners = ["ss"]
at = {vdd = 1.7, vcm = [0.885, 0.915]}

[[spec]]
name = "model_agreement_gain2"
figure = "model.error_mv"
max = 0.5
unit = "mV"
at = {gain2 = 1}
"""
BLOCK = """\
[[spec]]
name = "ota_gain"
figure = "loop.gain_db"
min = 60
unit = "dB"
"""
DIPS = ("1.6", "1.5", "1.4")
RIPPLE = {("0.885", 1): 99.7, ("0.885", 2): 99.6, ("0.915", 1): 99.8, ("0.915", 2): 99.75}
GAIN2_AGREEMENT = ["model_agreement_gain2,tt gain2=1,0.04,mV,layout", "model_agreement_gain2,ss gain2=1,0.05,mV,layout"]


def ripple_lines(shares=RIPPLE):
    return [f"bias_ok_ripple_vcm,ss vcm={vcm} vdd=1.7 sample {sample},{share},%,layout"
            for (vcm, sample), share in shares.items()]


class Git:
    """Stands in for the checkout: HEAD, its time and the files it holds."""

    def __init__(self, files, time=1000):
        self.files, self.time = files, time

    def __call__(self, *arguments):
        if arguments[0] == "rev-parse":
            return HEAD.encode() + b"\n"
        if arguments[0] == "show":
            return f"{self.time}\n".encode()
        if arguments[0] == "ls-tree":
            return "".join(f"{name}\0" for name in self.files).encode()
        if arguments[0] == "cat-file":
            return self.files[arguments[2].split(":", 1)[1]]
        raise AssertionError(arguments)


def write_report(run, name, verdict="PASS", pending=(), inputs=None):
    items = [{"name": row, "status": "fail", "text": "missed", "pending": "open"} if row in pending
             else {"name": row, "status": "pass", "text": "met"} for row in ("settling", "brownout_bad_holds", "ota_gain")]
    report = {"version": "1.6c", "name": name, "top": None, "verdict": verdict, "release": False, "not_run": [],
              "figures": {}, "checks": {"spec": {"status": "open" if pending else "pass", "items": items, "figures": {}, "notes": []}},
              "inputs": {"benches/divider.sp": hashlib.sha256(DECK).hexdigest()} if inputs is None else inputs}
    (run / name).mkdir(parents=True, exist_ok=True)
    (run / name / "report.json").write_text(json.dumps(report))
    return report


def write_values(run, name, lines):
    (run / name / "spec").mkdir(parents=True, exist_ok=True)
    (run / name / "spec/values.csv").write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))


def write_brownout(run, corner, dip, **figures):
    folder = run / f"dahsampler/spec/brownout/{corner}_dip_{dip}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def model_log(**changed):
    figures = {key: 0.5 for key, _, _ in datasheet.MODEL_PARAMETERS} | changed
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


def model_gain2_log(**changed):
    figures = {key: 0.25 for key, _, _ in datasheet.MODEL_GAIN2_PARAMETERS if key != datasheet.INPUT_OFFSET} | changed
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


def configs_in(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "macro.limits.toml").write_text(LIMITS)
    (folder / "dahsampler.toml").write_text(f'include = "{folder / "macro.limits.toml"}"\n\n' + MACRO)
    (folder / "ota.toml").write_text(LIMITS + "\n" + BLOCK)
    return str(folder / "dahsampler.toml"), str(folder / "ota.toml")


def make_run(tmp_path, bad_holds=((0, 0, 0), (0, 0, 0))):
    """A whole run of the two configurations that every table can be written from."""
    run = tmp_path / "run"
    macro, block = configs_in(tmp_path / "signoff")
    write_report(run, "dahsampler")
    write_report(run, "ota")
    holds = dict(zip(("tt", "ss"), bad_holds))
    write_values(run, "dahsampler", [
        "settling,tt,2.0e-05,%,layout", "settling,ss,2.4e-04,%,layout",
        "model_agreement,tt,0.02,mV,layout", "model_agreement,ss,0.03,mV,layout",
        *(f"brownout_bad_holds,{corner} dip={dip},{count},holds,layout" for corner in holds for dip, count in zip(DIPS, holds[corner])),
        *ripple_lines(), *GAIN2_AGREEMENT])
    write_values(run, "ota", ["ota_gain,tt,71.8,dB,layout", "ota_gain,ss,71.9,dB,layout"])
    for corner in holds:
        for dip, count in zip(DIPS, holds[corner]):
            write_brownout(run, corner, dip, bad_holds=count, valid_v=dip, worst_pct=0.01)
        (run / f"dahsampler/spec/model/{corner}").mkdir(parents=True)
        (run / f"dahsampler/spec/model/{corner}/command.log").write_text(model_log())
        (run / f"dahsampler/spec/model/{corner}_gain2_1").mkdir(parents=True)
        (run / f"dahsampler/spec/model/{corner}_gain2_1/command.log").write_text(model_gain2_log(error_25ns_mv=0.7))
    flow = run / "dahsampler/spec/flow/tt"
    (flow / "logs/sky130hd/sequencer/base").mkdir(parents=True)
    (flow / "logs/sky130hd/sequencer/base/2_1_floorplan.json").write_text(json.dumps({
        "floorplan__design__instance__count__stdcell": 25, "floorplan__design__instance__area__stdcell": 321.6,
        "floorplan__design__die__area": 1944.4}))
    (flow / "command.log").write_text("violations = 0\nsetup_slack_ns = 76.995\nhold_slack_ns = 0.203\n")
    return run, (macro, block)


def checkout(configs):
    files = {"benches/divider.sp": DECK}
    for config in configs:
        files |= {name: Path(name).read_bytes() for name, _ in datasheet.files_of(config)}
    return files


README_MARKERS = "<!-- rows -->\n<!-- /rows -->\n<!-- brownout -->\n<!-- /brownout -->\n"


@pytest.fixture
def sheet(tmp_path, monkeypatch):
    """The datasheet and README as copies in tmp_path, with markers and nothing between them."""
    text = "".join(f"<!-- {section} -->\n<!-- /{section} -->\n" for section in ("rows", "model", "model_gain2", "brownout", "flow"))
    monkeypatch.setattr(datasheet, "DATASHEET", tmp_path / "datasheet.md")
    monkeypatch.setattr(datasheet, "README", tmp_path / "README.md")
    datasheet.DATASHEET.write_text(text)
    datasheet.README.write_text(README_MARKERS)
    return text


# PROVENANCE AND VERDICT

def test_pass_run_names_its_commands_commit_and_verdict(tmp_path, monkeypatch, sheet):
    run, configs = make_run(tmp_path)
    monkeypatch.setattr(datasheet, "CONFIGS", configs)
    monkeypatch.setattr(datasheet, "git", Git(checkout(configs)))
    assert datasheet.main([str(run)]) == 0

    both = (f"From `signoff run {configs[0]}` (SIGNOFF PASS) and `signoff run {configs[1]}` (SIGNOFF PASS)"
            " on commit 0123456789ab.")
    macro = f"From `signoff run {configs[0]}` (SIGNOFF PASS) on commit 0123456789ab."
    text = datasheet.DATASHEET.read_text()
    assert re.search(r"\| ota_gain \(\S+ota.toml\) \|.*\|\n\n" + re.escape(both) + "\n<!-- /rows -->", text)
    assert re.search(r"\| model against transistors, read at 90 ns \|.*\|\n\n" + re.escape(macro) + "\n\nThe model is", text)
    assert re.search(r"\| model against transistors, read at 90 ns \|.*\|\n\n" + re.escape(macro) + "\n\nThe model at gain two", text)
    assert re.search(r"\| lowest bias_ok under the ripple .*\|\n\n" + re.escape(macro) + "\n<!-- /brownout -->", text)
    assert re.search(r"\| Worst hold slack.*\|\n\n" + re.escape(macro) + "\n<!-- /flow -->", text)
    readme = datasheet.README.read_text()
    assert both in readme
    assert re.search(r"\| lowest bias_ok under the ripple .*\|\n\n" + re.escape(macro) + "\n<!-- /brownout -->", readme)


def test_line_names_each_configuration():
    reports = {"signoff/dahsampler.toml": {"verdict": "PASS"}, "signoff/ota.toml": {"verdict": "OPEN"}}
    assert datasheet.provenance(reports, HEAD) == (
        "From `signoff run signoff/dahsampler.toml` (SIGNOFF PASS) and `signoff run signoff/ota.toml` (SIGNOFF OPEN)"
        " on commit 0123456789ab.")


@pytest.mark.parametrize("verdict", ["FAIL", "ERROR", "PARTIAL"])
def test_unsigned_run_is_refused_and_nothing_written(tmp_path, monkeypatch, sheet, verdict):
    run, configs = make_run(tmp_path)
    write_report(run, "ota", verdict)
    monkeypatch.setattr(datasheet, "CONFIGS", configs)
    monkeypatch.setattr(datasheet, "git", Git(checkout(configs)))
    with pytest.raises(DatasheetError, match=verdict):
        datasheet.report_of(run, configs[1])
    assert datasheet.main([str(run)]) == 1
    assert datasheet.DATASHEET.read_text() == sheet
    assert datasheet.README.read_text() == README_MARKERS


@pytest.mark.parametrize("text", ["", '{"name": "ota", "verdict": "PA', '{"name": "ota", "checks": {}}', "[1, 2]",
                                  '{"name": "ota", "verdict": "PASS"}', '{"name": "ota", "verdict": "PASS", "checks": {"spec": {}}}'])
def test_garbled_report_is_refused(tmp_path, monkeypatch, sheet, text):
    run, configs = make_run(tmp_path)
    (run / "ota/report.json").write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.report_of(run, configs[1])
    monkeypatch.setattr(datasheet, "CONFIGS", configs)
    monkeypatch.setattr(datasheet, "git", Git(checkout(configs)))
    assert datasheet.main([str(run)]) == 1
    assert datasheet.DATASHEET.read_text() == sheet


def test_missing_report_is_refused(tmp_path, monkeypatch, sheet):
    run, configs = make_run(tmp_path)
    (run / "dahsampler/report.json").unlink()
    with pytest.raises(DatasheetError):
        datasheet.report_of(run, configs[0])
    monkeypatch.setattr(datasheet, "CONFIGS", configs)
    monkeypatch.setattr(datasheet, "git", Git(checkout(configs)))
    assert datasheet.main([str(run)]) == 1
    assert datasheet.DATASHEET.read_text() == sheet


def test_report_of_another_configuration_is_refused(tmp_path):
    write_report(tmp_path, "ota")
    (tmp_path / "dahsampler").mkdir()
    (tmp_path / "ota/report.json").rename(tmp_path / "dahsampler/report.json")
    with pytest.raises(DatasheetError, match="run of ota"):
        datasheet.report_of(tmp_path, "signoff/dahsampler.toml")


@pytest.mark.parametrize("verdict, pending", [("OPEN", ()), ("PASS", ("settling",))])
def test_verdict_must_agree_with_its_open_items(tmp_path, verdict, pending):
    write_report(tmp_path, "dahsampler", verdict, pending)
    with pytest.raises(DatasheetError, match="open items"):
        datasheet.report_of(tmp_path, "signoff/dahsampler.toml")


# COMMIT

def test_commit_is_head_when_the_run_was_made_on_it(tmp_path, monkeypatch):
    run, configs = make_run(tmp_path)
    reports = {config: datasheet.report_of(run, config) for config in configs}
    monkeypatch.setattr(datasheet, "git", Git(checkout(configs)))
    assert datasheet.commit_of(run, reports) == HEAD


@pytest.mark.parametrize("change", ["later head", "input", "configuration", "untracked configuration", "untracked inputs", "no inputs"])
def test_run_not_made_on_head_is_refused(tmp_path, monkeypatch, change):
    run, configs = make_run(tmp_path)
    files, time = checkout(configs), 1000
    if change == "later head":
        time = 4_000_000_000
    elif change == "input":
        files["benches/divider.sp"] = b"* divider, edited\n"
    elif change == "configuration":
        files[configs[0]] = files[configs[0]].replace(b"max = 0.1", b"max = 0.2")
    elif change == "untracked configuration":
        del files[configs[1]]
    elif change == "untracked inputs":
        write_report(run, "ota", inputs={"build/gds/ota.gds": "0" * 64})
    else:
        write_report(run, "ota", inputs={})
    reports = {config: datasheet.report_of(run, config) for config in configs}
    monkeypatch.setattr(datasheet, "git", Git(files, time))
    with pytest.raises(DatasheetError):
        datasheet.commit_of(run, reports)


# PENDING ROWS

def test_open_run_marks_exactly_its_pending_rows(tmp_path):
    run, configs = make_run(tmp_path, bad_holds=((0, 2, 0), (0, 0, 0)))
    report = write_report(run, "dahsampler", "OPEN", pending=("brownout_bad_holds",))
    report["checks"]["lvs"] = {"status": "open", "items": [{"name": "settling", "status": "fail", "text": "", "pending": "open"}]}
    (run / "dahsampler/report.json").write_text(json.dumps(report))
    reports = {config: datasheet.report_of(run, config) for config in configs}
    pending = {config: datasheet.open_rows(reports[config]) for config in configs}
    assert pending == {configs[0]: {"brownout_bad_holds"}, configs[1]: set()}

    table = datasheet.rows_table(run, configs, pending)
    labels = [line.split(" | ")[0] for line in table.split("\n")[2:]]
    assert labels == ["| settling", "| model_agreement", "| brownout_bad_holds, missed, pending", "| bias_ok_ripple_vcm",
                      "| model_agreement_gain2", f"| ota_gain ({configs[1]})"]


def test_pending_row_with_no_value_is_written_blank(tmp_path):
    run, configs = make_run(tmp_path)
    write_values(run, "dahsampler", ["settling,tt,2.0e-05,%,layout", "settling,ss,2.4e-04,%,layout",
                                     "model_agreement,tt,0.02,mV,layout", "model_agreement,ss,0.03,mV,layout",
                                     *ripple_lines(), *GAIN2_AGREEMENT])
    pending = {configs[0]: {"brownout_bad_holds"}, configs[1]: set()}
    table = datasheet.rows_table(run, configs, pending)
    assert "| brownout_bad_holds, pending | at most 0 holds |  |  |  |  | transistors, OTA extracted |" in table
    values = datasheet.values_of(run, "dahsampler")
    assert "| supply at which bias_ok falls | V | pending | pending |" in datasheet.brownout_table(run, configs[0], values, pending[configs[0]])
    with pytest.raises(DatasheetError, match="no value of row brownout_bad_holds"):
        datasheet.rows_table(run, configs, {configs[0]: set(), configs[1]: set()})


# CORNERS

def test_corners_come_from_the_included_limits(tmp_path):
    macro, block = configs_in(tmp_path)
    assert datasheet.corners_of(macro) == ["tt", "ss"]
    assert datasheet.corners_of("signoff/dahsampler.toml") == ["tt", "ss", "ff", "ff_cold", "ss_rc_low"]


def test_rows_table_has_a_column_for_every_corner(tmp_path):
    run, configs = make_run(tmp_path)
    (tmp_path / "signoff/macro.limits.toml").write_text(LIMITS + '\n[[corner]]\nname = "ss_rc_low"\nprocess = "ss"\nvdd = 1.7\ntemp = -40\n')
    with pytest.raises(DatasheetError, match="settling has no value at ss_rc_low"):
        datasheet.rows_table(run, configs, {config: set() for config in configs})
    (tmp_path / "signoff/dahsampler.toml").write_text((tmp_path / "signoff/dahsampler.toml").read_text()
                                                      .replace('unit = "%"', 'unit = "%"\ncorners = ["tt", "ss"]', 1))
    with pytest.raises(DatasheetError, match="model_agreement has no value at ss_rc_low"):
        datasheet.rows_table(run, configs, {config: set() for config in configs})


def test_value_at_an_unknown_corner_is_refused(tmp_path):
    run, configs = make_run(tmp_path)
    write_values(run, "ota", ["ota_gain,tt,71.8,dB,layout", "ota_gain,ss,71.9,dB,layout", "ota_gain,nokit,70,dB,layout"])
    with pytest.raises(DatasheetError, match="unknown corners nokit"):
        datasheet.rows_table(run, configs, {config: set() for config in configs})


# DIP LEVELS

@pytest.mark.parametrize("order", [1, -1])
def test_bad_holds_are_summed_over_the_dip_levels(tmp_path, order):
    run, configs = make_run(tmp_path)
    counts = {"tt": (0, 3, 11), "ss": (4, 0, 1)}
    write_values(run, "dahsampler", [
        "settling,tt,2.0e-05,%,layout", "settling,ss,2.4e-04,%,layout",
        "model_agreement,tt,0.02,mV,layout", "model_agreement,ss,0.03,mV,layout",
        *[f"brownout_bad_holds,{corner} dip={dip},{count},holds,layout" for corner in counts
          for dip, count in list(zip(DIPS, counts[corner]))[::order]], *ripple_lines(), *GAIN2_AGREEMENT])
    table = datasheet.rows_table(run, configs, {config: set() for config in configs})
    assert "| brownout_bad_holds, missed | at most 0 holds | 14 | 5 | 14 | -14 | transistors, OTA extracted |" in table


def test_values_by_condition(tmp_path):
    write_values(tmp_path, "macro", ["holds,tt dip=1.6,2,holds,layout", "holds,tt dip=1.5,0,holds,layout",
                                     "offset,ss dip=1.6 sample 1,2.5,mV,layout", "offset,ss dip=1.6 sample 2,-1.0,mV,layout"])
    assert datasheet.values_of(tmp_path, "macro") == {
        "holds": {"tt": {(("dip", "1.6"),): [2.0], (("dip", "1.5"),): [0.0]}},
        "offset": {"ss": {(("dip", "1.6"),): [2.5, -1.0]}}}


def test_conditions_are_named_as_signoff_names_its_runs():
    row = {"at": {"dip": [1.6, 1.2], "Temp": -40}}
    assert datasheet.conditions_of(row) == [(("temp", "-40"), ("dip", "1.6")), (("temp", "-40"), ("dip", "1.2"))]
    assert datasheet.conditions_of({}) == [()]
    assert datasheet.run_folder("ff_cold", (("dip", "1.6"),)) == "ff_cold_dip_1.6"


@pytest.mark.parametrize("found", [
    {(("dip", "1.6"),): [1.0], (("dip", "1.5"),): [2.0]},
    {(("dip", "1.6"),): [1.0], (("dip", "1.5"),): [2.0], (("dip", "1.4"),): [0.0, 1.0]},
    {(("dip", "1.6"),): [1.0], (("dip", "1.5"),): [2.0], (("dip", "1.4"),): [0.0], (("dip", "1.3"),): [0.0]},
])
def test_missing_or_doubled_dip_level_is_refused(found):
    row = {"name": "brownout_bad_holds", "figure": "brownout.bad_holds", "max": 0, "at": {"dip": [1.6, 1.5, 1.4]}}
    with pytest.raises(DatasheetError):
        datasheet.corner_values(row, "tt", found)


def test_other_row_with_conditions_gives_its_worst():
    row = {"name": "gain", "figure": "loop.gain_db", "min": 60, "at": {"dip": [1.6, 1.5]}}
    samples = datasheet.corner_values(row, "tt", {(("dip", "1.6"),): [70.0], (("dip", "1.5"),): [65.0]})
    assert datasheet.corner_cell(row, samples) == "65"


# BROWN-OUT TABLE

@pytest.mark.parametrize("order", [1, -1])
def test_trip_and_valid_floor_over_the_dip_levels(tmp_path, order):
    run, configs = make_run(tmp_path)
    figures = {"tt": [{"trip_v": 1.31, "valid_v": 1.52}, {"trip_v": 1.36, "valid_v": 1.47}, {"valid_v": 1.50}],
               "ss": [{"valid_v": 1.61}, {"valid_v": 1.55}, {"valid_v": 1.58}]}
    for corner, levels in figures.items():
        for dip, printed in list(zip(DIPS, levels))[::order]:
            write_brownout(run, corner, dip, bad_holds=0, worst_pct=0.02, **printed)
    values = datasheet.values_of(run, "dahsampler")
    assert datasheet.brownout_table(run, configs[0], values, set()).split("\n")[2:] == [
        "| supply at which bias_ok falls | V | 1.36 | none |",
        "| lowest supply of a valid hold with ready high | V | 1.47 | 1.55 |",
        "| lowest bias_ok under the ripple at 1.7 V, vcm 0.885 and 0.915 V, worst of 2 samples | % of the supply | not run | 99.6 |"]


@pytest.mark.parametrize("order", [1, -1])
def test_ripple_line_takes_the_worst_vcm_and_sample_in_both_orders(tmp_path, order):
    run, configs = make_run(tmp_path)
    shares = {("0.885", 1): 99.7, ("0.885", 2): 99.6, ("0.915", 1): 42.5, ("0.915", 2): 99.75}
    write_values(run, "dahsampler", ["settling,tt,2.0e-05,%,layout", *ripple_lines(dict(list(shares.items())[::order]))])
    line = datasheet.ripple_line(configs[0], datasheet.values_of(run, "dahsampler"), set(), ["tt", "ss"])
    assert line.endswith("| % of the supply | not run | 42.5 |")


def test_ripple_line_without_its_values_is_refused_or_pending(tmp_path):
    run, configs = make_run(tmp_path)
    write_values(run, "dahsampler", ["settling,tt,2.0e-05,%,layout"])
    values = datasheet.values_of(run, "dahsampler")
    with pytest.raises(DatasheetError, match="bias_ok_ripple_vcm has no value at ss"):
        datasheet.ripple_line(configs[0], values, set(), ["tt", "ss"])
    assert datasheet.ripple_line(configs[0], values, {"bias_ok_ripple_vcm"}, ["tt", "ss"]).endswith("| not run | pending |")


def test_ripple_line_with_a_missing_vcm_is_refused(tmp_path):
    run, configs = make_run(tmp_path)
    write_values(run, "dahsampler", ripple_lines({("0.885", 1): 99.7, ("0.885", 2): 99.6}))
    with pytest.raises(DatasheetError):
        datasheet.ripple_line(configs[0], datasheet.values_of(run, "dahsampler"), set(), ["tt", "ss"])


@pytest.mark.parametrize("printed", [{"trip_v": 1.3, "bad_holds": 0}, {"valid_v": "1.x", "bad_holds": 0},
                                     {"valid_v": "nan", "bad_holds": 0}, {"valid_v": 1.5, "trip_v": "garbled", "bad_holds": 0},
                                     {"valid_v": 1.5, "bad_holds": 2}, {"valid_v": 1.5}])
def test_missing_or_garbled_brownout_figure_is_refused(tmp_path, printed):
    run, configs = make_run(tmp_path)
    write_brownout(run, "ss", "1.5", **printed)
    values = datasheet.values_of(run, "dahsampler")
    with pytest.raises(DatasheetError):
        datasheet.brownout_table(run, configs[0], values, set())


def test_missing_brownout_run_is_refused(tmp_path):
    run, configs = make_run(tmp_path)
    (run / "dahsampler/spec/brownout/tt_dip_1.4/post.log").unlink()
    with pytest.raises(DatasheetError):
        datasheet.brownout_table(run, configs[0], datasheet.values_of(run, "dahsampler"), set())


# MODEL READ POINTS

def read_points(**errors):
    corners = {"tt": {key: 0.1 for _, key in datasheet.READ_POINTS}, "ss": {key: 0.2 for _, key in datasheet.READ_POINTS}}
    for name, value in errors.items():
        corner, key = name.split("_", 1)
        corners[corner][key] = value
    return corners


@pytest.mark.parametrize("errors, earliest", [
    ({"ss_error_25ns_mv": 1.8}, 40),
    ({"tt_error_25ns_mv": 3.0, "ss_error_25ns_mv": 1.2}, 40),
    ({"ss_error_40ns_mv": 1.1}, 60),
    ({"tt_error_60ns_mv": -1.05}, 90),
    ({}, 25),
])
def test_earliest_read_point_that_holds_from_there_on(errors, earliest):
    sentence = datasheet.read_point_sentence(read_points(**errors), ["tt", "ss"], 1.0)
    assert sentence == f"The model is within 1 mV of the transistors at every corner from the {earliest} ns read point on."


def test_read_point_sentence_when_none_holds():
    sentence = datasheet.read_point_sentence(read_points(tt_error_mv=1.01), ["tt", "ss"], 1.0)
    assert sentence == "The model is not within 1 mV of the transistors at every corner at any read point, 90 ns included."


@pytest.mark.parametrize("key", ["error_25ns_mv", "error_40ns_mv", "error_60ns_mv", "error_mv", "gain_db"])
def test_missing_model_figure_is_refused(tmp_path, key):
    run, _ = make_run(tmp_path)
    log = "".join(line + "\n" for line in model_log().split("\n") if line and not line.startswith(f"{key} ="))
    (run / "dahsampler/spec/model/ss/command.log").write_text(log)
    with pytest.raises(DatasheetError, match=f"no {key} at ss"):
        datasheet.model_figures(run, ["tt", "ss"])


def test_model_table_gives_every_read_point(tmp_path):
    run, _ = make_run(tmp_path)
    (run / "dahsampler/spec/model/ss/command.log").write_text(model_log(error_40ns_mv=0.75))
    table = datasheet.model_table(datasheet.model_figures(run, ["tt", "ss"]), ["tt", "ss"])
    assert "| model against transistors, read at 40 ns | mV | 0.5 | 0.75 |" in table
    assert "| model against transistors, read at 90 ns | mV | 0.5 | 0.5 |" in table


# MODEL AT GAIN TWO

GAIN2_FIGURES = {"beta": 0.4506, "ratio": 0.9994, "bandwidth_mhz": 37.47, "slew_v_per_us": 30.74, "offset_mv": -0.8,
                 "cm_offset_mv": 0.0052, "error_25ns_mv": 2.0, "error_40ns_mv": 0.047, "error_60ns_mv": 0.0029,
                 "error_mv": 0.002}


def gain2_table(run, configs, corners=("tt", "ss")):
    row = datasheet.row_with(configs[0], datasheet.AGREEMENT, gain2=True)
    figures = datasheet.model_gain2_figures(run, row, list(corners))
    return figures, datasheet.model_table(figures, list(corners), datasheet.MODEL_GAIN2_PARAMETERS)


def test_rows_of_a_figure_are_told_apart_by_the_mode(tmp_path):
    macro, _ = configs_in(tmp_path)
    for config in (macro, "signoff/dahsampler.toml"):
        assert datasheet.row_with(config, datasheet.AGREEMENT)["name"] == "model_agreement"
        assert datasheet.row_with(config, datasheet.AGREEMENT, gain2=True)["name"] == "model_agreement_gain2"
    with pytest.raises(DatasheetError, match="0 rows with figure brownout.bad_holds at gain two"):
        datasheet.row_with(macro, datasheet.BROWNOUT, gain2=True)


def test_gain2_model_runs_are_named_as_signoff_names_them():
    row = datasheet.row_with("signoff/dahsampler.toml", datasheet.AGREEMENT, gain2=True)
    assert [datasheet.run_folder(corner, conditions) for corner in ("tt", "ss_rc_low")
            for conditions in datasheet.conditions_of(row)] == ["tt_gain2_1", "ss_rc_low_gain2_1"]


def test_every_row_of_the_configurations_has_a_source():
    sources = {row["name"]: datasheet.source_of(row) for config in datasheet.CONFIGS for row in datasheet.rows_of(config)}
    assert sources["gain2_gain_error"] == sources["mode_switch"] == "transistors, OTA extracted"
    assert sources["model_agreement_gain2"] == "model against transistors, OTA extracted"


def test_gain2_model_table_reads_the_gain_two_runs(tmp_path):
    run, configs = make_run(tmp_path)
    (run / "dahsampler/spec/model/ss_gain2_1/command.log").write_text(model_gain2_log(**GAIN2_FIGURES))
    _, table = gain2_table(run, configs)
    assert table.split("\n") == [
        "| Parameter | Unit | tt | ss |",
        "|---|---|---|---|",
        "| feedback factor β |  | 0.25 | 0.4506 |",
        "| capacitor ratio Cs2/Cs1 |  | 0.25 | 0.9994 |",
        "| loop unity-gain frequency | MHz | 0.25 | 37.47 |",
        "| differential slew rate | V/us | 0.25 | 30.74 |",
        "| differential output offset | mV | 0.25 | -0.8 |",
        "| differential offset referred to the input, output offset over two | mV | 0.125 | -0.4 |",
        "| output common-mode offset | mV | 0.25 | 5.20e-03 |",
        "| model against transistors, read at 25 ns | mV | 0.7 | 2 |",
        "| model against transistors, read at 40 ns | mV | 0.25 | 0.047 |",
        "| model against transistors, read at 60 ns | mV | 0.25 | 2.90e-03 |",
        "| model against transistors, read at 90 ns | mV | 0.25 | 2.00e-03 |"]


@pytest.mark.parametrize("offset, referred", [(1.3, 0.65), (-0.8, -0.4), (0.006, 0.003), (0.0, 0.0)])
def test_input_referred_offset_is_the_output_offset_over_two(tmp_path, offset, referred):
    run, configs = make_run(tmp_path)
    (run / "dahsampler/spec/model/ss_gain2_1/command.log").write_text(model_gain2_log(offset_mv=offset))
    figures, table = gain2_table(run, configs)
    assert figures["ss"][datasheet.INPUT_OFFSET] == pytest.approx(referred)
    assert f"| differential offset referred to the input, output offset over two | mV | 0.125 | {datasheet.number(referred)} |" in table


@pytest.mark.parametrize("key", [key for key, _, _ in datasheet.MODEL_GAIN2_PARAMETERS if key != datasheet.INPUT_OFFSET])
def test_missing_gain2_model_figure_is_refused(tmp_path, key):
    run, configs = make_run(tmp_path)
    log = "".join(line + "\n" for line in model_gain2_log().split("\n") if line and not line.startswith(f"{key} ="))
    (run / "dahsampler/spec/model/ss_gain2_1/command.log").write_text(log)
    with pytest.raises(DatasheetError, match=f"model at gain two: no {key} at ss"):
        gain2_table(run, configs)


@pytest.mark.parametrize("text", ["ratio = nan\n", "ratio = 1.x\n", ""])
def test_garbled_gain2_model_figure_is_refused(tmp_path, text):
    run, configs = make_run(tmp_path)
    (run / "dahsampler/spec/model/tt_gain2_1/command.log").write_text(
        "".join(line + "\n" for line in model_gain2_log().split("\n") if line and not line.startswith("ratio =")) + text)
    with pytest.raises(DatasheetError):
        gain2_table(run, configs)


@pytest.mark.parametrize("folder", ["ss_gain2_1", "tt_gain2_1"])
def test_missing_gain2_model_run_is_refused_and_nothing_written(tmp_path, monkeypatch, sheet, folder):
    run, configs = make_run(tmp_path)
    (run / f"dahsampler/spec/model/{folder}/command.log").unlink()
    (run / f"dahsampler/spec/model/{folder}").rmdir()
    with pytest.raises(DatasheetError, match=folder):
        gain2_table(run, configs)
    monkeypatch.setattr(datasheet, "CONFIGS", configs)
    monkeypatch.setattr(datasheet, "git", Git(checkout(configs)))
    assert datasheet.main([str(run)]) == 1
    assert datasheet.DATASHEET.read_text() == sheet


def test_gain2_model_section_has_its_line_and_read_point(tmp_path, monkeypatch, sheet):
    run, configs = make_run(tmp_path)
    monkeypatch.setattr(datasheet, "CONFIGS", configs)
    monkeypatch.setattr(datasheet, "git", Git(checkout(configs)))
    assert datasheet.main([str(run)]) == 0

    # The gain-two row's limit of 0.5 mV, not the unity row's 1 mV, puts the read point at 40 ns.
    section = re.search(r"<!-- model_gain2 -->\n(.*)<!-- /model_gain2 -->", datasheet.DATASHEET.read_text(), re.DOTALL)[1]
    macro = f"From `signoff run {configs[0]}` (SIGNOFF PASS) on commit 0123456789ab."
    assert section.startswith("| Parameter | Unit | tt | ss |\n|---|---|---|---|\n| feedback factor β |  | 0.25 | 0.25 |\n")
    assert section.endswith("| model against transistors, read at 90 ns | mV | 0.25 | 0.25 |\n\n" + macro + "\n\n"
                            "The model at gain two is within 0.5 mV of the transistors at every corner from the 40 ns read point on.\n")
    assert "model_gain2" not in datasheet.README.read_text()


def test_gain2_read_point_sentence_names_the_mode():
    figures = read_points(tt_error_mv=1.01)
    assert datasheet.read_point_sentence(figures, ["tt", "ss"], 1.0, "at gain two") == (
        "The model at gain two is not within 1 mV of the transistors at every corner at any read point, 90 ns included.")


# STEP PLOT AT GAIN TWO

def step_run(folder, gain=2, columns=("v(clk)", "v(outp)", "v(outn)", "v(gain)")):
    """A 1 us hold from 399.5 ns in which the output settles with a 10 ns time constant, so the
    read point at 90 ns is exp(-9), 0.012 %, off the final value."""
    t = np.arange(0, 1.6e-6, 0.5e-9)
    clk = 1.8 * np.clip(np.interp(t, [0, 199e-9, 200e-9, 299e-9, 300e-9, 399e-9, 400e-9, 1399e-9, 1400e-9, 1.6e-6],
                                  [0, 0, 1, 1, 0, 0, 1, 1, 0, 0]), 0, 1)
    vd = np.where(t >= 399.5e-9, 0.5 * (1 - np.exp(-(t - 399.5e-9) / 10e-9)), -0.5)
    traces = {"v(clk)": clk, "v(outp)": 0.9 + vd / 2, "v(outn)": 0.9 - vd / 2, "v(gain)": np.full(t.size, float(gain))}
    folder.mkdir(parents=True)
    np.savetxt(folder / "sim.txt", np.column_stack([t] + [traces[name] for name in columns]),
               header=" ".join(("time",) + columns), comments="", fmt="%.9e")
    return folder


@pytest.fixture
def drawn(monkeypatch):
    """The plots that plots.main would save, by name, with their titles and axis labels."""
    saved = {}

    def save(figure, name, source):
        saved[name] = (figure.get_suptitle(), [axes.get_ylabel() for axes in figure.axes])
        plots.plt.close(figure)

    monkeypatch.setattr(plots, "save", save)
    return saved


def test_gain2_step_plot_is_titled_and_named_for_gain_two(tmp_path, drawn):
    assert plots.main(["--sim-gain2", str(step_run(tmp_path / "sim"))]) == 0
    assert list(drawn) == ["plot_step_gain2.png"]
    title, labels = drawn["plot_step_gain2.png"]
    assert title == "Gain two, 0.5 V differential input step: 0.012 % off the final value at 90 ns"
    assert labels[0] == "differential output at gain two (V)"


def test_unity_step_plot_keeps_its_name_and_title(tmp_path, drawn):
    assert plots.main(["--sim", str(step_run(tmp_path / "sim", gain=1))]) == 0
    assert drawn["plot_step.png"][0] == "1 V differential step: 0.012 % off the final value at 90 ns"
    assert plots.main(["--sim", str(step_run(tmp_path / "old", columns=("v(clk)", "v(outp)", "v(outn)")))]) == 0


@pytest.mark.parametrize("option, gain, columns", [
    ("--sim-gain2", 1, ("v(clk)", "v(outp)", "v(outn)", "v(gain)")),
    ("--sim-gain2", 2, ("v(clk)", "v(outp)", "v(outn)")),
    ("--sim", 2, ("v(clk)", "v(outp)", "v(outn)", "v(gain)")),
])
def test_step_run_at_the_other_gain_is_refused(tmp_path, drawn, option, gain, columns):
    assert plots.main([option, str(step_run(tmp_path / "sim", gain, columns))]) == 1
    assert drawn == {}


def test_missing_gain2_step_run_is_refused(tmp_path, drawn):
    assert plots.main(["--sim-gain2", str(tmp_path / "sim/tt_gain2_1")]) == 1
    assert drawn == {}


def test_gain2_step_plot_reads_the_sign_off_run_of_its_row():
    row = next(row for row in datasheet.rows_of("signoff/dahsampler.toml") if row["name"] == "gain2_settling")
    assert plots.RUNS["sim_gain2"] == ("sim", datasheet.run_folder(plots.CORNER, datasheet.conditions_of(row)[0]))
