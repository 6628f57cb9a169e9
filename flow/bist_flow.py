#!/usr/bin/env python3
# Coorbit self-test controller flow

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow" / "bist"
PLATFORM = "ihp-sg13g2"
NICKNAME = "bist"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
CORNERS = ("slow", "fast")
CORES = 2

SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
WORST_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")
ANTENNA_LINE = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")
NOT_FOUND = re.compile(r"^\[WARNING STA-\d+\] .* not found\.")


class FlowError(Exception):
    pass


def say(text):
    print(f"bist_flow: {text}", flush=True)


def flow_home():
    """The flow folder of OpenROAD-flow-scripts, from FLOW_HOME."""
    folder = os.environ.get("FLOW_HOME")
    if not folder:
        raise FlowError("FLOW_HOME is not set; set it to the flow folder of OpenROAD-flow-scripts")
    if not (Path(folder) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({folder}) holds no flow Makefile")
    return Path(folder)


# No step or iteration count bounds the whole flow, so the bench's minutes are its only limit.
# Steps run in the script's own process group, so that stopping the bench stops them too.
def run(command, log, env=None):
    with open(log, "w") as out:
        code = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env,
                              cwd=ROOT).returncode
    if code != 0:
        raise FlowError(f"{command[0]} exited with {code}, see {log}")
    return log.read_text(errors="replace")


# Report parsing

def report_slack(text, name="report"):
    """Worst slack of a report_checks report, one path for each group."""
    slacks = []
    for line in text.splitlines():
        if "slack (" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"{name}: unreadable slack line '{line.strip()}'")
        value = float(match.group(1))
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise FlowError(f"{name}: slack {value} does not agree with {match.group(2)}")
        slacks.append(value)
    paths = sum(1 for line in text.splitlines() if line.startswith("Startpoint: "))
    if not slacks or paths != len(slacks):
        raise FlowError(f"{name}: {len(slacks)} slacks for {paths} paths")
    return min(slacks)


