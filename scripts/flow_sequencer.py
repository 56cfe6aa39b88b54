#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "sequencer.sdc"
DEFAULT_WORK = ROOT / "build" / "flow"

STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
FLOW_FOLDERS = ["logs", "objects", "reports", "results"]
NUM_CORES = 2
STAGE_TIMEOUT_S = 1800
STA_TIMEOUT_S = 300
UNCONSTRAINED = 1e20  # OpenSTA reports about 1e30 where no path is timed

ROUTER_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations\s*=\s*(.*?)\.?\s*$")
ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\]\s+Found\s+(\S+)\s+net violations\.?\s*$")
CORNER_LINES = {
    "setup": re.compile(r"worst slack max\s+(.*?)\s*$"),
    "hold": re.compile(r"worst slack min\s+(.*?)\s*$"),
    "slew": re.compile(r"max slew violation count\s+(.*?)\s*$"),
    "capacitance": re.compile(r"max cap violation count\s+(.*?)\s*$"),
    "fanout": re.compile(r"max fanout violation count\s+(.*?)\s*$"),
}

# Each corner loads its own Liberty alone, with the routed block's parasitics from the flow.
# Ask for each limit before counting its violations, because the fanout count crashes this
# OpenSTA (signal 11) when nothing has asked for the limit first.
STA_SCRIPT = """\
read_liberty {lib}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
sta::max_slew_check_limit
sta::max_capacitance_check_limit
sta::max_fanout_check_limit
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max cap violation count [sta::max_capacitance_violation_count]"
puts "max fanout violation count [sta::max_fanout_violation_count]"
"""

ANTENNA_SCRIPT = """\
read_db {odb}
check_antennas -report_file {report}
"""


class FlowError(Exception):
    pass


# REPORT PARSING

def _count(match):
    try:
        value = int(match[1])
    except ValueError:
        raise FlowError(f"can't read a count in: {match[0].strip()}") from None
    if value < 0:
        raise FlowError(f"negative count in: {match[0].strip()}")
    return value


def router_violations(text):
    """The detailed router's count after its last iteration."""
    found = [match for match in map(ROUTER_LINE.search, text.splitlines()) if match]
    if not found:
        raise FlowError("the route log has no count of DRC violations")
    return [_count(match) for match in found][-1]


def antenna_violations(text):
    found = [match for match in map(ANTENNA_LINE.search, text.splitlines()) if match]
    if len(found) != 1:
        raise FlowError(f"expected one count of antenna net violations, found {len(found)}")
    return _count(found[0])


def corner_figures(text):
    """Worst setup and hold slack in ns, and the slew, capacitance and fanout violations."""
    figures = {}
    for name, pattern in CORNER_LINES.items():
        found = [match for match in map(pattern.match, text.splitlines()) if match]
        if len(found) != 1:
            raise FlowError(f"expected one line for {name}, found {len(found)}")
        if name in ("setup", "hold"):
            try:
                slack = float(found[0][1])
            except ValueError:
                raise FlowError(f"can't read a slack in: {found[0][0].strip()}") from None
            if not math.isfinite(slack) or abs(slack) >= UNCONSTRAINED:
                raise FlowError(f"no timed path for {name}: {found[0][0].strip()}")
            figures[name] = slack
        else:
            figures[name] = _count(found[0])
    return figures


def judge(route_text, antenna_text, corner_texts):
    """Violations and the worst setup and hold slack over every corner."""
    if not corner_texts:
        raise FlowError("no corner was timed")
    corners = [corner_figures(text) for text in corner_texts]
    electrical = sum(figures["slew"] + figures["capacitance"] + figures["fanout"] for figures in corners)
    violations = router_violations(route_text) + antenna_violations(antenna_text) + electrical
    return violations, min(figures["setup"] for figures in corners), min(figures["hold"] for figures in corners)


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def judge_files(route_log, antenna_log, corner_logs):
    return judge(read_report(route_log), read_report(antenna_log), [read_report(path) for path in corner_logs])


