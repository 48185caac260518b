#!/usr/bin/env python3
# ==============================================================================
# flow.py
# Routed scan sequencer and its sign-off figures
# ==============================================================================

import json
import math
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT      = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG    = os.path.join(ROOT, "flow", "config.mk")
TIMING    = os.path.join(ROOT, "flow", "timing.tcl")
WORK      = os.path.join(ROOT, "build", "flow")
STAGE     = os.path.join("sky130hd", "scan_sequencer", "base")
CORNERS   = ("slow", "fast")
SLACKS    = ("setup_slack_ns", "hold_slack_ns")
ARRIVALS  = ("arrival_max_ns", "arrival_min_ns")
SEL_PORTS = tuple(f"sel[{index}]" for index in range(17))
PORTS     = SEL_PORTS + ("frame",)
NUM_CORES = 2


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def read_json(path):
    if not os.path.exists(path):
        raise FlowError(f"{path}: no such file")
    try:
        with open(path) as handle:
            return json.load(handle)
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}")


def count_field(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{path}: {key} is {value!r}, not a count")
    return value


def route_violations(path):
    """Detailed-route DRC errors and antenna nets from the route metrics."""
    metrics = read_json(path)
    return (count_field(metrics, "detailedroute__route__drc_errors", path),
            count_field(metrics, "detailedroute__antenna__violating__nets", path))


def drc_items(path):
    """Markers in a KLayout report database."""
    if not os.path.exists(path):
        raise FlowError(f"{path}: no such file")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: {error}")
    items = root.find("items") if root.tag == "report-database" else None
    if items is None:
        raise FlowError(f"{path}: not a report database with an items list")
    return len(items.findall("item"))


def block_size(path):
    """Die area and cells other than tap and fill cells, from the final metrics."""
    metrics = read_json(path)
    area = metrics.get("finish__design__die__area")
    if not isinstance(area, (int, float)) or isinstance(area, bool) or not area > 0:
        raise FlowError(f"{path}: die area is {area!r}")
    cells = count_field(metrics, "finish__design__instance__count__stdcell", path)
    taps  = count_field(metrics, "finish__design__instance__count__class:tap_cell", path)
    if taps > cells:
        raise FlowError(f"{path}: more tap cells than cells")
    return area, cells - taps


def read_timing(path):
    """Slacks by corner and output arrivals by corner and port, each exactly once."""
    if not os.path.exists(path):
        raise FlowError(f"{path}: no such file")
    slacks   = {figure: {} for figure in SLACKS}
    arrivals = {(figure, corner): {} for figure in ARRIVALS for corner in CORNERS}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if words[0] in SLACKS and len(words) == 3:
                figure, corner, text = words
                place, key = slacks[figure], corner
            elif words[0] in ARRIVALS and len(words) == 4:
                figure, corner, port, text = words
                place, key = arrivals.get((figure, corner)), port
                if port not in PORTS:
                    raise FlowError(f"{path}:{number}: unknown port {port!r}")
            else:
                raise FlowError(f"{path}:{number}: unread line {line.strip()!r}")
            if corner not in CORNERS:
                raise FlowError(f"{path}:{number}: unknown corner {corner!r}")
            try:
                value = float(text)
            except ValueError:
                raise FlowError(f"{path}:{number}: {text!r} is not a number")
            if not math.isfinite(value):
                raise FlowError(f"{path}:{number}: {text!r} is not finite")
            if key in place:
                raise FlowError(f"{path}:{number}: {' '.join(words[:-1])} given twice")
            place[key] = value
    for figure, by_corner in slacks.items():
        for corner in CORNERS:
            if corner not in by_corner:
                raise FlowError(f"{path}: no {figure} at {corner}")
    for (figure, corner), by_port in arrivals.items():
        missing = [port for port in PORTS if port not in by_port]
        if missing:
            raise FlowError(f"{path}: no {figure} at {corner} for {', '.join(missing)}")
    return slacks, arrivals


def worst_slack(by_corner):
    return min(by_corner.values())


def output_delays(arrivals, corner, ports):
    """Latest and earliest arrival over a group of output ports at one corner."""
    latest   = max(arrivals[("arrival_max_ns", corner)][port] for port in ports)
    earliest = min(arrivals[("arrival_min_ns", corner)][port] for port in ports)
    return latest, earliest


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def flow_make(targets, log_name, extra=()):
    # Variables of a calling make would reach the flow's own make
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    command = ["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", f"NUM_CORES={NUM_CORES}",
               *extra, *targets]
    log_path = os.path.join(WORK, log_name)
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=WORK, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(targets)} failed, see {log_path}")


def kit_drc(gds, report):
    # The kit's deck with every rule group on and one thread
    deck = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "drc",
                        "sky130A_mr.drc")
    command = ["klayout", "-b", "-rd", f"input={gds}", "-rd", f"report={report}",
               "-rd", "thr=1", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
               "-r", deck]
    if os.path.exists(report):
        os.remove(report)
    log_path = os.path.join(WORK, "drc.log")
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=WORK, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"KLayout DRC failed, see {log_path}")


def run_flow():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(WORK, folder), ignore_errors=True)
    os.makedirs(WORK, exist_ok=True)

    flow_make(["finish"], "flow.log")

    kit_drc(os.path.join(WORK, "results", STAGE, "6_final.gds"),
            os.path.join(WORK, "reports", STAGE, "kit_drc.lyrdb"))

    flow_make(["run"], "timing.log", [f"RUN_SCRIPT={TIMING}", "RUN_LOG_NAME_STEM=poise_timing"])


def main():
    try:
        run_flow()
        logs    = os.path.join(WORK, "logs", STAGE)
        reports = os.path.join(WORK, "reports", STAGE)
        route_drc, antenna_nets = route_violations(os.path.join(logs, "5_2_route.json"))
        klayout_drc = drc_items(os.path.join(reports, "kit_drc.lyrdb"))
        area, cells = block_size(os.path.join(logs, "6_report.json"))
        slacks, arrivals = read_timing(os.path.join(reports, "poise_timing.txt"))
    except FlowError as error:
        print(f"flow.py: {error}", file=sys.stderr)
        return 1

    print(f"violations = {route_drc + antenna_nets + klayout_drc}")
    print(f"route_drc = {route_drc}")
    print(f"antenna_nets = {antenna_nets}")
    print(f"klayout_drc = {klayout_drc}")
    print(f"setup_slack_ns = {worst_slack(slacks['setup_slack_ns']):.4f}")
    print(f"hold_slack_ns = {worst_slack(slacks['hold_slack_ns']):.4f}")
    for corner in CORNERS:
        for name, ports in (("sel", SEL_PORTS), ("frame", ("frame",))):
            latest, earliest = output_delays(arrivals, corner, ports)
            print(f"{corner}_clock_to_{name}_max_ns = {latest:.4f}")
            print(f"{corner}_clock_to_{name}_min_ns = {earliest:.4f}")
    print(f"die_area_um2 = {area:.1f}")
    print(f"cells = {cells}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
