import pytest

import crossings_table
from crossings_table import TableError
from datasheet import DatasheetError


def write_log(folder, text, name="post.log"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_figures_come_from_the_post_log_before_the_run_log(tmp_path):
    write_log(tmp_path, "gain_db = 71.5\n")
    write_log(tmp_path, "gain_db = 10\n", "run.log")
    assert crossings_table.printed(tmp_path) == {"gain_db": 71.5}


@pytest.mark.parametrize("text", ["gain_db = 7x\n", "gain_db = nan\n"])
def test_garbled_figure_is_refused(tmp_path, text):
    write_log(tmp_path, text)
    with pytest.raises(DatasheetError):
        crossings_table.printed(tmp_path)


def test_missing_log_is_refused(tmp_path):
    with pytest.raises(TableError):
        crossings_table.printed(tmp_path / "absent")


def write_brownout(run, corner, levels):
    for level, text in zip(crossings_table.DIP_LEVELS, levels):
        write_log(run / "spec/brownout" / f"{corner}_dip_{level}", text)


@pytest.mark.parametrize("order", [1, -1])
def test_brownout_sum_and_extremes_in_both_orders(tmp_path, order):
    levels = ["bad_holds = 0\nvalid_v = 1.66\n", "bad_holds = 2\ntrip_v = 1.62\nvalid_v = 1.61\n",
              "bad_holds = 1\ntrip_v = 1.64\nvalid_v = 1.7\n", "bad_holds = 0\ntrip_v = 1.63\nvalid_v = 1.65\n",
              "bad_holds = 0\nvalid_v = 1.69\n"][::order]
    write_brownout(tmp_path, "tt", levels)
    rows = crossings_table.brownout_table(tmp_path, ["tt"]).splitlines()[2:]
    assert [row.split(" | ")[1] for row in rows] == ["3", "1.640", "1.610"]


def test_brownout_without_a_trip_says_none(tmp_path):
    write_brownout(tmp_path, "tt", ["bad_holds = 0\nvalid_v = 1.6\n"] * 5)
    assert crossings_table.brownout_table(tmp_path, ["tt"]).splitlines()[3].split(" | ")[1] == "none"


def test_brownout_missing_level_is_refused(tmp_path):
    write_brownout(tmp_path, "tt", ["bad_holds = 0\n"] * 4)
    with pytest.raises(TableError):
        crossings_table.brownout_table(tmp_path, ["tt"])


def test_figure_missing_at_a_corner_is_refused(tmp_path):
    for bench, figure, _, _ in crossings_table.FIGURES:
        for corner in ("tt", "ss_hot"):
            folder = tmp_path / "spec" / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            with open(folder / ("command.log" if bench == "model" else "post.log"), "a") as handle:
                if not (corner == "ss_hot" and figure == "vocm_err_mv"):
                    handle.write(f"{figure} = 1.5\n")
    with pytest.raises(TableError, match="vocm_err_mv"):
        crossings_table.figures_table(tmp_path, ["tt", "ss_hot"])


def test_figures_land_in_their_corner_columns(tmp_path):
    for bench, figure, _, _ in crossings_table.FIGURES:
        for corner, value in (("tt", 1.0), ("ss_hot", 2.0)):
            folder = tmp_path / "spec" / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            with open(folder / ("command.log" if bench == "model" else "post.log"), "a") as handle:
                handle.write(f"{figure} = {value}\n")
    row = next(line for line in crossings_table.figures_table(tmp_path, ["tt", "ss_hot"]).splitlines()
               if line.startswith("| loop gain_db"))
    assert row == "| loop gain_db | 1.00 | 2.00 | 60 min |"


def write_ripple(run, corner, level, values):
    for sample, value in enumerate(values, start=1):
        write_log(run / "spec/bias_ripple" / f"{corner}_vcm_{level}_sample_{sample}", f"ok_min_pct = {value}\n")


@pytest.mark.parametrize("order", [1, -1])
def test_ripple_takes_the_worst_sample_per_vcm_in_both_orders(tmp_path, order):
    write_ripple(tmp_path, "tt", "0.885", [99.7, 99.8, 45.0, 99.7, 99.7, 99.6, 99.7, 99.7][::order])
    write_ripple(tmp_path, "tt", "0.915", [99.7, 99.5, 99.8, 99.7, 99.7, 99.6, 99.7, 99.7][::order])
    rows = crossings_table.ripple_table(tmp_path, ["tt"]).splitlines()[2:]
    assert [row.split(" | ")[1] for row in rows] == ["45.00", "99.50"]
    assert rows[0].startswith("| bias_ripple ok_min_pct, vcm 0.885 V")


def test_ripple_missing_sample_is_refused(tmp_path):
    write_ripple(tmp_path, "tt", "0.885", [99.7] * 8)
    write_ripple(tmp_path, "tt", "0.915", [99.7] * 7)
    with pytest.raises(TableError):
        crossings_table.ripple_table(tmp_path, ["tt"])


def test_ripple_without_its_figure_is_refused(tmp_path):
    write_ripple(tmp_path, "tt", "0.885", [99.7] * 8)
    write_ripple(tmp_path, "tt", "0.915", [99.7] * 8)
    write_log(tmp_path / "spec/bias_ripple/tt_vcm_0.915_sample_4", "other = 1\n")
    with pytest.raises(TableError, match="sample 4"):
        crossings_table.ripple_table(tmp_path, ["tt"])


def write_gain2(run, values):
    for bench, figure, _, _ in crossings_table.GAIN2_FIGURES:
        for corner, value in values.items():
            folder = run / "spec" / bench / f"{corner}{crossings_table.GAIN2_RUNS}"
            folder.mkdir(parents=True, exist_ok=True)
            with open(folder / ("command.log" if bench == "model" else "post.log"), "a") as handle:
                handle.write(f"{figure} = {value}\n")


def test_gain2_figures_come_from_the_gain2_runs(tmp_path):
    write_gain2(tmp_path, {"tt": 0.25, "ss_hot": 0.5})
    for corner in ("tt", "ss_hot"):
        folder = tmp_path / "spec/gain" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("gain_error_pct = 9.0\n")
    table = crossings_table.figures_table(tmp_path, ["tt", "ss_hot"], crossings_table.GAIN2_FIGURES,
                                          crossings_table.GAIN2_RUNS)
    row = next(line for line in table.splitlines() if line.startswith("| gain gain_error_pct"))
    assert row == "| gain gain_error_pct | 0.250 | 0.500 | 0.5 |"


def test_gain2_table_refuses_a_unity_run_alone(tmp_path):
    for corner in ("tt", "ss_hot"):
        for bench, figure, _, _ in crossings_table.GAIN2_FIGURES:
            folder = tmp_path / "spec" / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            with open(folder / ("command.log" if bench == "model" else "post.log"), "a") as handle:
                handle.write(f"{figure} = 1.0\n")
    with pytest.raises(TableError, match="no log"):
        crossings_table.figures_table(tmp_path, ["tt", "ss_hot"], crossings_table.GAIN2_FIGURES,
                                      crossings_table.GAIN2_RUNS)
