"""Top-plate charge trace of one static conversion, and its ablations

    python3 sweeps/v7_leak/ablate.py RUN_SP CODE VARIANT[,VARIANT...] OUT

RUN_SP is the static bench's composed deck from a `signoff sim signoff/ladse.toml static --corner C
--out DIR` run folder (DIR/spec/static/C/static/run.sp); SPICE_USERINIT_DIR must be that run's
spice folder. Each variant is a scratch copy of the deck converting CODE once (its bin centre, DC),
with sense sources on the top plates' switches and the comparator's inputs, run in OUT/VARIANT.
Prints RAW, the residue at each search decision, the top plates' lowest voltages and the charge each
sense source carried into the top plates, and exits 1 when a run fails.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))
from ladse import measure  # noqa: E402

TSTOP_NS = 5750            # the first conversion's DRDY and code read, with margin
SENSE = [("stn", "top N's switch"), ("stp", "top P's switch"), ("cpn", "comparator + (top N)"),
         ("cpp", "comparator - (top P)")]

# variants: each a list of (pattern, replacement) on the composed deck
CUT = ".model v7cut sw vt=0.3 vh=0.05 ron=1 roff=1e18\n"
VARIANTS = {
    # sense sources only
    "base": [],
    # an ideal switch in series with each top-plate switch, open once its gate falls below 0.3 V
    # (after the transistor has sampled): the transistor's hold leakage never reaches the plate
    "cut_top": [(r"(?m)^(XSTP VCM )topp_s( vgtp .*)$", r"\1topp_x\2\nSCTP topp_x topp_s vgtp 0 v7cut"),
                (r"(?m)^(XSTN VCM )topn_s( vgtn .*)$", r"\1topn_x\2\nSCTN topn_x topn_s vgtn 0 v7cut\n" + CUT)],
    # the shunt that makes the operating point solvable, 100 times weaker
    "rshunt14": [(r"rshunt=1e12", "rshunt=1e14")],
    # the reference without its 50 Ohm source resistance
    "vref_ideal": [(r"(?m)^RREF vrefs vref 50$", "RREF vrefs vref 1m")],
}
VARIANTS["cut_rshunt14"] = VARIANTS["cut_top"] + VARIANTS["rshunt14"]


class AblateError(Exception):
    pass


def sub1(text, pattern, repl):
    new, n = re.subn(pattern, repl, text)
    if n != 1:
        raise AblateError(f"pattern {pattern!r} matched {n} times, one needed")
    return new


def compose(text, code, variant):
    """The scratch deck: one conversion of CODE, sense sources in, the variant's edits."""
    vp = f"{{vref/2 + ({code} - 511.5)*vref/1024}}"
    vn = f"{{vref/2 - ({code} - 511.5)*vref/1024}}"
    text = sub1(text, r"(?m)^VSRCP srcp 0 PWL\(.*\)$", f"VSRCP srcp 0 DC {vp}")
    text = sub1(text, r"(?m)^VSRCN srcn 0 PWL\(.*\)$", f"VSRCN srcn 0 DC {vn}")
    # sense: the switches' outputs and the comparator's inputs through 0 V sources
    text = sub1(text, r"(?m)^(XSTP VCM )topp( vgtp .*)$", r"\1topp_s\2\nVSTP topp_s topp 0")
    text = sub1(text, r"(?m)^(XSTN VCM )topn( vgtn .*)$", r"\1topn_s\2\nVSTN topn_s topn 0")
    text = sub1(text, r"(?m)^XCMP topn topp (cclk .*)$", r"XCMP topn_c topp_c \1\nVCPN topn topn_c 0\nVCPP topp topp_c 0")
    for pattern, repl in VARIANTS[variant]:
        text = sub1(text, pattern, repl)
    text = sub1(text, r"(?m)^tran 5n 30\.6u$", f"tran 5n {TSTOP_NS}n")
    saves = " ".join(f"v.xdut.v{s}#branch" for s, _ in SENSE)
    text = sub1(text, r"(?m)^(save clk tt ti cmp drdy .*)$", rf"\1 {saves} cen en")
    lets = "\n".join(f"let i_{s} = i(v.xdut.v{s})" for s, _ in SENSE)
    names = " ".join(f"i_{s}" for s, _ in SENSE)
    text = sub1(text, r"(?m)^(wrdata static\.txt .*)$",
                f"let vtopp = v(xdut.topp)\nlet vtopn = v(xdut.topn)\n{lets}\n"
                rf"\1 vtopp vtopn cen en {names}")
    return text


