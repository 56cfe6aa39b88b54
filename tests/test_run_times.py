import os

import pytest

import run_times
from datasheet import DatasheetError
from run_times import TimesError

T0 = 1_800_000_000.0


def run_folder(build, bench, run, start, seconds, decks=("tran 0.2n 6.25u 0 0.5n",), command=False, fault=None):
    folder = (build / "faults" / fault / "run" if fault else build) / "spec" / bench / run
    folder.mkdir(parents=True)
    files = []
    if command:
        files.append(folder / "command.log.cmd")
        files[-1].write_text("cd . && python3 tools/model_bench.py\n")
    # A command runs each block deck in a folder of its own, and a plain deck may hold several transients.
    controls = [[control] for control in decks] if command else [list(decks)] if decks else []
    for number, lines in enumerate(controls):
        deck = folder / (f"block{number}" if command else "") / "run.sp"
        deck.parent.mkdir(exist_ok=True)
        deck.write_text("* run at tt\n.control\n" + "\nreset\n".join(lines) + "\n.endc\n.end\n")
        files.append(deck)
    log = folder / "post.log"
    log.write_text("figure = 1\n")
    for path in files:
        os.utime(path, (start, start))
    os.utime(log, (start + seconds, start + seconds))
    return folder


# KNOWN ANSWERS

def test_runs_time_and_simulated_time_of_each_bench(tmp_path):
    run_folder(tmp_path, "sim", "tt", T0, 60)
    run_folder(tmp_path, "sim", "ss", T0 + 5, 90)
    run_folder(tmp_path, "psrr", "tt_sample_1", T0, 30, decks=["tran 0.1n 1.2u 0 0.2n"] * 5)
    rows = run_times.bench_times(tmp_path)
    assert [row["bench"] for row in rows] == ["sim", "psrr"]
    sim, psrr = rows
    assert sim["runs"] == 2 and psrr["runs"] == 1
    assert sim["seconds"] == pytest.approx(150)
    assert psrr["seconds"] == pytest.approx(30)
    assert sim["simulated_us"] == pytest.approx(6.25)
    assert psrr["simulated_us"] == pytest.approx(6.0)
    assert sim["share"] == pytest.approx(100 * 150 / 180)
    assert psrr["share"] == pytest.approx(100 * 30 / 180)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_largest_share_comes_first_in_either_order(tmp_path, order):
    run_folder(tmp_path, order[0], "tt", T0, 20)
    run_folder(tmp_path, order[1], "tt", T0, 40)
    assert [row["bench"] for row in run_times.bench_times(tmp_path)] == [order[1], order[0]]


def test_command_bench_adds_its_block_decks(tmp_path):
    run_folder(tmp_path, "model", "tt", T0, 100, command=True,
               decks=["tran 0.1n 2.05u 0 0.2n", "ac dec 20 100 1g", "tran 0.2n 6.45u 0 0.5n"])
    (row,) = run_times.bench_times(tmp_path)
    assert row["simulated_us"] == pytest.approx(8.5)


def test_command_with_no_deck_has_no_simulated_time(tmp_path):
    run_folder(tmp_path, "flow", "tt", T0, 60, command=True, decks=())
    (row,) = run_times.bench_times(tmp_path)
    assert row["simulated_us"] == 0 and row["seconds"] == pytest.approx(60)


def test_fault_reruns_are_listed_by_bench_and_fault(tmp_path):
    run_folder(tmp_path, "ramp", "tt", T0, 120)
    run_folder(tmp_path, "ramp", "tt", T0, 250, fault="power_on_clear")
    run_folder(tmp_path, "ramp", "ss", T0, 260, fault="power_on_clear")
    rows = run_times.bench_times(tmp_path)
    assert [(row["bench"], row["runs"]) for row in rows] == [("ramp, fault power_on_clear", 2), ("ramp", 1)]
    assert rows[0]["seconds"] == pytest.approx(510)
    assert rows[1]["share"] == pytest.approx(100 * 120 / 630)


def test_time_units_are_read():
    assert run_times.seconds("6.25u") == pytest.approx(6.25e-6)
    assert run_times.seconds("800n") == pytest.approx(8e-7)
    assert run_times.seconds("1e-6") == pytest.approx(1e-6)


def test_table_totals_and_caption():
    rows = [{"bench": "sim", "runs": 2, "simulated_us": 6.25, "seconds": 150, "share": 75.0},
            {"bench": "psrr", "runs": 1, "simulated_us": 6.0, "seconds": 50, "share": 25.0}]
    text = run_times.table(rows, "From a run.")
    assert "| sim | 2 | 6.25 | 2.5 | 75 % |" in text
    assert "| all | 3 | | 3.3 | 100 % |" in text
    assert text.endswith("\n\nFrom a run.\n")


def test_table_goes_between_its_markers(tmp_path):
    notes = tmp_path / "notes.md"
    notes.write_text("head\n<!-- times -->\nold\n<!-- /times -->\ntail\n")
    run_times.write_between(notes, "times", "new\n")
    assert notes.read_text() == "head\n<!-- times -->\nnew\n<!-- /times -->\ntail\n"


# REFUSALS

def test_deck_run_without_its_deck_is_refused(tmp_path):
    folder = run_folder(tmp_path, "sim", "tt", T0, 60)
    (folder / "run.sp").unlink()
    (folder / "run.log").write_text("")
    with pytest.raises(TimesError, match="neither a deck nor a command"):
        run_times.bench_times(tmp_path)


def test_garbled_stop_time_is_refused(tmp_path):
    run_folder(tmp_path, "sim", "tt", T0, 60, decks=["tran 0.2n six 0 0.5n"])
    with pytest.raises(TimesError, match="unreadable time"):
        run_times.bench_times(tmp_path)


def test_missing_build_folder_is_refused(tmp_path):
    with pytest.raises(TimesError, match="no bench folders"):
        run_times.bench_times(tmp_path / "nothing")


def test_bench_without_runs_is_refused(tmp_path):
    (tmp_path / "spec" / "sim").mkdir(parents=True)
    with pytest.raises(TimesError, match="no runs"):
        run_times.bench_times(tmp_path)


def test_missing_markers_are_refused(tmp_path):
    notes = tmp_path / "notes.md"
    notes.write_text("head\n<!-- /times -->\n<!-- times -->\n")
    with pytest.raises(DatasheetError, match="no times markers"):
        run_times.write_between(notes, "times", "new\n")
