import pytest

import mode_post
import waves
from records import NS, assert_refused, drop_column, garble, measured, run_post, truncate
from scenarios import MODE_COUNT, MODE_MODES, write_mode


def figures_of(folder):
    return mode_post.measure(waves.read(folder / "mode.txt", mode_post.COLUMNS), 0.9)


# KNOWN ANSWERS

def test_harness_run_reads_the_first_hold_after_a_change(tmp_path):
    write_mode(tmp_path, memory={6: 0.0006})
    assert measured(run_post("mode_post.py", tmp_path)) == {"switch_mv": pytest.approx(0.6, rel=1e-5)}


@pytest.mark.parametrize("memory", [{6: 0.0003, 10: -0.0008}, {6: -0.0008, 10: 0.0003}],
                         ids=["worst_last", "worst_first"])
def test_worst_change_is_taken(tmp_path, memory):
    write_mode(tmp_path, memory=memory)
    assert figures_of(tmp_path)["switch_mv"] == pytest.approx(0.8, rel=1e-6)


@pytest.mark.parametrize("change", [8, 12], ids=["to_unity", "to_two"])
def test_changes_each_way_are_read(tmp_path, change):
    write_mode(tmp_path, memory={change: -0.0007})
    assert figures_of(tmp_path)["switch_mv"] == pytest.approx(0.7, rel=1e-6)


def test_second_hold_of_a_level_counts_against_the_first(tmp_path):
    write_mode(tmp_path, memory={7: 0.0005})
    assert figures_of(tmp_path)["switch_mv"] == pytest.approx(0.5, rel=1e-6)


def test_holds_without_a_change_are_left_out(tmp_path):
    # Hold 5 is the second of the first level, and hold 9 the second after a change, compared only with hold 8.
    write_mode(tmp_path, memory={5: 0.002, 4: -0.002})
    assert figures_of(tmp_path)["switch_mv"] < 1e-6


def test_change_in_the_sampling_phase_applies_from_the_falling_edge(tmp_path):
    # gain2 moves 70 ns before the hold ahead of the change, after the falling edge that began its
    # sampling phase, so the hold after it is still in the old mode.
    write_mode(tmp_path, memory={10: 0.0004}, change=-70 * NS)
    assert figures_of(tmp_path)["switch_mv"] == pytest.approx(0.4, rel=1e-6)


# MISTAKES THAT MUST SHOW

def test_hold_in_the_wrong_mode_is_refused(tmp_path):
    held = list(MODE_MODES)
    held[10] = 0
    write_mode(tmp_path, held_modes=held)
    with pytest.raises(waves.MeasureError, match="gain of 2"):
        figures_of(tmp_path)


def test_change_just_after_a_falling_edge_waits_for_the_next(tmp_path):
    # gain2 moves just after the falling edge before the hold ahead of the change: read at the rising
    # edge, that hold would seem to be in the new mode and fail the gain check.
    write_mode(tmp_path, change=-95 * NS)
    assert figures_of(tmp_path)["switch_mv"] < 1e-6


def test_swapped_outputs_are_refused(tmp_path):
    write_mode(tmp_path)
    table = waves.read(tmp_path / "mode.txt", mode_post.COLUMNS)
    table["v(outp)"], table["v(outn)"] = table["v(outn)"], table["v(outp)"]
    with pytest.raises(waves.MeasureError, match="not the gain"):
        mode_post.measure(table, 0.9)


def test_record_without_mode_changes_is_refused(tmp_path):
    write_mode(tmp_path, modes=[0] * MODE_COUNT)
    with pytest.raises(waves.MeasureError, match="mode changes"):
        figures_of(tmp_path)


def test_changes_one_way_only_are_refused(tmp_path):
    write_mode(tmp_path, modes=MODE_MODES[:7] + [1] * (MODE_COUNT - 7))
    with pytest.raises(waves.MeasureError, match="mode changes|same mode"):
        figures_of(tmp_path)


def test_record_stopping_early_is_refused(tmp_path):
    write_mode(tmp_path)
    truncate(tmp_path / "mode.txt", 2.0e-6)
    assert_refused(run_post("mode_post.py", tmp_path))


@pytest.mark.parametrize("column", ["v(gain2)", "v(ready)", "v(outn)"])
def test_missing_column_is_refused(tmp_path, column):
    write_mode(tmp_path)
    drop_column(tmp_path / "mode.txt", column)
    assert_refused(run_post("mode_post.py", tmp_path))


@pytest.mark.parametrize("kind", ["non_numeric", "ragged", "nan", "not_increasing"])
def test_garbled_record_is_refused(tmp_path, kind):
    write_mode(tmp_path)
    garble(tmp_path / "mode.txt", kind)
    assert_refused(run_post("mode_post.py", tmp_path))


def test_missing_record_is_refused(tmp_path):
    assert_refused(run_post("mode_post.py", tmp_path))


def test_supply_must_be_given(tmp_path):
    write_mode(tmp_path)
    assert_refused(run_post("mode_post.py", tmp_path, vdd=None))
