#!/usr/bin/env python3
"""Capacitance on DP and DN of the extracted comparator, by neighbour and by source.

    python3 sweeps/comp_cd/dcap.py [build/extracted/ladse_comp.spice] [--corner tt,slow_cold,fast_hot]
                                   [--vd V] [--work build/comp_cd]

Wire: Magic's coupling capacitors (Cw) from DP or DN to each other net, as extracted. Devices: the
cell flattened into an ngspice deck at each corner with DP and DN held at VD (default comp_noise's
mid-window level), CLK high (integration: tail on, precharge off), INP = INN = 0.5 V, VREF 1.0 V,
PD low; an AC run at
1 MHz gives each D's common-mode capacitance (both driven: comp_noise's C_D), and each device's
part is the fall when its terminal on D moves to a quiet copy of D (same DC, no AC); its junction
part the fall when its D junction's area and perimeter are made negligible. The wire part is the
whole less a run with Magic's capacitors dropped. Outside CI; ngspice on one thread, no random draws.
"""
import argparse
import os
import re
import subprocess
import sys

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "ngspice", "models")
OSDI = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
CORNERS = {  # as signoff's run.sp headers for ladse.toml: process, vdd, temperature, res/cap
    "tt": ("mos_tt", 1.2, 27, "res_typ", "cap_typ"),
    "slow_cold": ("mos_ss", 1.08, -40, "res_wcs", "cap_wcs"),
    "fast_hot": ("mos_ff", 1.32, 125, "res_bcs", "cap_bcs"),
}
D = ("dp", "dn")


def parse(path):
    """devices (name, d, g, s, b, model, params) and wire caps {(a, b): F} of the extracted cell"""
    devs, caps, ports = [], {}, None
    with open(path) as f:
        for line in f:
            t = line.split()
            if not t or t[0].startswith("*"):
                continue
            if t[0] == ".subckt":
                ports = t[2:]
            elif t[0][0] in "Xx" and len(t) >= 6:
                p = dict(kv.split("=", 1) for kv in t[6:] if "=" in kv)
                devs.append((t[0], t[1], t[2], t[3], t[4], t[5], p))
            elif t[0].startswith("Cw"):
                a, b = t[1], t[2]
                caps[tuple(sorted((a, b)))] = caps.get(tuple(sorted((a, b))), 0.0) + float(t[3])
    if ports is None or not devs:
        sys.exit("dcap: no subcircuit with devices in %s" % path)
    return ports, devs, caps


def wires(caps, net):
    """{other net: F} of one D"""
    out = {}
    for (a, b), c in caps.items():
        if net in (a, b):
            out[b if a == net else a] = c
    return out


VD_MID = {"tt": 0.94, "slow_cold": 0.88, "fast_hot": 1.00}  # comp_noise's vd_mid, baseline


def flat(netlist_lines, ports, drop_wires=False, moved=(), nojunction=()):
    """the cell's body at top level (ports as the bench's nets), with Magic's wires dropped, some
    device terminals on D moved to a quiet copy of D (dpq, dnq: same DC, no AC), or some devices'
    D junctions made negligible"""
    top = {"INP": "inp", "INN": "inn", "CLK": "clk", "OUTP": "outp", "OUTN": "outn",
           "VDD": "vdd", "VSS": "0", "VREF": "vref", "PD": "0"}
    out = []
    for line in netlist_lines:
        t = line.split()
        if not t or t[0].startswith("*") or t[0] in (".subckt", ".ends"):
            continue
        if t[0].startswith("Cw"):
            if drop_wires:
                continue
            t[1:3] = [top.get(n, n) for n in t[1:3]]
        elif t[0][0] in "Xx":
            name = t[0]
            nets = [top.get(n, n) for n in t[1:5]]
            for i, n in enumerate(nets):
                if n in D and (name, i) in moved:
                    nets[i] = n + "q"
            t[1:5] = nets
            if name in nojunction:
                for i, k, kp in ((0, "ad", "pd"), (2, "as", "ps")):
                    if t[1 + i] in D:
                        t = [("%s=1e-18" % k) if x.startswith(k + "=") else
                             ("%s=1e-9" % kp) if x.startswith(kp + "=") else x for x in t]
        out.append(" ".join(t))
    return out


