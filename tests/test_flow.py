import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import flow  # noqa: E402
from flow import FlowError  # noqa: E402

# slacks of the slow corner's reports (tests/cases/flow_slow_*.rpt), from a run of the flow
SETUP_NS = 999.0568
SETUP_CLK_NS = 2998.8091
HOLD_NS = 0.3813


def case(name):
    return (CASES / name).read_text()


def corner_folder(tmp_path, setup=None, hold=None):
    """A folder with slow_setup.rpt and slow_hold.rpt, as flow/sta.tcl writes them."""
    (tmp_path / "slow_setup.rpt").write_text(case("flow_slow_setup.rpt") if setup is None else setup)
    (tmp_path / "slow_hold.rpt").write_text(case("flow_slow_hold.rpt") if hold is None else hold)
    return tmp_path


# slack of one report

def test_setup_report_known_answer():
    assert flow.report_slack(case("flow_slow_setup.rpt"), "slow") == pytest.approx(SETUP_NS, abs=1e-4)


def test_hold_report_known_answer():
    assert flow.report_slack(case("flow_slow_hold.rpt"), "slow") == pytest.approx(HOLD_NS, abs=1e-4)


def test_worst_path_in_either_order():
    text = case("flow_slow_setup.rpt")
    swapped = (text.replace(f"{SETUP_NS:.4f}   slack", "FIRST", 1)
               .replace(f"{SETUP_CLK_NS:.4f}   slack", f"{SETUP_NS:.4f}   slack", 1)
               .replace("FIRST", f"{SETUP_CLK_NS:.4f}   slack", 1))
    assert swapped != text
    assert flow.report_slack(swapped, "slow") == pytest.approx(SETUP_NS, abs=1e-4)


def test_violated_path_is_negative():
    text = (case("flow_slow_hold.rpt").replace(f"{HOLD_NS:.4f}   slack (MET)", f"-{HOLD_NS:.4f}   slack (VIOLATED)")
            .replace(f"worst_slack = {HOLD_NS:.4f}", f"worst_slack = -{HOLD_NS:.4f}"))
    assert flow.report_slack(text, "slow") == pytest.approx(-HOLD_NS, abs=1e-4)


@pytest.mark.parametrize("old, new", [
    (f"{HOLD_NS:.4f}   slack (MET)", f"-{HOLD_NS:.4f}   slack (MET)"),
    (f"{HOLD_NS:.4f}   slack (MET)", f"{HOLD_NS:.4f}   slack (VIOLATED)"),
    (f"{HOLD_NS:.4f}   slack (MET)", "0.38x   slack (MET)"),
    (f"worst_slack = {HOLD_NS:.4f}", "worst_slack = 0.0000"),
    (f"worst_slack = {HOLD_NS:.4f}", f"worst_slack = {HOLD_NS * 1000:.1f}"),
    (f"worst_slack = {HOLD_NS:.4f}", "worst_slack = nan"),
    (f"worst_slack = {HOLD_NS:.4f}\n", ""),
    (" time 1ns", " time 1ps"),
    ("corner = slow", "corner = fast"),
    ("corner = slow\n", ""),
])
def test_garbled_report_fails(old, new):
    text = case("flow_slow_hold.rpt")
    assert old in text
    with pytest.raises(FlowError):
        flow.report_slack(text.replace(old, new, 1), "slow")


def test_report_without_paths_fails():
    text = case("flow_slow_hold.rpt")
    head = text[:text.index("Startpoint:")]
    head = head.replace(f"worst_slack = {HOLD_NS:.4f}", "worst_slack = 1000000000000000019884624838656.0000")
    with pytest.raises(FlowError):
        flow.report_slack(head + "No paths found.\n", "slow")


def test_truncated_report_fails():
    text = case("flow_slow_hold.rpt")
    with pytest.raises(FlowError):
        flow.report_slack(text[:text.index("data required time")], "slow")


# worse of setup and hold at a corner

