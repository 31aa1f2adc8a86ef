#!/usr/bin/env python3
"""The sequencer through the stock OpenROAD flow on ihp-sg13g2, timed at the slow and the fast corner."""
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HERE = ROOT / "flow"
CONFIG = HERE / "config.mk"
SDC = HERE / "hall_seq.sdc"
STA_TCL = HERE / "sta.tcl"
NUM_CORES = 2
# the folders that ORFS makes under its WORK_HOME, emptied before each run
ORFS_FOLDERS = ("logs", "objects", "reports", "results")

# the flow extracts the final route with its nominal rules only, so each corner scales
# that by the spread of the kit's max and min rule sets against the nominal one
CORNERS = {"slow": {"cap": 1.12, "res": 1.17}, "fast": {"cap": 0.88, "res": 0.83}}

SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")
# worst_slack and the reported paths are both printed to 4 decimals
AGREEMENT_NS = 2e-4
DRC_METRIC = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


def number(text, what):
    """A finite float from text that is a number and nothing else."""
    if not NUMBER.fullmatch(text.strip()):
        raise FlowError(f"{what}: '{text.strip()}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise FlowError(f"{what}: {value} is not finite")
    return value


def report_slack(text, corner, name="report"):
    """Worst slack in ns of one OpenSTA report written by flow/sta.tcl for the given corner.

    The report must name its corner, time in ns, and hold at least one path, whose least slack
    agrees with the report's worst_slack line."""
    found = re.search(r"^corner = (\S+)\s*$", text, re.M)
    if not found:
        raise FlowError(f"{name}: no corner line")
    if found[1] != corner:
        raise FlowError(f"{name}: corner {found[1]}, expected {corner}")
    if not re.search(r"^\s*time 1ns\s*$", text, re.M):
        raise FlowError(f"{name}: time is not in ns")
    worst = re.search(r"^worst_slack = (.*)$", text, re.M)
    if not worst:
        raise FlowError(f"{name}: no worst_slack line")
    worst = number(worst[1], f"{name}: worst_slack")
    slacks = []
    for value, state in SLACK_LINE.findall(text):
        value = number(value, f"{name}: slack")
        if (value < 0) != (state == "VIOLATED"):
            raise FlowError(f"{name}: slack {value} marked {state}")
        slacks.append(value)
    if not slacks:
        raise FlowError(f"{name}: no timed path")
    if abs(min(slacks) - worst) > AGREEMENT_NS:
        raise FlowError(f"{name}: least path slack {min(slacks)} against worst_slack {worst}")
    return min(slacks)


def worst_slack(setup_ns, hold_ns):
    """The worse (smaller) of the setup and the hold slack."""
    return min(setup_ns, hold_ns)


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def corner_slack(folder, corner):
    """Worse of setup and hold slack from the corner's two reports in folder."""
    folder = Path(folder)
    setup, hold = (folder / f"{corner}_{check}.rpt" for check in ("setup", "hold"))
    return worst_slack(report_slack(read_text(setup), corner, setup.name),
                       report_slack(read_text(hold), corner, hold.name))


def drc_count(text):
    """Violations listed in a detailed router's DRC report (empty when clean)."""
    count = len(re.findall(r"^violation type:", text, re.M))
    if text.strip() and not count:
        raise FlowError("DRC report holds text but no violation")
    return count


def drc_metric(text):
    """The detailed router's final violation count from its metrics JSON."""
    try:
        value = json.loads(text)[DRC_METRIC]
    except (ValueError, KeyError, TypeError):
        raise FlowError(f"no {DRC_METRIC} in the route metrics") from None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{DRC_METRIC} is {value!r}, not a count")
    return value


def route_violations(report, metrics):
    """Violations of the final route: the DRC report's count, which the metrics must confirm."""
    listed = drc_count(read_text(report))
    counted = drc_metric(read_text(metrics))
    if listed != counted:
        raise FlowError(f"DRC report lists {listed} violations, the route metrics {counted}")
    return listed


def scale_spef(text, cap, res):
    """SPEF text with its capacitance and resistance units scaled, so every value scales."""
    for key, unit, factor in (("C_UNIT", "PF", cap), ("R_UNIT", "OHM", res)):
        text, count = re.subn(rf"^\*{key} 1 {unit}$", f"*{key} {factor:g} {unit}", text, count=1, flags=re.M)
        if not count:
            raise FlowError(f"SPEF has no '*{key} 1 {unit}' line")
    return text


def make_variables(text, names):
    """Values of ORFS's print-NAME targets ('NAME: value' lines), each one required."""
    found = dict(re.findall(r"^(\w+): (.*)$", text, re.M))
    missing = [name for name in names if not found.get(name, "").strip()]
    if missing:
        raise FlowError(f"ORFS gave no {', '.join(missing)}")
    return {name: found[name].strip() for name in names}


def run(command, log, cwd, env):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    if done.returncode:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-20:])
        raise FlowError(f"{command[0]} exited with {done.returncode}; see {log}\n{tail}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    for name in (*ORFS_FOLDERS, "sta"):
        shutil.rmtree(work / name, ignore_errors=True)
    (work / "sta").mkdir()
    flow_home = os.environ.get("FLOW_HOME") or "/opt/orfs/flow"
    env = dict(os.environ, FLOW_HOME=flow_home, TMPDIR="/tmp", NUM_CORES=str(NUM_CORES))
    make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={NUM_CORES}"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    run(make + ["finish"], work / "flow.log", work, env)
    names = ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES")
    run(make + [f"print-{name}" for name in names], work / "variables.log", work, env)
    found = make_variables(read_text(work / "variables.log"), names)
    results, reports, logs = (Path(found[name]) for name in names[:3])

    spef = read_text(results / "6_final.spef")
    for corner, spread in CORNERS.items():
        scaled = work / "sta" / f"{corner}.spef"
        scaled.write_text(scale_spef(spef, spread["cap"], spread["res"]))
        run(["openroad", "-no_init", "-exit", str(STA_TCL)], work / "sta" / f"{corner}.log", work,
            dict(env, HALL_CORNER=corner, HALL_LIBS=found[f"{corner.upper()}_LIB_FILES"],
                 HALL_ODB=str(results / "6_final.odb"), HALL_SPEF=str(scaled), HALL_SDC=str(SDC),
                 HALL_OUT=str(work / "sta")))
    slacks = {corner: corner_slack(work / "sta", corner) for corner in CORNERS}
    violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    (work / "cpu_time.txt").write_text(f"{cpu:.1f} s\n")
    print(f"flow: {cpu:.1f} CPU-seconds in {work}", file=sys.stderr)
    for corner, slack in slacks.items():
        print(f"slack_{corner}_ns = {slack:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
