"""The logic's benches in Icarus: the self-checking bench around the model, and the reset test.

logic: rtl/tb/ladse_logic_tb.sv with model/ladse_afe_model.sv at nominal parameters (no mismatch,
offset, kick or memory; kT/C on; sigma 0.55 LSB) and the tables of python/ladse/table.py.
reset: rtl/tb/ladse_reset_tb.sv.
Each is compiled with iverilog -g2012 into the run folder and run with vvp; a log that did not
reach the bench's last line, or prints a figure other than once, fails.
"""

import argparse
import os
import re
import subprocess
import sys

from . import LSB_V
from .model import ModelError, write_params
from .table import tables

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
RTL = ["rtl/ladse_ctrl.sv", "rtl/ladse_cg.sv", "rtl/ladse_table.sv"]

UNIT_F = 2.1e-15          # one cap_cmim unit with its fringe
CPAR_F = 0.15e-12         # top-plate parasitic a side (est.: switch, wiring, comparator input), 7 %
SIGMA_LSB = 0.55          # comparator noise at the converter input: k takes every value
TEMP_K = 300.15
MODEL_SEED = 13

BENCHES = {
    "logic": {
        "top": "ladse_logic_tb",
        "files": ["rtl/tb/ladse_logic_tb.sv", "model/ladse_afe_model.sv"] + RTL,
        "figures": ("failures", "checks", "conversions"),
        "counts": ("checks", "conversions"),
    },
    "reset": {
        "top": "ladse_reset_tb",
        "files": ["rtl/tb/ladse_reset_tb.sv"] + RTL,
        "figures": ("unknown_outputs", "samples"),
        "counts": ("samples",),
    },
}


class BenchError(Exception):
    """The bench did not compile, did not run to its end, or printed a garbled figure."""


def afe_parameters(unit=UNIT_F, cpar=CPAR_F, sigma_lsb=SIGMA_LSB, vref=1.0, seed=MODEL_SEED):
    """The model's 33 parameters, nominal: no mismatch, offset, kick, memory or leak; kT/C on."""
    p = {}
    for side in ("p", "n"):
        for i in range(10):
            p[f"c_{side}{i}"] = unit * 2 ** i
        p[f"c_{side}d"] = unit
        p[f"cpar_{side}"] = cpar
    attenuation = 1024 * unit / (1024 * unit + cpar)
    p["sigma_v"] = sigma_lsb * vref / 512 * attenuation
    p.update(offset_v=0.0, kick_v=0.0, mem_v=0.0, temp_k=TEMP_K, lk_i0=0.0, lk_v=0.03, ktc=1, seed=seed)
    return p


def write_afe(path, params):
    """The model's parameter file, as the model bench writes it (every name once, checked)."""
    try:
        write_params(path, params)
    except ModelError as e:
        raise BenchError(str(e)) from e


def write_table(path, tabs=None):
    """The four tables, one line each, T[k] for k = 0 .. 15 in 1/8 LSB."""
    tabs = tables() if tabs is None else tabs
    if len(tabs) != 4 or any(len(t) != 16 for t in tabs):
        raise BenchError("the reference needs four tables of 16 entries")
    with open(path, "w") as f:
        for t in tabs:
            f.write(" ".join(str(int(v)) for v in t) + "\n")


def parse(text, bench):
    """The bench's figures from its log: each printed once as 'name = integer' before its last line."""
    spec = BENCHES[bench]
    end = f"{spec['top']}: end"
    lines = text.splitlines()
    ends = [i for i, line in enumerate(lines) if line.strip() == end]
    if len(ends) != 1:
        raise BenchError(f"the log has {len(ends)} lines '{end}', not one: the bench did not reach its end")
    figures = {}
    for name in spec["figures"]:
        found = [(i, m) for i, line in enumerate(lines)
                 for m in [re.fullmatch(rf"{name} = (\S*)\s*", line)] if m]
        if len(found) != 1:
            raise BenchError(f"the log prints {name} {len(found)} times, not once")
        i, m = found[0]
        if i > ends[0]:
            raise BenchError(f"{name} is printed after the bench's last line")
        if not re.fullmatch(r"\d+", m.group(1)):
            raise BenchError(f"{name} = {m.group(1)!r} is not a count")
        figures[name] = int(m.group(1))
    for name in spec["counts"]:
        if figures[name] == 0:
            raise BenchError(f"{name} = 0: the bench checked nothing")
    return figures


def run(bench, folder, root=ROOT, iverilog="iverilog", vvp="vvp"):
    """Compile and run one bench in folder; returns its figures."""
    spec = BENCHES[bench]
    os.makedirs(folder, exist_ok=True)
    vvp_file = os.path.join(folder, f"{bench}.vvp")
    plusargs = []
    if bench == "logic":
        afe, tab = os.path.join(folder, "afe.txt"), os.path.join(folder, "table.txt")
        write_afe(afe, afe_parameters())
        write_table(tab)
        # short paths, relative to the run folder where vvp runs
        plusargs = ["+afe=afe.txt", "+table=table.txt"]
    compile_cmd = [iverilog, "-g2012", "-s", spec["top"], "-o", vvp_file] + [os.path.join(root, f) for f in spec["files"]]
    run_cmd = [vvp, "-n", vvp_file] + plusargs
    for step, cmd, log in (("compile", compile_cmd, f"{bench}_compile.log"), ("run", run_cmd, f"{bench}.log")):
        log_path = os.path.join(folder, log)
        try:
            with open(log_path, "w") as out:
                rc = subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT, cwd=folder).returncode
        except OSError as e:
            raise BenchError(f"{step}: cannot start {cmd[0]}: {e}") from e
        if rc != 0:
            raise BenchError(f"{step} failed (exit {rc}); see {log_path}")
    with open(os.path.join(folder, f"{bench}.log"), encoding="utf-8", errors="replace") as f:
        return parse(f.read(), bench)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("bench", choices=sorted(BENCHES))
    ap.add_argument("--dir", help="the run folder (default: $SIGNOFF_DIR)")
    a = ap.parse_args(argv)
    folder = a.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic_bench: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = run(a.bench, os.path.abspath(folder),
                      iverilog=os.environ.get("IVERILOG", "iverilog"), vvp=os.environ.get("VVP", "vvp"))
    except BenchError as e:
        print(f"logic_bench {a.bench}: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