def run(deck_text, folder, cosim):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text)
    link = folder / "cosim84"
    link.unlink(missing_ok=True)
    link.symlink_to(cosim)
    with open(folder / "run.log", "w") as log:
        r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text()
    if r.returncode != 0 or re.search(r"(?im)^\s*error\b|timestep too small|interrupted due to error", text):
        raise AblateError(f"{folder}: ngspice failed (exit {r.returncode}); see run.log")


def charge_between(t, i, t0, t1):
    """The charge a current carried from t0 to t1 (trapezoids on the record's own points), C."""
    m = (t >= t0) & (t <= t1)
    tt, ii = t[m], i[m]
    return float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)))


def analyse(folder, vdd, vref, atten, c_array):
    data = measure.read_wrdata(folder / "static.txt")
    convs = [c for c in measure.conversions(data, vdd) if not c["cut"]]
    if len(convs) != 1:
        raise AblateError(f"{folder}: {len(convs)} whole conversions, one expected")
    c = convs[0]
    t = data["time"]
    lsb = vref / 512
    edges = c["edges"]
    t_hold = c["t_sample"]
    # the search decisions: the comparator evaluates in the low half of cycles 6 .. 15; its decision
    # is taken at the rising edges 7 .. 16; read the plates 2 ns before each
    out = {"raw": c["raw"], "k": c["k"], "held_lsb": c["held_v"] / lsb, "src_lsb": c["src_v"] / lsb}
    res = []
    for n in range(7, 17):
        tr = edges[n] - measure.EDGE_GUARD_S
        d = np.interp(tr, t, data["vtopn"]) - np.interp(tr, t, data["vtopp"])
        res.append(d / atten / lsb)
    out["residues_lsb"] = res
    # end in the comparator's reset after the LSB decision (CLK high: edge 16 + 60 ns), as at the
    # start, so its inputs' capacitive charge cancels and the leakage stays
    t_end = edges[16] + 60e-9
    # settle the plates' charge 1 ns after TRK_TOP falls (the switch's own injection is then done)
    t0 = t_hold + 1e-9
    for s, _ in SENSE:
        out[f"q_{s}_fc"] = charge_between(t, data[f"i_{s}"], t0, t_end) * 1e15
    # net differential charge into (top N - top P) from the switches; the comparator's currents
    # leave the plates, so they count with the other sign
    q_diff = (out["q_stn_fc"] - out["q_stp_fc"]) - (out["q_cpn_fc"] - out["q_cpp_fc"])
    out["q_diff_fc"] = q_diff
    out["q_diff_lsb"] = q_diff * 1e-15 / c_array / lsb
    m = (t >= t0) & (t <= t_end)
    out["min_topn_v"] = float(np.min(data["vtopn"][m]))
    out["min_topp_v"] = float(np.min(data["vtopp"][m]))
    return out


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    run_sp, code, variants, out = Path(argv[0]), int(argv[1]), argv[2].split(","), Path(argv[3])
    try:
        text = run_sp.read_text()
        head = (run_sp.parent.parent / "header.spice").read_text()
        vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", head).group(1))
        vref = float(re.search(r"(?m)^\.param vref=(\S+)", head).group(1))
        atten = float(re.search(r"(?m)^atten = (\S+)", (run_sp.parent.parent / "comp_noise" / "run.log")
                                .read_text()).group(1))
        wlog = (run_sp.parent.parent / "cdac_weights" / "run.log").read_text()
        c_p = sum(float(v) for v in re.findall(r"(?m)^c_p\w+_ff = (\S+)", wlog)) * 1e-15
        cosim = (run_sp.parent / "cosim84").resolve()
        for v in variants:
            if v not in VARIANTS:
                raise AblateError(f"unknown variant {v}; known: {', '.join(VARIANTS)}")
        for v in variants:
            folder = out / f"{code}_{v}"
            run(compose(text, code, v), folder, cosim)
            r = analyse(folder, vdd, vref, atten, c_p)
            print(f"{code} {v}: RAW {r['raw']} k {r['k']}, held {r['held_lsb'] + 511.5:.3f} "
                  f"(source {r['src_lsb'] + 511.5:.3f}) codes")
            print("  residues at decisions 1..10 (LSB, input-referred, atten %.4f): %s"
                  % (atten, " ".join(f"{x:+.3f}" for x in r["residues_lsb"])))
            print("  charge in after hold to the LSB decision (fC): " + ", ".join(
                f"{name} {r['q_' + s + '_fc']:+.3f}" for s, name in SENSE))
            print(f"  differential (N - P) {r['q_diff_fc']:+.3f} fC = {r['q_diff_lsb']:+.3f} LSB "
                  f"(C_array {c_p * 1e15:.0f} fF); lowest top N {r['min_topn_v']:.4f} V, top P {r['min_topp_v']:.4f} V")
    except (AblateError, measure.MeasureError, OSError, AttributeError, ValueError) as e:
        print(f"ablate: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
