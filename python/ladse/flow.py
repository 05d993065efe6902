"""The routed logic's checks, for the flow bench (flow/flow.sh).

Slack at the slow and fast Liberty (one corner an openroad session, 5 % derate, routed parasitics),
routing violations from the flow's reports, and the routed netlist's power and leakage beside the
synthesised netlist's (python/ladse/logic_power.py). A tool that fails, or a report or figure that
can't be read, stops it with an error and no figure.
"""

import argparse
import json
import math
import os
import re
import sys

from ladse.logic_power import (ROOT, TYP_LIB, TYP_VDD_V, PowerError, activity_power, logic_power,
                               parse_power_report, run)

LIB_DIR = "libs.ref/sg13g2_stdcell/lib"
CORNER_LIBS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
               "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
FLOW_SUB = os.path.join("ihp-sg13g2", "ladse_ctrl", "base")
SLACK_LIMIT_NS = 1e6       # OpenSTA prints a huge slack where no path is constrained


class FlowError(Exception):
    """A step failed, or a report is missing or can't be read."""


def read(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            return f.read()
    except OSError as e:
        raise FlowError(f"no report {path}: {e}") from e


def parse_worst_slack(text, kind):
    """Worst slack in ns from OpenSTA's 'worst slack max|min X' line (report_worst_slack)."""
    found = re.findall(rf"^worst slack {kind}\s+(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"{len(found)} lines 'worst slack {kind}' (one expected)")
    try:
        slack = float(found[0])
    except ValueError as e:
        raise FlowError(f"unreadable worst slack {kind}: {found[0]!r}") from e
    if not math.isfinite(slack) or abs(slack) >= SLACK_LIMIT_NS:
        raise FlowError(f"worst slack {kind} {found[0]}: no constrained path")
    return slack


def parse_counts(text):
    """Cells (fill cells apart) and die size from flow/sta.tcl's 'ladse ...' lines."""
    fig = {}
    for key in ("cells", "fill_cells"):
        m = re.findall(rf"^ladse {key} (\d+)\s*$", text, re.M)
        if len(m) != 1:
            raise FlowError(f"{len(m)} lines 'ladse {key}' (one expected)")
        fig[key] = int(m[0])
    m = re.findall(r"^ladse die_um (\S+) (\S+)\s*$", text, re.M)
    if len(m) != 1:
        raise FlowError(f"{len(m)} lines 'ladse die_um' (one expected)")
    try:
        fig["die_width_um"], fig["die_height_um"] = float(m[0][0]), float(m[0][1])
    except ValueError as e:
        raise FlowError(f"unreadable die size: {m[0]!r}") from e
    if fig["cells"] == 0:
        raise FlowError("the routed block has no cells")
    return fig


def check_sta_log(text):
    """OpenSTA's own complaints that void a timing run: an unread SPEF net, an unlinked cell, a
    Tcl error, or check_setup's unconstrained or unclocked parts."""
    bad = [line for line in text.splitlines()
           if re.match(r"\s*(Error|\[ERROR)", line)
           or re.search(r"STA-\d+.*(not found|unclocked|unconstrained|missing)", line)
           or re.match(r"Warning: There (is|are) \d+ .*(unclocked|unconstrained|missing|loop)", line)]
    if bad:
        raise FlowError("the timing run reported: " + "; ".join(bad[:5]))


def worst(slacks):
    """(corner, slack) of the least slack in {corner: slack}."""
    if not slacks:
        raise FlowError("no corner was timed")
    corner = min(slacks, key=lambda c: slacks[c])
    return corner, slacks[corner]


def count_drc_report(text):
    """Violations in the detailed router's DRC report (-output_drc): one 'violation type:' line
    each; the router writes an empty report when there are none."""
    return sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))


def parse_route_metrics(text):
    """The detailed router's DRC count from its metrics (5_2_route.json)."""
    try:
        metrics = json.loads(text)
    except ValueError as e:
        raise FlowError(f"unreadable route metrics: {e}") from e
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or not isinstance(metrics.get(key), int):
        raise FlowError(f"the route metrics have no {key}")
    return metrics[key]