def logged_slack(text, side):
    """The value of report_worst_slack -max or -min in an openroad log."""
    values = [match.group(2) for match in map(WORST_LINE.match, text.splitlines())
              if match and match.group(1) == side]
    if len(values) != 1:
        raise FlowError(f"log holds {len(values)} worst {side} slacks")
    try:
        value = float(values[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"worst {side} slack '{values[0]}' is no number")
    return value


def corner_slack(report, log, side, name):
    """Worst slack of one corner, where the report and the log must agree."""
    from_report = report_slack(report, name)
    from_log = logged_slack(log, side)
    if abs(from_report - from_log) > 0.0006:
        raise FlowError(f"{name}: report gives {from_report}, log gives {from_log}")
    return from_report


def worst(values):
    """The corner with the lowest value, and that value."""
    if not values:
        raise FlowError("no corner timed")
    corner = min(values, key=values.get)
    return corner, values[corner]


def drc_count(text, name="drc report"):
    """Markers of a detailed router report."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type: "):
            count += 1
        elif not (line.strip() == "" or line.startswith("\tsrcs:")
                  or (line.startswith("\tbbox = ") and " on Layer " in line)):
            raise FlowError(f"{name}: unreadable line '{line.strip()}'")
    return count


def antenna_nets(text):
    counts = [int(match.group(1)) for match in map(ANTENNA_LINE.match, text.splitlines()) if match]
    if len(counts) != 1:
        raise FlowError(f"log holds {len(counts)} antenna summaries")
    return counts[0]


def check_constraints(check_setup, log, name):
    """Fail on constraints that match nothing or leave paths out."""
    if check_setup.strip():
        raise FlowError(f"{name}: check_setup reports '{check_setup.strip().splitlines()[0]}'")
    for line in log.splitlines():
        if NOT_FOUND.match(line):
            raise FlowError(f"{name}: {line.strip()}")


# Flow steps

def flow_stages(make, work, env):
    logs = work / "stages"
    logs.mkdir(parents=True, exist_ok=True)
    for stage in STAGES:
        start = time.monotonic()
        say(f"{stage} ...")
        run(make + [stage], logs / f"{stage}.log", env)
        say(f"{stage} done in {time.monotonic() - start:.0f} s")


def flow_variable(make, name, env):
    result = subprocess.run(make + [f"print-{name}"], cwd=ROOT, env=env, capture_output=True,
                            text=True)
    for line in result.stdout.splitlines():
        if line.startswith(f"{name}: ") and line.split(":", 1)[1].strip():
            return line.split(":", 1)[1].strip()
    raise FlowError(f"the flow does not give {name}")


def time_corners(make, work, env):
    results = work / "results" / PLATFORM / NICKNAME / "base"
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    setup, hold = {}, {}
    for corner in CORNERS:
        reports = work / "timing" / corner
        reports.mkdir(parents=True, exist_ok=True)
        corner_env = dict(env, BIST_LIBERTY=flow_variable(make, f"{corner.upper()}_LIB_FILES", env),
                          BIST_ODB=str(odb), BIST_SPEF=str(spef),
                          BIST_SDC=str(FLOW_DIR / "constraint.sdc"), BIST_REPORTS=str(reports))
        say(f"timing at the {corner} corner ...")
        log = run(["openroad", "-no_init", "-threads", str(CORES), "-exit", str(FLOW_DIR / "timing.tcl")],
                  reports / "timing.log", corner_env)
        check_constraints(read(reports / "check_setup.rpt"), log, corner)
        setup[corner] = corner_slack(read(reports / "setup.rpt"), log, "max", f"{corner} setup")
        hold[corner] = corner_slack(read(reports / "hold.rpt"), log, "min", f"{corner} hold")
        say(f"{corner}: setup {setup[corner]:.4f} ns, hold {hold[corner]:.4f} ns")
    return setup, hold


def check_routing(work, env):
    results = work / "results" / PLATFORM / NICKNAME / "base"
    reports = work / "checks"
    reports.mkdir(parents=True, exist_ok=True)
    say("routing checks on the final layout ...")
    check_env = dict(env, BIST_ODB=str(results / "6_final.odb"), BIST_REPORTS=str(reports))
    log = run(["openroad", "-no_init", "-threads", str(CORES), "-exit", str(FLOW_DIR / "drc.tcl")],
              reports / "drc.log", check_env)
    final = drc_count(read(reports / "drc.rpt"), "final drc")
    routed = drc_count(read(work / "reports" / PLATFORM / NICKNAME / "base" / "5_route_drc.rpt"),
                       "router drc")
    antennas = antenna_nets(log)
    say(f"drc {final} on the final layout, {routed} after routing, {antennas} antenna nets")
    return max(final, routed) + antennas


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def main():
    start = time.monotonic()
    try:
        home = flow_home()
    except FlowError as error:
        print(f"bist_flow: error: {error}", file=sys.stderr)
        return 1
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    work = work.resolve()
    env = dict(os.environ, TMPDIR="/tmp")
    make = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}"]

    # Start from an empty flow folder
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder / PLATFORM / NICKNAME, ignore_errors=True)
    for folder in ("stages", "timing", "checks"):
        shutil.rmtree(work / folder, ignore_errors=True)
    say(f"flow in {work}")

    try:
        flow_stages(make, work, env)
        setup, hold = time_corners(make, work, env)
        violations = check_routing(work, env)
        metrics = json.loads(read(work / "logs" / PLATFORM / NICKNAME / "base" / "6_report.json"))
        cells = int(metrics["finish__design__instance__count__stdcell"])
        area = float(metrics["finish__design__instance__area__stdcell"])
    except (FlowError, OSError, KeyError, ValueError, subprocess.SubprocessError) as error:
        print(f"bist_flow: error: {error}", file=sys.stderr)
        return 1

    say(f"finished in {time.monotonic() - start:.0f} s")
    figures = {
        "setup_slack_ns": worst(setup)[1],
        "hold_slack_ns": worst(hold)[1],
        "violations": violations,
    }
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = setup[corner]
        figures[f"hold_slack_{corner}_ns"] = hold[corner]
    figures["cell_count"] = cells
    figures["area_um2"] = round(area, 1)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
