import pytest

import compare_runs
from datasheet import DatasheetError
from test_datasheet import DIPS, configs_in, write_report, write_values


def two_runs(tmp_path, before_lines, after_lines, after_verdict="PASS"):
    macro, block = configs_in(tmp_path / "signoff")
    runs = []
    for name, lines, verdict in (("before", before_lines, "PASS"), ("after", after_lines, after_verdict)):
        run = tmp_path / name
        write_report(run, "dahsampler", verdict)
        write_report(run, "ota")
        write_values(run, "dahsampler", lines)
        write_values(run, "ota", ["ota_gain,tt,71.8,dB,layout", "ota_gain,ss,71.9,dB,layout"])
        runs.append(run)
    return runs, (macro, block)


def holds(corner, counts):
    return [f"brownout_bad_holds,{corner} dip={dip},{count},holds,layout" for dip, count in zip(DIPS, counts)]


BEFORE = ["settling,tt,2.0e-05,%,layout", "settling,ss,2.4e-04,%,layout", *holds("tt", (0, 0, 0)), *holds("ss", (0, 0, 0))]


# KNOWN ANSWERS

def test_each_row_and_corner_before_and_after(tmp_path):
    after = ["settling,tt,2.0e-05,%,layout", "settling,ss,3.1e-04,%,layout", *holds("tt", (0, 0, 0)), *holds("ss", (0, 1, 2))]
    (before, after), configs = two_runs(tmp_path, BEFORE, after)
    text = compare_runs.table(before, after, configs, "From two runs.")
    assert "| settling | 2.00e-05 | 2.40e-04 → 3.10e-04 |" in text
    assert "| brownout_bad_holds | 0 | 0 → 3 |" in text
    assert "| ota_gain | 71.8 | 71.9 |" in text
    assert text.endswith("| ota_gain | 71.8 | 71.9 |\n\nFrom two runs.\n")


def test_values_that_print_alike_show_once(tmp_path):
    (before, after), configs = two_runs(tmp_path, ["settling,tt,1595.71,%,layout"], ["settling,tt,1595.74,%,layout"])
    assert "| settling | 1595.7 |" in compare_runs.table(before, after, configs, "")


@pytest.mark.parametrize("order", [("1.0", "3.0"), ("3.0", "1.0")])
def test_worst_of_the_samples_is_compared_in_either_order(tmp_path, order):
    lines = ["settling,tt sample 1,{},%,layout".format(order[0]), "settling,tt sample 2,{},%,layout".format(order[1])]
    (before, after), configs = two_runs(tmp_path, ["settling,tt,2.0,%,layout"], lines)
    assert "| settling | 2 → 3 |" in compare_runs.table(before, after, configs, "")


def test_worst_of_a_min_row_is_the_lowest(tmp_path):
    (before, after), configs = two_runs(tmp_path, BEFORE, BEFORE)
    assert compare_runs.worst_by_corner(before, configs[1]) == {"ota_gain": {"tt": 71.8, "ss": 71.9}}


def test_row_met_in_one_run_alone_shows_none(tmp_path):
    (before, after), configs = two_runs(tmp_path, ["settling,tt,2.0e-05,%,layout"], BEFORE)
    assert "| settling | 2.00e-05 | none → 2.40e-04 |" in compare_runs.table(before, after, configs, "")


# REFUSALS

def test_failed_run_is_refused(tmp_path):
    (before, after), configs = two_runs(tmp_path, BEFORE, BEFORE, after_verdict="FAIL")
    with pytest.raises(DatasheetError, match="FAIL"):
        compare_runs.table(before, after, configs, "")


def test_missing_run_is_refused(tmp_path):
    (before, after), configs = two_runs(tmp_path, BEFORE, BEFORE)
    with pytest.raises(DatasheetError):
        compare_runs.table(before, tmp_path / "nothing", configs, "")


def test_garbled_value_is_refused(tmp_path):
    (before, after), configs = two_runs(tmp_path, BEFORE, ["settling,tt,2.0e-0x,%,layout"])
    with pytest.raises(DatasheetError, match="no number"):
        compare_runs.table(before, after, configs, "")


def test_count_missing_a_condition_is_refused(tmp_path):
    (before, after), configs = two_runs(tmp_path, BEFORE, holds("tt", (0, 0)))
    with pytest.raises(DatasheetError, match="runs at"):
        compare_runs.table(before, after, configs, "")
