import pytest

import ramp_post
import waves
from records import NS, VDD, assert_refused, measured, run_post
from scenarios import RAMP_CLEAR, write_ramp


def figures_of(folder):
    return ramp_post.measure(waves.read(folder / "ramp.txt", ramp_post.COLUMNS))


def test_harness_run_gives_every_figure(tmp_path):
    write_ramp(tmp_path)
    clear_v = 0.9 + (VDD - 0.9) * (RAMP_CLEAR - 5100 * NS) / (1000 * NS)
    assert measured(run_post("ramp_post.py", tmp_path)) == {
        "sequence_edges": 7,
        "first_edges": 7,
        "dip_v": pytest.approx(0.9, rel=1e-9),
        "clear_v": pytest.approx(clear_v, rel=1e-5),
    }


@pytest.mark.parametrize("edges", [3, 8, 10])
def test_edges_are_counted_from_the_clear_to_ready(tmp_path, edges):
    write_ramp(tmp_path, sequence_edges=edges)
    assert figures_of(tmp_path)["sequence_edges"] == edges


def test_power_up_is_counted_apart(tmp_path):
    write_ramp(tmp_path, first_edges=5)
    found = figures_of(tmp_path)
    assert (found["first_edges"], found["sequence_edges"]) == (5, 7)


def test_ready_high_at_power_up_is_not_the_wake(tmp_path):
    # ready comes up high at 0.72 V and is cleared at 700 ns, ahead of the wake itself.
    write_ramp(tmp_path, power_up_high=True)
    found = figures_of(tmp_path)
    assert (found["first_edges"], found["sequence_edges"]) == (7, 7)


@pytest.mark.parametrize("dip_level", [0.9, 0.85])
def test_ready_held_through_the_dip_counts_no_edges(tmp_path, dip_level):
    # A ready that follows the dipping supply is high, even where it sits below half the full supply.
    write_ramp(tmp_path, dip_level=dip_level, ready_falls=False)
    found = measured(run_post("ramp_post.py", tmp_path))
    assert found["sequence_edges"] == 0
    assert found["dip_v"] == pytest.approx(dip_level, rel=1e-9)


def test_ready_back_before_the_clear_counts_no_edges(tmp_path):
    # ready comes back at 5.5 us, while bias_ok is still low, and stays high.
    write_ramp(tmp_path, sequence_edges=1)
    table = waves.read(tmp_path / "ramp.txt", ramp_post.COLUMNS)
    early = (table["time"] > 5500 * NS) & (table["time"] < RAMP_CLEAR)
    table["v(ready)"][early] = table["v(vdd)"][early]
    assert ramp_post.measure(table)["sequence_edges"] == 0


def test_ready_that_never_returns_is_refused(tmp_path):
    write_ramp(tmp_path, ready_returns=False)
    assert_refused(run_post("ramp_post.py", tmp_path))


def test_bias_ok_that_never_falls_is_refused(tmp_path):
    write_ramp(tmp_path, ok_falls=False, ready_falls=False)
    assert_refused(run_post("ramp_post.py", tmp_path))


def test_dip_below_the_logic_floor_is_refused(tmp_path):
    write_ramp(tmp_path, dip_level=0.4)
    with pytest.raises(waves.MeasureError, match="logic floor"):
        figures_of(tmp_path)