def ac_deck(body, corner, vd):
    proc, vdd, temp, res, cap = CORNERS[corner]
    lines = [
        "* dcap %s" % corner,
        ".lib %s/cornerMOSlv.lib %s" % (MODELS, proc),
        ".lib %s/cornerRES.lib %s" % (MODELS, res),
        ".lib %s/cornerCAP.lib %s" % (MODELS, cap),
        ".temp %g" % temp,
        "VDD vdd 0 %g" % vdd,
        "VRF vref 0 1.0",
        "VCK clk 0 %g" % vdd,
        "VIP inp 0 0.5",
        "VIN inn 0 0.5",
        "VDP dp 0 DC %g AC 1" % vd,
        "VDN dn 0 DC %g AC 1" % vd,
        "VDPQ dpq 0 %g" % vd,
        "VDNQ dnq 0 %g" % vd,
    ] + body + [
        ".control",
        "set num_threads=1",
        "op",
        "ac lin 1 1e6 1e6",
        "let cmp = -imag(i(vdp))/(2*pi*1e6)",
        "let cmn = -imag(i(vdn))/(2*pi*1e6)",
        "print cmp cmn",
        "alter vdn ac = 0",
        "ac lin 1 1e6 1e6",
        "let cdp = -imag(i(vdp))/(2*pi*1e6)",
        "let cdpdn = imag(i(vdn))/(2*pi*1e6)",
        "print cdp cdpdn",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(body, corner, vd, work, tag):
    """common-mode C of DP and DN, DP's C with DN quiet, and DP-DN, in F"""
    os.makedirs(work, exist_ok=True)
    sp = os.path.join(work, "dcap_%s_%s.sp" % (corner, tag))
    with open(sp, "w") as f:
        f.write(ac_deck(body, corner, vd))
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write("set ng_nomodcheck\nset num_threads=1\nosdi %s/psp103.osdi\n" % OSDI)
    r = subprocess.run(["ngspice", "-b", os.path.basename(sp)], cwd=work, capture_output=True,
                       text=True, timeout=300)
    log = r.stdout + r.stderr
    with open(sp[:-3] + ".log", "w") as f:
        f.write(log)
    if r.returncode != 0 or re.search(r"error|singular|no convergence", log, re.I):
        sys.exit("dcap: ngspice failed at %s, %s (see %s)" % (corner, tag, sp[:-3] + ".log"))
    vals = {}
    for m in re.finditer(r"^(\S+)\s*=\s*([-+0-9.eE]+)", r.stdout, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    for k in ("cmp", "cmn", "cdp", "cdpdn"):
        if k not in vals:
            sys.exit("dcap: %s not printed at %s, %s" % (k, corner, tag))
    return vals


def role(dev):
    name, d, g, s, b, model, p = dev
    if g in D:
        return "sensing MR3/MR4 (gate)"
    if "pmos" in model and g == "clkd":
        return "precharge MR1/MR2"
    if p.get("l") == "6u":
        return "input pair XM1/XM2"
    return "other " + name


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", nargs="?", default="build/extracted/ladse_comp.spice")
    ap.add_argument("--corner", default="tt,slow_cold,fast_hot")
    ap.add_argument("--vd", type=float, default=None, help="D's DC level (default: comp_noise's "
                    "mid-window level of the baseline at each corner)")
    ap.add_argument("--work", default="build/comp_cd")
    a = ap.parse_args()
    ports, devs, caps = parse(a.netlist)
    with open(a.netlist) as f:
        lines = f.read().splitlines()
    af = 1e18
    print("# %s" % a.netlist)
    print("## wire (aF, Magic's coupling capacitors), by neighbour")
    wp, wn = wires(caps, "dp"), wires(caps, "dn")
    mirror = {"dn": "dp", "dp": "dn", "xn": "xp", "xp": "xn", "INP": "INN", "INN": "INP",
              "yn": "yp", "yp": "yn", "OUTP": "OUTN", "OUTN": "OUTP"}
    rows = sorted(set(wp) | set(mirror.get(n, n) for n in wn), key=lambda n: -wp.get(n, 0))
    print("| DP to | aF | DN to | aF |")
    print("|---|---|---|---|")
    for n in rows:
        m = mirror.get(n, n)
        print("| %s | %.1f | %s | %.1f |" % (n, wp.get(n, 0) * af, m, wn.get(m, 0) * af))
    tp, tn = sum(wp.values()), sum(wn.values())
    gp, gn = tp - wp.get("dn", 0), tn - wn.get("dp", 0)
    print("| all | %.1f | all | %.1f |" % (tp * af, tn * af))
    print("| all but DN | %.1f | all but DP | %.1f |" % (gp * af, gn * af))
    print("## devices with a terminal on D (extracted geometry)")
    on_d = []
    for dev in devs:
        name, d, g, s, b, model, p = dev
        for i, (term, what) in enumerate(((d, "d"), (g, "g"), (s, "s"))):
            if term in D:
                idx = {"d": 0, "g": 1, "s": 2}[what]
                on_d.append((dev, idx, term))
                geo = ""
                if what != "g":
                    k, kp = ("ad", "pd") if what == "d" else ("as", "ps")
                    geo = " %s=%s %s=%s" % (k, p.get(k), kp, p.get(kp))
                print("- %s: %s %s w=%s l=%s, %s on %s%s" % (role(dev), name, model, p.get("w"),
                                                           p.get("l"), what, term.upper(), geo))
    for corner in a.corner.split(","):
        vd = a.vd if a.vd is not None else VD_MID[corner]
        full = run(flat(lines, ports), corner, vd, a.work, "full")
        bare = run(flat(lines, ports, drop_wires=True), corner, vd, a.work, "nowire")
        print("## %s: D at %.2f V, CLK high, INP = INN = 0.5 V; AC at 1 MHz (aF)" % (corner, vd))
        print("| part | DP | DN |")
        print("|---|---|---|")
        parts = {}
        for dev, idx, term in on_d:
            r = role(dev)
            tag = "%s_%d" % (dev[0], idx)
            mv = run(flat(lines, ports, moved=[(dev[0], idx)]), corner, vd, a.work, "mv_" + tag)
            key = "cmp" if term == "dp" else "cmn"
            parts.setdefault(r, {"dp": 0.0, "dn": 0.0})[term] += full[key] - mv[key]
            if idx != 1:
                nj = run(flat(lines, ports, nojunction=[dev[0]]), corner, vd, a.work, "nj_" + tag)
                jr = r + ": of which junction"
                parts.setdefault(jr, {"dp": 0.0, "dn": 0.0})[term] += full[key] - nj[key]
        for r in sorted(parts):
            print("| %s | %.1f | %.1f |" % (r, parts[r]["dp"] * af, parts[r]["dn"] * af))
        print("| devices, all (no wires) | %.1f | %.1f |" % (bare["cmp"] * af, bare["cmn"] * af))
        print("| wire, all but the other D (netlist) | %.1f | %.1f |" % (gp * af, gn * af))
        print("| wire (AC: whole less no wires) | %.1f | %.1f |"
              % ((full["cmp"] - bare["cmp"]) * af, (full["cmn"] - bare["cmn"]) * af))
        print("| whole, common mode (C_D) | %.1f | %.1f |" % (full["cmp"] * af, full["cmn"] * af))
        print("| DP alone driven; DP to DN | %.1f | %.1f |" % (full["cdp"] * af, full["cdpdn"] * af))


if __name__ == "__main__":
    main()
