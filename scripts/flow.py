#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "crimsar_sar"
PLATFORM = "ihp-sg13g2"
NUM_CORES = 2                          # fixed, so that every host routes the same block
FLOW_MINUTES = 20
STA_MINUTES = 5
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
STDCELL_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNERS = {
    "slow": STDCELL_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": STDCELL_LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
STA_FIGURES = ("setup_slack_ns", "hold_slack_ns", "die_area_um2", "core_area_um2", "cells", "cell_area_um2")
METRIC_DRC = "detailedroute__route__drc_errors"
METRIC_ANTENNA = "detailedroute__antenna__violating__nets"
NO_PATH_NS = 1e6                       # OpenSTA's slack where no path is constrained

FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")
DRC_FIELDS = (
    re.compile(r"^violation type: \S.*$"),
    re.compile(r"^\tsrcs:( \S+)*$"),
    re.compile(r"^\tbbox = \(-?[0-9.]+, -?[0-9.]+\) - \(-?[0-9.]+, -?[0-9.]+\) on Layer \S+$"),
)


# REPORT PARSING
def read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None


def count_drc_violations(path):
    """Entries of detailed_route's -output_drc report. The report is written empty when routing is clean."""
    lines = read_text(path).splitlines()
    if len(lines) % len(DRC_FIELDS):
        raise ValueError(f"{path}: {len(lines)} lines do not make whole violation entries")
    for number, line in enumerate(lines, start=1):
        if not DRC_FIELDS[(number - 1) % len(DRC_FIELDS)].match(line):
            raise ValueError(f"{path}:{number}: not a violation entry line: {line!r}")
    return len(lines) // len(DRC_FIELDS)


def count_antenna_nets(path):
    """Nets in check_antennas' report, which lists violating nets only and is empty when none are."""
    text = read_text(path)
    nets = re.split(r"^(?=Net: )", text, flags=re.MULTILINE)
    if nets[0].strip():
        raise ValueError(f"{path}: text before the first net: {nets[0].splitlines()[0]!r}")
    count = 0
    for net in nets[1:]:
        name = net.splitlines()[0]
        if not re.fullmatch(r"Net: \S+", name):
            raise ValueError(f"{path}: not a net heading: {name!r}")
        if "(VIOLATED)" not in net:
            raise ValueError(f"{path}: {name} is listed without a violated ratio")
        count += 1
    return count


def read_metrics(path, names):
    """Integer metrics from an ORFS stage's JSON. A key written twice keeps its last value, which is
    the one after repair."""
    text = read_text(path)
    try:
        metrics = json.loads(text, object_pairs_hook=dict)
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise ValueError(f"{path}: not a JSON object")
    values = {}
    for name in names:
        if name not in metrics:
            raise ValueError(f"{path}: no {name}")
        value = metrics[name]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ValueError(f"{path}: {name} is {value!r}, not a count")
        values[name] = value
    return values


def read_sta_figures(text, source):
    """The figures that flow/slack.tcl prints, each exactly once."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match.group(1) not in STA_FIGURES:
            continue
        name, value = match.groups()
        if name in figures:
            raise ValueError(f"{source}: {name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{source}: {name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise ValueError(f"{source}: {name} is {value}")
        figures[name] = number
    missing = [name for name in STA_FIGURES if name not in figures]
    if missing:
        raise ValueError(f"{source}: no {', '.join(missing)}")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(figures[name]) >= NO_PATH_NS:
            raise ValueError(f"{source}: {name} is {figures[name]:g}, so no path was timed")
    return figures


def violations(reports, logs):
    """Routing DRC entries plus antenna nets of the routed block. Each report must agree with the
    detailed router's own metrics."""
    metrics = read_metrics(logs / "5_2_route.json", (METRIC_DRC, METRIC_ANTENNA))
    drc = count_drc_violations(reports / "5_route_drc.rpt")
    antenna = count_antenna_nets(reports / "drt_antennas.log")
    if drc != metrics[METRIC_DRC]:
        raise ValueError(f"{drc} entries in 5_route_drc.rpt against {metrics[METRIC_DRC]} in the metrics")
    if antenna != metrics[METRIC_ANTENNA]:
        raise ValueError(f"{antenna} nets in drt_antennas.log against {metrics[METRIC_ANTENNA]} in the metrics")
    return drc, antenna


# RUNS
def worst_slacks(figures):
    """(setup, hold) slack in ns, each the least over the corners' figures."""
    if not figures:
        raise ValueError("no corner was timed")
    return (min(corner["setup_slack_ns"] for corner in figures.values()),
            min(corner["hold_slack_ns"] for corner in figures.values()))


def run(command, log, cwd, environment, minutes):
    with open(log, "w", encoding="utf-8") as handle:
        try:
            result = subprocess.run(command, cwd=cwd, env=environment, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise RuntimeError(f"{command[0]} took more than {minutes} minutes, see {log}") from None
    if result.returncode:
        raise RuntimeError(f"{command[0]} ended with {result.returncode}, see {log}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    if work == ROOT or ROOT in work.parents and work.relative_to(ROOT).parts[0] != "build":
        raise RuntimeError(f"{work} lies among the sources")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise RuntimeError("FLOW_HOME does not hold the flow's Makefile")
    for corner, liberty in CORNERS.items():
        if not liberty.is_file():
            raise RuntimeError(f"no {corner} Liberty at {liberty}")

    # Every run starts from scratch, so make never takes a stale stage for done.
    work.mkdir(parents=True, exist_ok=True)
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)

    environment = dict(os.environ, TMPDIR="/tmp")
    started = time.monotonic()
    run(["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}"], work / "flow.log", work, environment, FLOW_MINUTES)
    flow_seconds = time.monotonic() - started

    stage = Path(PLATFORM) / DESIGN / "base"
    results, reports, logs = work / "results" / stage, work / "reports" / stage, work / "logs" / stage
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise RuntimeError(f"the flow wrote no {name}")
    drc, antenna = violations(reports, logs)

    # One corner loaded at a time
    figures = {}
    for corner, liberty in CORNERS.items():
        log = work / f"slack_{corner}.log"
        run(["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW / "slack.tcl")], log, work,
            dict(environment, FLOW_LIBERTY=str(liberty), FLOW_RESULTS=str(results),
                 FLOW_SDC=str(FLOW / f"{DESIGN}.sdc")), STA_MINUTES)
        figures[corner] = read_sta_figures(read_text(log), log)

    slow, fast = figures["slow"], figures["fast"]
    for name in ("die_area_um2", "core_area_um2", "cells", "cell_area_um2"):
        if slow[name] != fast[name]:
            raise ValueError(f"{name} differs between the corners' sessions: {slow[name]:g} and {fast[name]:g}")

    print(f"the flow ran in {flow_seconds:.0f} s on {NUM_CORES} cores")
    print(f"violations = {drc + antenna}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    setup, hold = worst_slacks(figures)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[corner]['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[corner]['hold_slack_ns']:.4f}")
    print(f"core_area_um2 = {slow['core_area_um2']:.2f}")
    print(f"die_area_um2 = {slow['die_area_um2']:.2f}")
    print(f"cell_area_um2 = {slow['cell_area_um2']:.2f}")
    print(f"cells = {slow['cells']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
