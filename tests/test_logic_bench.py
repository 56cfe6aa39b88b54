import importlib.util
import os
import subprocess
import sys

import pytest

from records import CASES, ROOT, assert_refused, measured

SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "scripts" / "logic_bench.py")
logic_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_bench)
BenchError = logic_bench.BenchError
LOGIC, RESET = logic_bench.BENCHES


def case(name):
    return (CASES / f"logic_{name}.txt").read_text()


def run_script(folder, *args):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "scripts/logic_bench.py", *args], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def main_with(monkeypatch, capsys, folder, benches):
    """main() in this process on other bench sources, returning its exit code and output."""
    monkeypatch.setattr(logic_bench, "BENCHES", benches)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    try:
        code = logic_bench.main([str(folder)])
    except SystemExit as stop:
        code = stop.code
    printed = capsys.readouterr()
    return code, printed.out


def bench_source(folder, body):
    path = folder / "stub_tb.sv"
    path.write_text(f"module logic_tb;\n    initial begin\n{body}\n    end\nendmodule\n")
    return logic_bench.Bench("logic_tb", [path], "failures", "checks", "FAIL")


# KNOWN ANSWERS

def test_clean_log_reads_zero():
    assert logic_bench.read_figure(case("clean"), LOGIC) == 0


def test_failure_count_is_the_figure_line():
    # Three FAIL lines above the figure line must not add to it
    assert logic_bench.read_figure(case("failures"), LOGIC) == 3


def test_clean_reset_log_reads_zero():
    assert logic_bench.read_figure(case("reset_clean"), RESET) == 0


def test_unknown_outputs_are_counted():
    assert logic_bench.read_figure(case("reset_unknown"), RESET) == 2


def test_gain_mode_failures_are_counted():
    # The log of the bench on a g2 latched at the rising edge
    assert logic_bench.read_figure(case("gain2_edge"), LOGIC) == 33


# REFUSED LOGS

@pytest.mark.parametrize("name, bench, reason", [
    ("missing", LOGIC, "did not reach its end"),
    ("garbled", LOGIC, "garbled"),
    ("no_checks", LOGIC, "judged nothing"),
    ("reset_miscounted", RESET, "but 2 UNKNOWN lines"),
])
def test_refused_log(name, bench, reason):
    with pytest.raises(BenchError, match=reason):
        logic_bench.read_figure(case(name), bench)


def test_repeated_figure_is_refused():
    with pytest.raises(BenchError, match="2 lines give failures"):
        logic_bench.read_figure(case("clean") + "failures = 0\n", LOGIC)


def test_figure_of_the_other_bench_is_missing():
    with pytest.raises(BenchError, match="no 'unknown_outputs = N' line"):
        logic_bench.read_figure(case("clean"), RESET)


# TOOL FAILURES

def test_time_out(tmp_path):
    with pytest.raises(BenchError, match="did not finish in 0.2 s"):
        logic_bench.run(["sleep", "5"], tmp_path / "sleep.log", 0.2, tmp_path)


def test_non_zero_exit(tmp_path):
    with pytest.raises(BenchError, match="exited with 1"):
        logic_bench.run(["false"], tmp_path / "false.log", 5, tmp_path)


def test_missing_tool(tmp_path):
    with pytest.raises(BenchError, match="not found"):
        logic_bench.run(["nokit-vvp"], tmp_path / "none.log", 5, tmp_path)


def test_compile_error_prints_no_figure(monkeypatch, capsys, tmp_path):
    code, out = main_with(monkeypatch, capsys, tmp_path, [bench_source(tmp_path, "        $display(\"checks = 1\")")])
    assert code and "iverilog exited" in code
    assert "=" not in out


def test_fatal_after_the_figures_is_refused(monkeypatch, capsys, tmp_path):
    # A bench that prints its lines and then stops with an error has not passed.
    body = '        $display("checks = 1");\n        $display("failures = 0");\n        $fatal(1, "stopped");'
    code, out = main_with(monkeypatch, capsys, tmp_path, [bench_source(tmp_path, body)])
    assert code and "vvp exited with 1" in code
    assert "=" not in out


def test_early_finish_is_refused(monkeypatch, capsys, tmp_path):
    body = '        $display("checks = 12");\n        $finish;'
    code, out = main_with(monkeypatch, capsys, tmp_path, [bench_source(tmp_path, body)])
    assert code and "no 'failures = N' line" in code
    assert "=" not in out


# THE BENCHES THEMSELVES

@pytest.fixture(scope="module")
def real_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    unused = tmp_path_factory.mktemp("unused")
    return folder, unused, run_script(folder, str(unused))


def test_benches_pass_on_the_rtl(real_run):
    _, _, done = real_run
    assert measured(done) == {"failures": 0, "unknown_outputs": 0}
    assert done.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]


def test_signoff_folder_wins_over_the_argument(real_run):
    folder, unused, _ = real_run
    assert (folder / "logic_tb.log").is_file()
    assert (folder / "sequencer_reset_tb.log").is_file()
    assert not any(unused.iterdir())


def test_missing_source_is_refused(tmp_path, monkeypatch, capsys):
    gone = logic_bench.Bench("logic_tb", [tmp_path / "gone.sv"], "failures", "checks", "FAIL")
    code, out = main_with(monkeypatch, capsys, tmp_path, [gone])
    assert code and "missing" in code
    assert "=" not in out


def test_refused_run_prints_no_figure(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PDK_ROOT=str(tmp_path / "nokit"))
    done = subprocess.run([sys.executable, "scripts/logic_bench.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert_refused(done)
