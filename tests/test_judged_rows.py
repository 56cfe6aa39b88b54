import pytest

import judged_rows
from datasheet import DatasheetError
from test_datasheet import LIMITS

ROWS = """
[[bench]]
name = "sim"
deck = "{folder}/sim.sp"

[[bench]]
name = "brownout"
deck = "{folder}/brownout.sp"

[[bench]]
name = "model"
command = "python3 tools/model_bench.py"

[[bench]]
name = "retention"
deck = "{folder}/sim.sp"

[[spec]]
name = "settling"
figure = "sim.settle_pct"
max = 0.1

[[spec]]
name = "supply_active"
figure = "sim.idd_ma"
max = 1.0
corners = ["tt"]

[[spec]]
name = "gain2_settling"
figure = "sim.settle_pct"
max = 0.1
at = {{gain2 = 1}}

[[spec]]
name = "noise_goal"
figure = "sim.noise_uv"
max = 150
stretch = true

[[spec]]
name = "brownout_bad_holds"
figure = "brownout.bad_holds"
max = 0
at = {{dip = [1.6, 1.4, 1.2]}}

[[spec]]
name = "model_agreement"
figure = "model.error_mv"
max = 1.0

[[spec]]
name = "model_agreement_gain2"
figure = "model.error_mv"
max = 1.0
at = {{gain2 = 1}}
"""


@pytest.fixture
def config(tmp_path):
    (tmp_path / "sim.sp").write_text("sim deck\n.param gain2=0\n.param level={vdd / 2}\n.end\n")
    (tmp_path / "brownout.sp").write_text("brownout deck\n.PARAM dip=1.3\n.end\n")
    (tmp_path / "corners.toml").write_text(LIMITS)
    path = tmp_path / "macro.toml"
    path.write_text(f'include = "{tmp_path / "corners.toml"}"\n' + ROWS.format(folder=tmp_path))
    return str(path)


def names(printed):
    return [name for name, _, _ in printed]


# KNOWN ANSWERS

def test_unity_at_the_slow_corner(config):
    judged, printed = judged_rows.sort_rows(config, "sim", "ss", {"temp": "-40", "gain2": "0"})
    assert names(judged) == ["settling", "noise_goal"]
    assert printed == [("supply_active", [], ["held at tt"]), ("gain2_settling", [], ["gain2 = 1"])]


def test_gain_two_at_the_typical_corner(config):
    judged, printed = judged_rows.sort_rows(config, "sim", "tt", {"temp": "27", "gain2": "1"})
    assert names(judged) == ["gain2_settling"]
    assert printed == [("settling", [], ["gain2 = 0"]), ("supply_active", [], ["gain2 = 0"]),
                       ("noise_goal", ["stretch"], ["gain2 = 0"])]


def test_a_temperature_off_the_corner_judges_nothing(config):
    judged, printed = judged_rows.sort_rows(config, "sim", "ss", {"temp": "27", "gain2": "0"})
    assert judged == []
    assert printed[0] == ("settling", [], ["temp = -40"])
    assert printed[1] == ("supply_active", [], ["held at tt", "temp = -40"])


def test_the_run_defaults_to_the_deck_and_the_corner(config):
    judged, _ = judged_rows.sort_rows(config, "sim", "tt", {})
    assert names(judged) == ["settling", "supply_active", "noise_goal"]


def test_a_list_in_any_order_and_a_missing_level(config):
    judged, _ = judged_rows.sort_rows(config, "brownout", "tt", {"dip": "1.2,1.6,1.4"})
    assert names(judged) == ["brownout_bad_holds"]
    judged, printed = judged_rows.sort_rows(config, "brownout", "tt", {"dip": "1.6,1.4"})
    assert judged == [] and printed == [("brownout_bad_holds", [], ["dip = 1.2, 1.4, 1.6"])]
    judged, printed = judged_rows.sort_rows(config, "brownout", "tt", {})
    assert judged == [] and printed[0][2] == ["dip = 1.2, 1.4, 1.6"]


def test_a_command_bench_runs_at_unity(config):
    judged, printed = judged_rows.sort_rows(config, "model", "ss", {"temp": "-40", "gain2": "0"})
    assert names(judged) == ["model_agreement"] and names(printed) == ["model_agreement_gain2"]
    judged, printed = judged_rows.sort_rows(config, "model", "ss", {"temp": "-40", "gain2": "1"})
    assert names(judged) == ["model_agreement_gain2"] and names(printed) == ["model_agreement"]


def test_the_sentence(config):
    text = judged_rows.sentence(config, "sim", "ss", {"temp": "-40", "gain2": "0"})
    assert text == ("sim at ss, gain2=0, temp=-40: signoff sim prints every row that reads the sim bench, and this "
                    "run judges settling and noise_goal (stretch). Printed but not judged here: supply_active "
                    "(held at tt), gain2_settling (gain2 = 1).")
    assert judged_rows.sentence(config, "retention", "tt", {}) == (
        "retention at tt: no row reads the retention bench, so this run judges none.")


def test_main_prints_the_sentence(config, capsys):
    assert judged_rows.main([config, "sim", "--corner", "tt", "--at", "gain2=1"]) == 0
    assert "judges gain2_settling." in capsys.readouterr().out


# MISSING AND GARBLED INPUT

@pytest.mark.parametrize("bench, corner, at", [
    ("sim", "nocorner", {}),
    ("nosuch", "tt", {}),
    ("sim", "tt", {"gain2": "one"}),
    ("sim", "tt", {"ripple": "0.05"}),
])
def test_garbled_settings_fail(config, bench, corner, at):
    with pytest.raises(DatasheetError):
        judged_rows.sort_rows(config, bench, corner, at)


def test_a_missing_deck_fails(config, tmp_path):
    (tmp_path / "brownout.sp").unlink()
    with pytest.raises(DatasheetError):
        judged_rows.sort_rows(config, "brownout", "tt", {})


def test_main_fails_on_a_missing_configuration(tmp_path, capsys):
    assert judged_rows.main([str(tmp_path / "none.toml"), "sim", "--corner", "tt"]) == 1
    assert "judged_rows:" in capsys.readouterr().err


def test_an_unparsed_setting_fails(config):
    with pytest.raises(SystemExit):
        judged_rows.main([config, "sim", "--corner", "tt", "--at", "gain2"])
