import numpy as np
import pytest

import waves
from records import NS, garble, write_table


@pytest.fixture
def table_file(tmp_path):
    t = np.arange(11) * 1e-9
    path = tmp_path / "wave.txt"
    write_table(path, {"time": t, "v(a)": 0.1 * np.arange(11), "idd": np.full(11, 2e-4)})
    return path


# READING

def test_read_real_columns(table_file):
    table = waves.read(table_file, ("v(a)", "idd"))
    assert list(table) == ["time", "v(a)", "idd"]
    assert table["time"][3] == pytest.approx(3e-9)
    assert table["v(a)"][10] == pytest.approx(1.0)


def test_read_pairs_complex_columns(tmp_path):
    frequency = np.logspace(0, 3, 4)
    gain = np.array([10 - 1j, 8 - 4j, 2 - 5j, 0.1 - 1j])
    write_table(tmp_path / "ac.txt", {"frequency": frequency, "t": gain, "v(x)": frequency * 2})
    table = waves.read(tmp_path / "ac.txt")
    assert np.iscomplexobj(table["t"])
    assert table["t"] == pytest.approx(gain)
    assert table["v(x)"] == pytest.approx(frequency * 2)


@pytest.mark.parametrize("kind", ["non_numeric", "ragged", "nan", "not_increasing"])
def test_read_refuses_garbled_rows(table_file, kind):
    garble(table_file, kind)
    with pytest.raises(waves.MeasureError):
        waves.read(table_file)


def test_read_refuses_missing_file(tmp_path):
    with pytest.raises(waves.MeasureError, match="No such file"):
        waves.read(tmp_path / "absent.txt")


def test_read_refuses_missing_column(table_file):
    with pytest.raises(waves.MeasureError, match="v\\(b\\)"):
        waves.read(table_file, ("v(a)", "v(b)"))


def test_read_refuses_headless_and_short_tables(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 1.0\n 1e-9 1.0\n 2e-9 1.0\n")
    with pytest.raises(waves.MeasureError, match="names"):
        waves.read(path)
    path.write_text(" time v(a)\n 0.0 1.0\n")
    with pytest.raises(waves.MeasureError, match="fewer"):
        waves.read(path)
    path.write_text("")
    with pytest.raises(waves.MeasureError):
        waves.read(path)


# EDGES

def test_crossings_are_interpolated_by_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 1.0, 1.8, 1.0, 0.0, 1.2])
    assert waves.crossings(t, v, 0.9) == pytest.approx([0.9, 4.75])
    assert waves.crossings(t, v, 0.9, rising=False) == pytest.approx([3.1])


def test_crossing_that_touches_the_level():
    t = np.arange(5.0)
    v = np.array([0.0, 0.9, 0.0, 0.9, 1.8])
    assert waves.crossings(t, v, 0.9) == pytest.approx([1.0, 3.0])
    assert waves.crossings(t, v, 0.9, rising=False) == pytest.approx([1.0])


def test_holds_are_high_phases_and_complete():
    t = np.arange(0, 1001) * NS
    # clk high at the start (no rising edge), two whole holds, then a hold cut off by the end
    high = (t < 100 * NS) | ((t > 300 * NS) & (t < 400 * NS)) | ((t > 600 * NS) & (t < 650 * NS)) | (t > 900 * NS)
    clk = np.where(high, 1.8, 0.0)
    found = waves.holds(t, clk, 0.9)
    assert np.ravel(found) == pytest.approx(np.array([300.5, 399.5, 600.5, 649.5]) * NS)


def test_first_crossing_after_an_instant():
    t = np.arange(10.0)
    v = np.array([0, 2, 0, 2, 0, 2, 0, 2, 0, 2], dtype=float)
    assert waves.first_crossing(t, v, 1.0, "v", after=3.0) == pytest.approx(4.5)
    with pytest.raises(waves.MeasureError):
        waves.first_crossing(t, v, 1.0, "v", after=9.0)


def test_read_time_is_90_ns_into_the_hold():
    assert waves.read_time(1e-6, 1.1e-6) == pytest.approx(1.09e-6)
    with pytest.raises(waves.MeasureError):
        waves.read_time(1e-6, 1.05e-6)


# SAMPLING

def test_value_at_interpolates_and_stays_inside():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 10.0, 30.0])
    assert waves.value_at(t, v, 1.25) == pytest.approx(15.0)
    assert waves.value_at(t, v, [0.5, 1.5]) == pytest.approx([5.0, 20.0])
    assert waves.value_at(t, v + 1j * v, 0.5) == pytest.approx(5 + 5j)
    with pytest.raises(waves.MeasureError):
        waves.value_at(t, v, 2.5)


def test_mean_is_exact_on_a_linear_ramp_between_samples():
    t = np.array([0.0, 1.0, 2.0, 4.0])
    v = np.array([0.0, 1.0, 2.0, 4.0])
    assert waves.mean(t, v, 0.5, 3.0) == pytest.approx(1.75)
    with pytest.raises(waves.MeasureError):
        waves.mean(t, v, 3.0, 5.0)


# SUPPLY AND FOLDER

def test_logic_level_from_option_or_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(waves.MeasureError):
        waves.logic_level()
    monkeypatch.setenv("SIGNOFF_VDD", "1.7")
    assert waves.logic_level() == pytest.approx(0.85)
    assert waves.logic_level(1.9) == pytest.approx(0.95)
    monkeypatch.setenv("SIGNOFF_VDD", "high")
    with pytest.raises(waves.MeasureError):
        waves.logic_level()


def test_run_file_needs_signoff_dir(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(waves.MeasureError):
        waves.run_file("sim.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert waves.run_file("sim.txt") == str(tmp_path / "sim.txt")


def test_report_prints_nothing_when_a_figure_fails(capsys):
    def measure():
        raise waves.MeasureError("no hold")

    assert waves.report(measure) == 1
    assert waves.report(lambda: {"good": 1.0, "bad": float("nan")}) == 1
    assert "=" not in capsys.readouterr().out
    assert waves.report(lambda: {"settle_pct": 0.0123}) == 0
    assert capsys.readouterr().out == "settle_pct = 0.0123\n"