@pytest.mark.parametrize("setup, hold, expected", [
    (999.06, 0.38, 0.38),
    (0.38, 999.06, 0.38),
    (-0.2, 0.1, -0.2),
    (0.1, -0.2, -0.2),
])
def test_worst_of_setup_and_hold_in_either_order(setup, hold, expected):
    assert flow.worst_slack(setup, hold) == expected


def test_corner_slack_known_answer(tmp_path):
    assert flow.corner_slack(corner_folder(tmp_path), "slow") == pytest.approx(HOLD_NS, abs=1e-4)


def test_corner_slack_with_reports_swapped(tmp_path):
    # the smaller slack in the setup report this time
    folder = corner_folder(tmp_path, setup=case("flow_slow_hold.rpt"), hold=case("flow_slow_setup.rpt"))
    assert flow.corner_slack(folder, "slow") == pytest.approx(HOLD_NS, abs=1e-4)


@pytest.mark.parametrize("missing", ["slow_setup.rpt", "slow_hold.rpt"])
def test_missing_report_fails(tmp_path, missing):
    (corner_folder(tmp_path) / missing).unlink()
    with pytest.raises(FlowError):
        flow.corner_slack(tmp_path, "slow")


def test_other_corner_fails(tmp_path):
    corner_folder(tmp_path)
    with pytest.raises(FlowError):
        flow.corner_slack(tmp_path, "fast")


# route violations

def test_route_violations_listed():
    assert flow.route_violations(CASES / "flow_route_drc_3.rpt", CASES / "flow_route_3.json") == 3


def test_route_clean():
    assert flow.route_violations(CASES / "flow_route_drc_clean.rpt", CASES / "flow_route_clean.json") == 0


@pytest.mark.parametrize("report, metrics", [
    ("flow_route_drc_3.rpt", "flow_route_clean.json"),
    ("flow_route_drc_clean.rpt", "flow_route_3.json"),
    ("absent.rpt", "flow_route_clean.json"),
    ("flow_route_drc_clean.rpt", "absent.json"),
])
def test_route_disagreeing_or_missing_fails(report, metrics):
    with pytest.raises(FlowError):
        flow.route_violations(CASES / report, CASES / metrics)


@pytest.mark.parametrize("text", [
    '{"detailedroute__route__net": 62}',
    '{"detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 0',
    "",
])
def test_route_metric_garbled_fails(text):
    with pytest.raises(FlowError):
        flow.drc_metric(text)


def test_drc_report_garbled_fails():
    with pytest.raises(FlowError):
        flow.drc_count("[ERROR DRT-0001] cut short\n")


# parasitics of a corner

SPEF = "*SPEF \"ieee 1481-1999\"\n*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n"


def test_spef_scaled():
    text = flow.scale_spef(SPEF, 1.12, 1.17)
    assert "*C_UNIT 1.12 PF\n" in text and "*R_UNIT 1.17 OHM\n" in text
    assert "*T_UNIT 1 NS\n" in text


@pytest.mark.parametrize("line", ["*C_UNIT 1 PF\n", "*R_UNIT 1 OHM\n"])
def test_spef_without_unit_fails(line):
    with pytest.raises(FlowError):
        flow.scale_spef(SPEF.replace(line, ""), 1.12, 1.17)


# ORFS's variables

def test_make_variables():
    text = "SLOW_LIB_FILES: /a/slow.lib \nRESULTS_DIR: /w/results\n"
    assert flow.make_variables(text, ("RESULTS_DIR", "SLOW_LIB_FILES")) == {
        "RESULTS_DIR": "/w/results", "SLOW_LIB_FILES": "/a/slow.lib"}


def test_empty_make_variable_fails():
    with pytest.raises(FlowError):
        flow.make_variables("SLOW_LIB_FILES: \nRESULTS_DIR: /w\n", ("RESULTS_DIR", "SLOW_LIB_FILES"))


# the whole script, when the flow can't run

def test_failed_flow_prints_no_figure(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), FLOW_HOME=str(tmp_path / "no_orfs"))
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "flow.py")], env=env, cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert done.stdout == ""
