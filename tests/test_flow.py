"""Tests of the flow bench's readers (python/ladse/flow.py)."""

import os
import shutil

import pytest

from conftest import CASES
from ladse import flow
from ladse.flow import FlowError
from ladse.logic_power import PowerError


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


REPORT = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Clock                1.834580e-06 1.582424e-06 4.575886e-09 3.421580e-06  23.2%
------------------------------------------------------------------------
Total                1.309800e-05 2.998461e-06 6.658944e-08 1.616348e-05 100.0%
"""


def test_power_figures_known():
    fig = flow.power_figures(REPORT, "routed")
    assert fig["routed_power_uw"] == pytest.approx(16.16348)
    assert fig["routed_leakage_na"] == pytest.approx(66.58944 / 1.2)


def test_power_figures_garbled_fails():
    with pytest.raises(PowerError):
        flow.power_figures(REPORT.replace("6.658944e-08", "x"), "routed")


def test_worst_slack_known():
    text = read("flow_sta_sample.log")
    assert flow.parse_worst_slack(text, "max") == pytest.approx(19.7567)
    assert flow.parse_worst_slack(text, "min") == pytest.approx(0.0611)


def test_worst_slack_negative_kept():
    assert flow.parse_worst_slack("worst slack min -0.0123\n", "min") == pytest.approx(-0.0123)


@pytest.mark.parametrize("text", [
    "",                                                   # missing
    "worst slack max 1.0\n",                              # the other kind only
    "worst slack min 0.5\nworst slack min 0.4\n",         # twice
    "worst slack min abc\n",                              # garbled
    "worst slack min INF\n",                              # no path
    "worst slack min 1e30\n",                             # no path, as a number
])
def test_worst_slack_bad_fails(text):
    with pytest.raises(FlowError):
        flow.parse_worst_slack(text, "min")


def test_worst_both_orders():
    assert flow.worst({"slow": 0.226, "fast": 0.0611}) == ("fast", 0.0611)
    assert flow.worst({"fast": 0.0611, "slow": 0.226}) == ("fast", 0.0611)
    assert flow.worst({"slow": -0.5, "fast": 0.1}) == ("slow", -0.5)
    assert flow.worst({"fast": 0.1, "slow": -0.5}) == ("slow", -0.5)


def test_worst_empty_fails():
    with pytest.raises(FlowError):
        flow.worst({})


def test_counts_known():
    fig = flow.parse_counts(read("flow_sta_sample.log"))
    assert fig == {"cells": 378, "fill_cells": 510, "die_width_um": 140.0, "die_height_um": 140.0}


@pytest.mark.parametrize("text", [
    "ladse fill_cells 510\nladse die_um 140.0 140.0\n",                 # no cells
    "ladse cells 378\nladse fill_cells 510\n",                          # no die
    "ladse cells 378\nladse fill_cells 510\nladse die_um 140.0 x\n",    # garbled
    "ladse cells 0\nladse fill_cells 510\nladse die_um 140.0 140.0\n",  # empty block
])
def test_counts_bad_fails(text):
    with pytest.raises(FlowError):
        flow.parse_counts(text)


def test_sta_log_clean_passes():
    flow.check_sta_log(read("flow_sta_sample.log"))


@pytest.mark.parametrize("line", [
    "Warning: There are 2 input ports missing set_input_delay.",
    "Warning: There is 1 unclocked register/latch pin.",
    "Error: sta.tcl, 8 cannot open '6_final.spef'.",
])
def test_sta_log_complaint_fails(line):
    with pytest.raises(FlowError):
        flow.check_sta_log(read("flow_sta_sample.log") + line + "\n")


def test_drc_report_known():
    assert flow.count_drc_report(read("flow_drc_sample.rpt")) == 3
    assert flow.count_drc_report("") == 0


def test_route_metrics_known():
    assert flow.parse_route_metrics(read("flow_route_sample.json")) == 3


@pytest.mark.parametrize("text", [
    '{"detailedroute__route__wirelength": 7366}',          # key missing
    '{"detailedroute__route__drc_errors": "none"}',        # not a count
    '{"detailedroute__route__drc_errors": 3',              # cut off
    "[]",
])
def test_route_metrics_bad_fails(text):
    with pytest.raises(FlowError):
        flow.parse_route_metrics(text)


def test_antenna_check_takes_the_last():
    assert flow.parse_antenna_check(read("flow_route_sample.log")) == (1, 2)


def test_antenna_check_missing_fails():
    with pytest.raises(FlowError):
        flow.parse_antenna_check("[INFO DRT-0199]   Number of violations = 0.\n")


def work_folder(tmp_path, drc_report="flow_drc_sample.rpt"):
    logs = tmp_path / "logs" / flow.FLOW_SUB
    reports = tmp_path / "reports" / flow.FLOW_SUB
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "flow_route_sample.json"), logs / "5_2_route.json")
    shutil.copy(os.path.join(CASES, "flow_route_sample.log"), logs / "5_2_route.log")
    if drc_report:
        shutil.copy(os.path.join(CASES, drc_report), reports / "5_route_drc.rpt")
    return str(tmp_path)


def test_routing_violations_known(tmp_path):
    fig = flow.routing_violations(work_folder(tmp_path))
    assert fig == {"violations": 4, "drc_violations": 3, "antenna_nets": 1, "antenna_pins": 2}


def test_routing_violations_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        flow.routing_violations(work_folder(tmp_path, drc_report=None))


def test_routing_violations_report_against_metrics_fails(tmp_path):
    work = work_folder(tmp_path, drc_report="flow_route_sample.log")   # lists no violation
    with pytest.raises(FlowError):
        flow.routing_violations(work)