# RUNNING TOOLS

def run(name, command, work, log, timeout, environment):
    """Run one step with its output in log. A time-out is a failure."""
    with open(log, "a") as stream:
        try:
            process = subprocess.Popen(command, cwd=work, env=environment, stdout=stream, stderr=subprocess.STDOUT,
                                       start_new_session=True)
        except OSError as error:
            raise FlowError(f"{name} did not start: {error}") from None
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{name} did not finish in {timeout} s, see {log}") from None
    if code != 0:
        raise FlowError(f"{name} failed (exit {code}), see {log}")


def flow_command(flow_home):
    return ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"NUM_CORES={NUM_CORES}"]


def openroad(script):
    return ["openroad", "-exit", "-no_init", "-threads", str(NUM_CORES), str(script)]


def flow_variables(flow_home, work, environment, names):
    try:
        done = subprocess.run([*flow_command(flow_home), "-s", *(f"print-{name}" for name in names)], cwd=work,
                              env=environment, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FlowError(f"the flow did not give {', '.join(names)}: {error}") from None
    values = dict(re.findall(r"(?m)^(\w+): ?(.*)$", done.stdout))
    if done.returncode != 0 or set(names) - set(values):
        raise FlowError(f"the flow did not give {', '.join(names)}: {done.stderr.strip()}")
    return values


def run_flow(flow_home, work, environment):
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    log = work / "flow.log"
    log.unlink(missing_ok=True)
    for stage in STAGES:
        run(f"flow stage {stage}", [*flow_command(flow_home), stage], work, log, STAGE_TIMEOUT_S, environment)


def time_corners(work, environment, variables):
    results = work / variables["RESULTS_DIR"]
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"missing {path}")

    logs = []
    for corner in variables["CORNERS"].split():
        libraries = variables[f"{corner.upper()}_LIB_FILES"].split()
        script = work / f"sta_{corner}.tcl"
        script.write_text(STA_SCRIPT.format(lib=" ".join(libraries), odb=odb, sdc=SDC, spef=spef))
        log = work / f"sta_{corner}.log"
        log.unlink(missing_ok=True)
        run(f"timing at {corner}", openroad(script), work, log, STA_TIMEOUT_S, environment)
        logs.append(log)

    script, log = work / "antennas.tcl", work / "antennas.log"
    script.write_text(ANTENNA_SCRIPT.format(odb=odb, report=work / "antennas.rpt"))
    log.unlink(missing_ok=True)
    run("antenna check", openroad(script), work, log, STA_TIMEOUT_S, environment)
    return log, logs


def main(argv=None):
    parser = argparse.ArgumentParser(description="Route the sequencer with the stock OpenROAD flow and judge the result.")
    parser.add_argument("work", nargs="?", default=str(DEFAULT_WORK), help="work folder (default build/flow)")
    arguments = parser.parse_args(argv)

    work = Path(os.environ.get("SIGNOFF_DIR") or arguments.work)
    work = (work if work.is_absolute() else ROOT / work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    if "FLOW_HOME" not in os.environ:
        sys.exit("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])

    # abc can hang on a temporary folder it can't use.
    environment = dict(os.environ, TMPDIR="/tmp", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    try:
        run_flow(flow_home, work, environment)
        names = ["CORNERS", "RESULTS_DIR", "LOG_DIR"]
        variables = flow_variables(flow_home, work, environment, names)
        names = [f"{corner.upper()}_LIB_FILES" for corner in variables["CORNERS"].split()]
        variables |= flow_variables(flow_home, work, environment, names)
        antenna_log, corner_logs = time_corners(work, environment, variables)
        # Violations are the router's DRC count, antenna nets on the final database, and the
        # slew, capacitance and fanout counts that the flow's final report also gives, at each corner.
        route_log = work / variables["LOG_DIR"] / "5_2_route.log"
        violations, setup, hold = judge_files(route_log, antenna_log, corner_logs)
    except FlowError as error:
        sys.exit(f"flow_sequencer: {error}")

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
