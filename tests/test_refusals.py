import shutil

import pytest

from records import NS, US, assert_refused, drop_column, garble, measured, run_main, run_post, truncate
from scenarios import (ENABLE_AT, FALL_AT, GAIN_AFTER, MATCH_AFTER, PSRR_AFTER, RAMP_AT, write_gain, write_loop,
                       write_match, write_mode, write_psrr, write_ramp, write_sim, write_startup_pair, write_wake)

# bench: (writer, script, arguments, file to spoil, needed column, a stop that leaves too little to measure)
BENCHES = {
    "sim": (write_sim, "sim_post.py", [], "sim.txt", "v(outn)", 2.5 * US),
    "match": (write_match, "match_post.py", ["--after", f"{MATCH_AFTER:g}"], "match.txt", "v(sinn)", 1.5 * US),
    "gain": (write_gain, "gain_post.py", ["--after", f"{GAIN_AFTER:g}"], "gain.txt", "v(gain)", 1.4 * US),
    "mode": (write_mode, "mode_post.py", [], "mode.txt", "v(gain2)", 2.0 * US),
    "wake": (write_wake, "wake_post.py", [], "wake.txt", "v(en)", 1.2 * US),
    "psrr": (lambda folder: write_psrr(folder, [[(2, 95 * NS, 1e-4)]] * 4), "psrr_post.py",
             ["--after", f"{PSRR_AFTER:g}"], "psrr0.txt", "v(clk)", 240 * NS),
    "startup": (write_startup_pair, "startup_post.py",
                ["--enable-at", f"{ENABLE_AT:g}", "--ramp-at", f"{RAMP_AT:g}", "--fall-at", f"{FALL_AT:g}"],
                "startup_ramp.txt", "iref", RAMP_AT + 350 * NS),
    "loop": (write_loop, "loop_post.py", [], "loop_cm.txt", "t", 1e4),
    "ramp": (write_ramp, "ramp_post.py", [], "ramp.txt", "v(ready)", 5.5 * US),
}
COMPANION_FILES = {"psrr": "psrr4.txt", "startup": "startup_enable.txt", "loop": "loop_op.txt"}


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    folders = {}
    for bench, (writer, *_) in BENCHES.items():
        folders[bench] = tmp_path_factory.mktemp(bench)
        writer(folders[bench])
    return folders


@pytest.fixture
def bench_folder(request, records, tmp_path):
    bench = request.param
    shutil.copytree(records[bench], tmp_path, dirs_exist_ok=True)
    _, script, arguments, spoiled, *_ = BENCHES[bench]
    return bench, script, arguments, tmp_path, tmp_path / spoiled


def each_bench(test):
    return pytest.mark.parametrize("bench_folder", BENCHES, indirect=True)(test)


# The intact and missing-file cases run as the harness runs them. The rest call main() in this process,
# because a Python start with numpy costs about 0.2 s and the suite must stay short.

@each_bench
def test_intact_record_is_measured(bench_folder):
    bench, script, arguments, folder, _ = bench_folder
    assert measured(run_post(script, folder, *arguments))


@each_bench
def test_missing_file(bench_folder):
    bench, script, arguments, folder, path = bench_folder
    path.unlink()
    assert_refused(run_post(script, folder, *arguments))


@pytest.mark.parametrize("bench_folder", COMPANION_FILES, indirect=True)
def test_missing_companion_file(bench_folder):
    bench, script, arguments, folder, _ = bench_folder
    (folder / COMPANION_FILES[bench]).unlink()
    assert_refused(run_main(script, folder, *arguments))


@each_bench
def test_missing_column(bench_folder):
    bench, script, arguments, folder, path = bench_folder
    drop_column(path, BENCHES[bench][4])
    assert_refused(run_main(script, folder, *arguments))


@pytest.mark.parametrize("kind", ["non_numeric", "ragged", "nan", "not_increasing"])
@each_bench
def test_garbled_row(bench_folder, kind):
    bench, script, arguments, folder, path = bench_folder
    garble(path, kind)
    assert_refused(run_main(script, folder, *arguments))


@each_bench
def test_too_short_record(bench_folder):
    bench, script, arguments, folder, path = bench_folder
    truncate(path, BENCHES[bench][5])
    assert_refused(run_main(script, folder, *arguments))


@each_bench
def test_run_folder_must_be_named(bench_folder):
    bench, script, arguments, folder, _ = bench_folder
    assert_refused(run_main(script, None, *arguments))


@each_bench
def test_in_process_call_measures_like_the_harness(bench_folder):
    bench, script, arguments, folder, _ = bench_folder
    assert measured(run_main(script, folder, *arguments)) == measured(run_post(script, folder, *arguments))
