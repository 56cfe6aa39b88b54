#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_VERILOG = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
KIT_MODELS = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]
DEFAULT_DIR = ROOT / "build" / "logic"

COMPILE_TIMEOUT_S = 60
RUN_TIMEOUT_S = 60


class BenchError(RuntimeError):
    pass


@dataclass
class Bench:
    top: str
    sources: list   # ahead of the kit models, which leave `default_nettype none behind them
    figure: str     # count of failed items
    total: str      # count of items judged, which must not be zero
    mark: str       # first word of the line that each failed item prints


BENCHES = [
    Bench("logic_tb", [ROOT / "model/dahsampler.sv", ROOT / "rtl/sequencer.sv", ROOT / "benches/logic_tb.sv"],
          "failures", "checks", "FAIL"),
    Bench("sequencer_reset_tb", [ROOT / "benches/sequencer_reset_tb.sv", ROOT / "rtl/sequencer.sv"],
          "unknown_outputs", "samples", "UNKNOWN"),
]


# LOG READING

def count_line(text, name):
    """The value of the one line 'name = N' in a log."""
    starts = re.compile(rf"\s*{name}\b")
    exact = re.compile(rf"{name} = (\d+)")
    lines = [line.strip() for line in text.splitlines() if starts.match(line)]
    if not lines:
        raise BenchError(f"no '{name} = N' line, so the bench did not reach its end")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} lines give {name}")
    match = exact.fullmatch(lines[0])
    if not match:
        raise BenchError(f"garbled line '{lines[0]}'")
    return int(match[1])


def read_figure(text, bench):
    """The bench's figure, refused unless it agrees with the failed items listed and some item was judged."""
    value = count_line(text, bench.figure)
    total = count_line(text, bench.total)
    if total == 0:
        raise BenchError(f"{bench.total} = 0, so the bench judged nothing")
    listed = sum(1 for line in text.splitlines() if line.split(maxsplit=1)[:1] == [bench.mark])
    if listed != value:
        raise BenchError(f"{bench.figure} = {value}, but {listed} {bench.mark} lines")
    return value


# COMPILE AND RUN

def run(command, log_path, timeout, cwd):
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(command[0]).name} did not finish in {timeout} s") from None
    except FileNotFoundError:
        raise BenchError(f"{command[0]} not found") from None
    text = done.stdout + done.stderr
    log_path.write_text(text)
    if done.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {done.returncode}, see {log_path}")
    return text


def simulate(bench, folder):
    missing = [str(path) for path in bench.sources + KIT_MODELS if not path.is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")
    image = folder / f"{bench.top}.vvp"
    image.unlink(missing_ok=True)
    compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", bench.top, "-o", str(image),
                       *map(str, bench.sources), *map(str, KIT_MODELS)]
    run(compile_command, folder / f"{bench.top}.compile.log", COMPILE_TIMEOUT_S, ROOT)
    log_path = folder / f"{bench.top}.log"
    text = run(["vvp", "-N", str(image)], log_path, RUN_TIMEOUT_S, folder)
    try:
        return read_figure(text, bench)
    except BenchError as error:
        raise BenchError(f"{log_path}: {error}") from None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        sys.exit("usage: logic_bench.py [FOLDER]")
    folder = Path(os.environ.get("SIGNOFF_DIR") or (argv[0] if argv else DEFAULT_DIR)).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Both benches must pass before either figure is printed.
    try:
        values = [(bench.figure, simulate(bench, folder)) for bench in BENCHES]
    except BenchError as error:
        sys.exit(f"logic_bench: {error}")
    for name, value in values:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
