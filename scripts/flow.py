#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py : OpenROAD flow of lrc_cal, violations and worst slack
# ----------------------------------------------------------------------------

import math
import os
import pathlib
import re
import shutil
import signal
import subprocess
import sys

ROOT   = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "flow/config.mk"
SDC    = "flow/lrc_cal.sdc"
SLACK  = "flow/slack.tcl"
BUILD  = "build/flow"

# Hang guards only: a whole run takes about two minutes.
FLOW_TIMEOUT_S  = 1800
SLACK_TIMEOUT_S = 300
QUERY_TIMEOUT_S = 60

SLACK_FIGURES     = ("setup_slack_ns", "hold_slack_ns")
ELECTRICAL_COUNTS = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")

# A slack this large means that no path was timed.
SLACK_BOUND_NS = 1000.0

FIGURE       = re.compile(r"(\w+)\s*=\s*(.*)")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
DRC_TYPE     = re.compile(r"violation type: \S.*")
DRC_SOURCES  = re.compile(r"srcs:.*")
DRC_BOX      = re.compile(r"bbox = \(.*\) - \(.*\) on Layer \S+")
DRC_NOTE     = re.compile(r"(comment|congestion information):.*")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def figures(text, names):
    """The values of the lines 'name = number' of a tool's output, one for each of names."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} is given twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"garbled line: {line.strip()}") from None
        if not math.isfinite(found[name]):
            raise BenchError(f"garbled line: {line.strip()}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)}")
    return found


def corner_figures(text):
    """Worst slack and electrical violation counts from one run of slack.tcl."""
    found = figures(text, SLACK_FIGURES + ELECTRICAL_COUNTS)
    for name in SLACK_FIGURES:
        if abs(found[name]) > SLACK_BOUND_NS:
            raise BenchError(f"{name} = {found[name]:g}, so no path was timed")
    for name in ELECTRICAL_COUNTS:
        if found[name] < 0 or not found[name].is_integer():
            raise BenchError(f"{name} is not a count: {found[name]:g}")
        found[name] = int(found[name])
    return found


def route_drc(text):
    """The count of violations in detailed_route's DRC report, which is empty when clean."""
    count = 0
    boxes = 0
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if DRC_TYPE.fullmatch(line):
            count += 1
        elif DRC_BOX.fullmatch(line):
            boxes += 1
        elif not (DRC_SOURCES.fullmatch(line) or DRC_NOTE.fullmatch(line)):
            raise BenchError(f"garbled DRC report line {number}: {line}")
    if boxes != count:
        raise BenchError(f"the DRC report has {count} violations but {boxes} boxes")
    return count


def last_count(pattern, text, what):
    counts = pattern.findall(text)
    if not counts:
        raise BenchError(f"the route log holds no {what}")
    return int(counts[-1])


def router_count(text):
    """The router's own count after its last iteration, from the route log."""
    return last_count(ROUTER_COUNT, text, "closing violation count of detailed_route")


def antenna_count(text):
    """Nets that break an antenna rule at the route stage's last check."""
    return last_count(ANTENNA_NETS, text, "antenna check")


def drc_violations(report, log):
    """The DRC report's count, checked against the router's closing count."""
    count = route_drc(report)
    closing = router_count(log)
    if count != closing:
        raise BenchError(f"the DRC report lists {count} violations and the router counted {closing}")
    return count


def worst(corners, name):
    """The least value of a figure over the corners."""
    if not corners:
        raise BenchError("no corner was timed")
    return min(found[name] for found in corners.values())


# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

def run(command, cwd, log, timeout, env=None):
    """Runs a command into its log and returns the text; its whole process group ends on a time-out."""
    with open(log, "w") as output:
        process = subprocess.Popen(
            command, cwd=cwd, env=env, stdin=subprocess.DEVNULL, stdout=output,
            stderr=subprocess.STDOUT, start_new_session=True)
        try:
            process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise BenchError(f"{command[0]} did not finish within {timeout} s (log {log})") from None
    text = pathlib.Path(log).read_text(errors="replace")
    if process.returncode != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise BenchError(f"{command[0]} exited with {process.returncode} (log {log}):\n{tail}")
    return text


