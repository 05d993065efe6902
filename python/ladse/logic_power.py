"""The logic's power and leakage from OpenSTA, for the pd and power benches.

Synthesises rtl/ladse_ctrl.sv at the typical Liberty (flow/synth.tcl), runs the activity testbench
on that netlist in Icarus, and has OpenSTA report power at 6.4 MHz from its VCD. An estimate from
synthesis, not from the routed block (no fill or clock buffers). A step that fails, a pin left
without activity or a report line that can't be read stops it with an error.
"""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TYP_LIB = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
TYP_VDD_V = 1.20           # the supply of that Liberty, to turn its leakage power into a current
CLOCK_PERIOD_NS = 156.25
CONVERSIONS = 20


class PowerError(Exception):
    """A tool failed or its report could not be read."""


def run(cmd, cwd, env=None, timeout=600):
    try:
        p = subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise PowerError(f"{cmd[0]}: {e}") from e
    if p.returncode != 0:
        raise PowerError(f"{' '.join(cmd)} exited {p.returncode}: {(p.stdout + p.stderr)[-2000:]}")
    return p.stdout + p.stderr


def parse_power_report(text):
    """(total, leakage) in watts from OpenSTA's report_power: the 'Total' row gives internal,
    switching, leakage and total power."""
    for line in text.splitlines():
        f = line.split()
        if len(f) >= 5 and f[0] == "Total":
            try:
                internal, switching, leakage, total = (float(x) for x in f[1:5])
            except ValueError as e:
                raise PowerError(f"unreadable Total row: {line!r}") from e
            if abs(internal + switching + leakage - total) > 0.02 * abs(total) + 1e-15:
                raise PowerError(f"Total row does not add up: {line!r}")
            return total, leakage
    raise PowerError("report_power has no Total row")


def logic_power(workdir):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise PowerError("PDK_ROOT is not set")
    lib = os.path.join(pdk, "ihp-sg13g2", TYP_LIB)
    if not os.path.isfile(lib):
        raise PowerError(f"no Liberty {lib}")
    os.makedirs(workdir, exist_ok=True)
    netlist = os.path.join(workdir, "ladse_ctrl_syn.v")
    env = dict(os.environ, LIB=lib, OUT=netlist, TMPDIR="/tmp")
    log = run(["yosys", "-c", os.path.join(ROOT, "flow", "synth.tcl")], ROOT, env)
    ncells = re.search(r"(\d+)\s+\S+\s+cells\s*$", log, re.M)
    if not ncells:
        raise PowerError("yosys printed no cell count")
    vdir = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    cells = os.path.join(workdir, "cells.v")
    with open(os.path.join(vdir, "sg13g2_stdcell.v"), encoding="ascii") as f:
        lines = f.read().split("\n")
    # the kit's models carry specify paths that Icarus refuses ("ifnone with an edge-sensitive
    # path"): copy them without those (timing is not simulated here)
    kept, skip = [], False
    for line in lines:
        if skip:
            skip = False
            continue
        if line.strip() == "ifnone":
            skip = True        # drop the ifnone and the path it governs
            continue
        kept.append(line)
    with open(cells, "w", encoding="ascii") as f:
        f.write("\n".join(kept))
    text = activity_power(workdir, netlist, cells, lib)
    total, leakage = parse_power_report(text)
    return {"logic_power_uw": total * 1e6, "logic_leakage_na": leakage / TYP_VDD_V * 1e9,
            "logic_cells": int(ncells.group(1))}


def activity_power(workdir, netlist, cells, lib, extra=""):
    """OpenSTA's report_power of netlist at lib, with activity from the activity testbench run on the
    netlist in Icarus in workdir (cells: the kit's cell models as logic_power copies them); extra
    Tcl lines go before read_vcd. Every pin must be annotated."""
    # on the netlist, not the RTL: read_vcd annotates pins, and the RTL's VCD gave only the 44 port
    # bits (25 uW instead of 11)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise PowerError("PDK_ROOT is not set")
    vdir = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    sim = os.path.join(workdir, "activity.vvp")
    run(["iverilog", "-g2012", f"-Pladse_ctrl_activity_tb.CONVERSIONS={CONVERSIONS}", "-o", sim,
         os.path.join(ROOT, "rtl/tb/ladse_ctrl_activity_tb.sv"), netlist, cells,
         os.path.join(vdir, "sg13g2_udp.v")], workdir)
    run(["vvp", "-n", sim], workdir)
    if not os.path.isfile(os.path.join(workdir, "activity.vcd")):
        raise PowerError("the activity simulation wrote no VCD")
    tcl = os.path.join(workdir, "power.tcl")
    with open(tcl, "w", encoding="ascii") as f:
        f.write(f"""read_liberty {lib}
read_verilog {netlist}
link_design ladse_ctrl
create_clock -name clk -period {CLOCK_PERIOD_NS} [get_ports clk]
set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
{extra}read_vcd -scope ladse_ctrl_activity_tb/dut activity.vcd
report_activity_annotation
report_power -digits 6
exit
""")
    text = run(["sta", "-no_init", "-no_splash", "-exit", tcl], workdir)
    unannotated = re.search(r"^unannotated\s+(\d+)", text, re.M)
    if not unannotated or int(unannotated.group(1)) != 0:
        raise PowerError("OpenSTA left pins without activity from the VCD")
    return text


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("workdir")
    a = ap.parse_args(argv)
    try:
        fig = logic_power(a.workdir)
    except PowerError as e:
        print(f"logic_power: {e}", file=sys.stderr)
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