def parse_antenna_check(text):
    """(nets, pins) that break the antenna rule at the last check_antennas of the route log."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations", text)
    if not nets or not pins:
        raise FlowError("the route log has no antenna check")
    return int(nets[-1]), int(pins[-1])


def routing_violations(work):
    reports = os.path.join(work, "reports", FLOW_SUB)
    logs = os.path.join(work, "logs", FLOW_SUB)
    drc = parse_route_metrics(read(os.path.join(logs, "5_2_route.json")))
    listed = count_drc_report(read(os.path.join(reports, "5_route_drc.rpt")))
    if listed != drc:
        raise FlowError(f"the DRC report lists {listed} violations, the metrics {drc}")
    nets, pins = parse_antenna_check(read(os.path.join(logs, "5_2_route.log")))
    return {"violations": drc + nets, "drc_violations": drc, "antenna_nets": nets,
            "antenna_pins": pins}


def lib_path(name):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FlowError("PDK_ROOT is not set")
    path = os.path.join(pdk, "ihp-sg13g2", name)
    if not os.path.isfile(path):
        raise FlowError(f"no Liberty {path}")
    return path


def time_corner(work, corner, netlist=None):
    results = os.path.join(work, "results", FLOW_SUB)
    env = dict(os.environ, LIB=lib_path(os.path.join(LIB_DIR, CORNER_LIBS[corner])),
               ODB=os.path.join(results, "6_final.odb"), SPEF=os.path.join(results, "6_final.spef"),
               SDC=os.path.join(ROOT, "flow", "ladse_ctrl.sdc"))
    for key in ("ODB", "SPEF"):
        if not os.path.isfile(env[key]):
            raise FlowError(f"the flow wrote no {env[key]}")
    if netlist:
        env["NETLIST"] = netlist
    out = os.path.join(work, "sta", corner)
    os.makedirs(out, exist_ok=True)
    try:
        text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                    os.path.join(ROOT, "flow", "sta.tcl")], out, env)
    except PowerError as e:
        raise FlowError(f"timing at {corner}: {e}") from e
    with open(os.path.join(out, "sta.log"), "w", encoding="utf-8") as f:
        f.write(text)
    check_sta_log(text)
    return text


def routed_power(work, netlist, cells_v):
    """Power and leakage at the typical Liberty of the routed netlist, with activity from the
    activity testbench run on it in Icarus (the kit's cell models as logic_power copies them) and
    the routed parasitics."""
    lib = lib_path(TYP_LIB)
    out = os.path.join(work, "power", "routed")
    os.makedirs(out, exist_ok=True)
    if not os.path.isfile(cells_v):
        raise FlowError(f"logic_power left no cell models {cells_v}")
    spef = os.path.join(work, "results", FLOW_SUB, "6_final.spef")
    try:
        text = activity_power(out, netlist, cells_v, lib,
                              f"set_propagated_clock [all_clocks]\nread_spef {spef}\n")
    except PowerError as e:
        raise FlowError(f"routed power: {e}") from e
    with open(os.path.join(out, "power.log"), "w", encoding="utf-8") as f:
        f.write(text)
    check_sta_log(text)
    return power_figures(text, "routed")


def power_figures(text, prefix):
    """Power in uW and leakage as a current in nA at the typical supply, from report_power."""
    total, leakage = parse_power_report(text)
    return {f"{prefix}_power_uw": total * 1e6, f"{prefix}_leakage_na": leakage / TYP_VDD_V * 1e9}


def flow_figures(work):
    fig = routing_violations(work)
    netlist = os.path.join(work, "power", "ladse_ctrl_routed.v")
    os.makedirs(os.path.dirname(netlist), exist_ok=True)
    setup, hold = {}, {}
    for corner in CORNER_LIBS:
        text = time_corner(work, corner, netlist if corner == "slow" else None)
        setup[corner] = parse_worst_slack(text, "max")
        hold[corner] = parse_worst_slack(text, "min")
        fig[f"setup_slack_{corner}_ns"] = setup[corner]
        fig[f"hold_slack_{corner}_ns"] = hold[corner]
        if corner == "slow":
            fig.update(parse_counts(text))
    fig["setup_slack_ns"] = worst(setup)[1]
    fig["hold_slack_ns"] = worst(hold)[1]
    synth_dir = os.path.join(work, "power", "synth")
    syn = logic_power(synth_dir)
    fig["synth_power_uw"] = syn["logic_power_uw"]
    fig["synth_leakage_na"] = syn["logic_leakage_na"]
    fig["synth_cells"] = syn["logic_cells"]
    fig.update(routed_power(work, netlist, os.path.join(synth_dir, "cells.v")))
    fig["routed_leakage_added_na"] = fig["routed_leakage_na"] - fig["synth_leakage_na"]
    return fig


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("work", help="the flow's work folder (build/flow)")
    a = ap.parse_args(argv)
    try:
        fig = flow_figures(os.path.abspath(a.work))
    except (FlowError, PowerError) as e:
        print(f"flow: {e}", file=sys.stderr)
        return 1
    print("# routed: stock OpenROAD flow, OpenSTA at slow and fast with a 5 % derate and the "
          "flow's extracted parasitics; power at typical with activity from Icarus; synth: "
          "logic_power's netlist")
    for k, v in fig.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
