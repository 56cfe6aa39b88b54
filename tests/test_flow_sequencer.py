import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

from records import CASES, ROOT, assert_refused

SPEC = importlib.util.spec_from_file_location("flow_sequencer", ROOT / "scripts" / "flow_sequencer.py")
flow_sequencer = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_sequencer)
FlowError = flow_sequencer.FlowError


def case(name):
    return (CASES / f"flow_{name}.txt").read_text()


def judge(*corners):
    return flow_sequencer.judge(case("route"), case("antennas"), [case(name) for name in corners])


# KNOWN ANSWERS

def test_known_corner_figures():
    assert flow_sequencer.corner_figures(case("sta_slow")) == {
        "setup": pytest.approx(76.9865), "hold": pytest.approx(0.6868), "slew": 1, "capacitance": 0, "fanout": 0}


def test_router_count_is_the_last_iteration():
    assert flow_sequencer.router_violations(case("route")) == 2


def test_antenna_count_is_of_nets():
    assert flow_sequencer.antenna_violations(case("antennas")) == 1


def test_violations_add_up_over_both_corners():
    # 2 from the router, 1 antenna net, 1 slew at slow and 2 capacitance at fast
    assert judge("sta_slow", "sta_fast")[0] == 6


def test_negative_slack_keeps_its_sign():
    figures = flow_sequencer.corner_figures(case("sta_negative"))
    assert figures["setup"] == pytest.approx(-1.25)
    assert figures["hold"] == pytest.approx(-0.031)


@pytest.mark.parametrize("order", [("sta_slow", "sta_fast"), ("sta_fast", "sta_slow")])
def test_worse_corner_wins_in_either_order(order):
    _, setup, hold = judge(*order)
    assert setup == pytest.approx(76.9865)
    assert hold == pytest.approx(0.2047)


@pytest.mark.parametrize("order", [("sta_negative", "sta_fast"), ("sta_fast", "sta_negative")])
def test_negative_corner_wins_in_either_order(order):
    _, setup, hold = judge(*order)
    assert setup == pytest.approx(-1.25)
    assert hold == pytest.approx(-0.031)


# REFUSALS

@pytest.mark.parametrize("name", ["sta_garbled", "sta_untimed"])
def test_unreadable_slack_is_refused(name):
    with pytest.raises(FlowError):
        flow_sequencer.corner_figures(case(name))


def test_garbled_router_count_is_refused():
    with pytest.raises(FlowError, match="2x"):
        flow_sequencer.router_violations(case("route_garbled"))


def test_missing_line_is_refused():
    text = "\n".join(line for line in case("sta_fast").splitlines() if "fanout" not in line)
    with pytest.raises(FlowError, match="fanout"):
        flow_sequencer.corner_figures(text)


def test_log_without_counts_is_refused():
    with pytest.raises(FlowError):
        flow_sequencer.router_violations(case("sta_slow"))
    with pytest.raises(FlowError):
        flow_sequencer.antenna_violations(case("route_garbled"))


def test_no_corner_is_refused():
    with pytest.raises(FlowError, match="no corner"):
        flow_sequencer.judge(case("route"), case("antennas"), [])


@pytest.mark.parametrize("missing", ["route", "antennas", "sta_fast"])
def test_missing_report_is_refused(tmp_path, missing):
    for name in ("route", "antennas", "sta_slow", "sta_fast"):
        shutil.copy(CASES / f"flow_{name}.txt", tmp_path / f"{name}.txt")
    assert flow_sequencer.judge_files(tmp_path / "route.txt", tmp_path / "antennas.txt",
                                      [tmp_path / "sta_slow.txt", tmp_path / "sta_fast.txt"]) == (6, 76.9865, 0.2047)
    (tmp_path / f"{missing}.txt").unlink()
    with pytest.raises(FlowError, match="missing report"):
        flow_sequencer.judge_files(tmp_path / "route.txt", tmp_path / "antennas.txt",
                                   [tmp_path / "sta_slow.txt", tmp_path / "sta_fast.txt"])


def test_run_without_flow_home_prints_no_figure(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    environment.pop("FLOW_HOME", None)
    done = subprocess.run([sys.executable, "scripts/flow_sequencer.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert_refused(done)