def read(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text(errors="replace")


# ----------------------------------------------------------------------------
# Flow and timing
# ----------------------------------------------------------------------------

def settings(make, names, build, env):
    """The values of some of the flow's make variables."""
    query = make + ["-s", "--eval", "lrc-value-%: ; @echo '$*=$($*)'"]
    text = run(query + [f"lrc-value-{name}" for name in names], build, build / "settings.log",
               QUERY_TIMEOUT_S, env)
    values = dict(line.split("=", 1) for line in text.splitlines() if "=" in line)
    for name in names:
        if not values.get(name, "").strip():
            raise BenchError(f"the flow set-up gives no {name}")
    return values


def flow(root, build):
    """Runs the flow afresh into build, and returns its corners and settings."""
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    makefile = pathlib.Path(os.environ["FLOW_HOME"]) / "Makefile"
    if not makefile.is_file():
        raise BenchError(f"{makefile} is missing")

    # A failed run must never leave an older one's results behind.
    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)

    make = ["make", "-f", str(makefile), f"DESIGN_CONFIG={root / CONFIG}", f"WORK_HOME={build}"]
    env = dict(os.environ, TMPDIR="/tmp")
    run(make, build, build / "flow.log", FLOW_TIMEOUT_S, env)

    values = settings(make, ["CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"], build, env)
    corners = values["CORNERS"].split()
    values.update(settings(make, [f"{corner.upper()}_LIB_FILES" for corner in corners], build, env))
    return corners, values


def corner_slack(root, build, values, corner):
    results = pathlib.Path(values["RESULTS_DIR"])
    for name in ("6_final.odb", "6_final.spef"):
        read(results / name)
    env = dict(os.environ, TMPDIR="/tmp",
               LRC_CORNER=corner,
               LRC_LIBERTY=values[f"{corner.upper()}_LIB_FILES"],
               LRC_ODB=str(results / "6_final.odb"),
               LRC_SPEF=str(results / "6_final.spef"),
               LRC_SDC=str(root / SDC))
    command = ["openroad", "-exit", "-no_init", "-threads", "1", str(root / SLACK)]
    return corner_figures(run(command, build, build / f"slack_{corner}.log", SLACK_TIMEOUT_S, env))


def measure(root, build):
    """Runs the flow and the timing, and returns the three figures."""
    corners, values = flow(root, build)
    timed = {corner: corner_slack(root, build, values, corner) for corner in corners}

    reports = pathlib.Path(values["REPORTS_DIR"])
    route_log = read(pathlib.Path(values["LOG_DIR"]) / "5_2_route.log")

    # The antenna check's own report must exist, though its count is read from
    # the route log, because the report is empty when the check passes.
    read(reports / "drt_antennas.log")

    # Violations: the router's DRC markers after detailed routing, the nets that
    # break an antenna rule, and every pin over its slew, capacitance or fanout
    # limit at each corner (a pin over its limit at both counts twice).
    drc = drc_violations(read(reports / "5_route_drc.rpt"), route_log)
    antenna = antenna_count(route_log)
    electrical = sum(found[name] for found in timed.values() for name in ELECTRICAL_COUNTS)

    details = [f"drc {drc}", f"antenna {antenna}"]
    for corner, found in timed.items():
        counts = "/".join(str(found[name]) for name in ELECTRICAL_COUNTS)
        details.append(f"{corner} slew/cap/fanout {counts}")
    print("violations: " + ", ".join(details), file=sys.stderr)

    return {
        "violations":     drc + antenna + electrical,
        "setup_slack_ns": worst(timed, "setup_slack_ns"),
        "hold_slack_ns":  worst(timed, "hold_slack_ns"),
    }


def main():
    try:
        found = measure(ROOT, ROOT / BUILD)
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"violations = {found['violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
