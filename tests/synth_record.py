"""A synthetic bench record for the measurement tests: a clock, conversions with known held inputs,
k, RAW and DOUT, written as ngspice's wrdata would (header of names, one row a time point)."""

import numpy as np

VDD = 1.2
PERIOD = 156.25e-9
FIRST_EDGE = 50e-9
DT = 1e-9


def make(convs, t_end=None, delay_logic=0.3e-9, vsrc=None, faults=None):
    """convs: list of dicts with raw, dout, k, held (volts); conversion n starts at clock edge
    9 + 32 n. Returns {name: array} with time. The comparator's vectors (comparator()) follow CMP;
    faults maps (conversion, falling edge) to 'against' or 'unresolved'."""
    n_edges = 9 + 32 * len(convs) + 4
    t_end = t_end or FIRST_EDGE + n_edges * PERIOD
    t = np.arange(0.0, t_end, DT)
    edges = FIRST_EDGE + PERIOD * np.arange(n_edges)
    clk = np.zeros_like(t)
    for e in edges:
        clk[(t >= e) & (t < e + PERIOD / 2)] = VDD
    rec = {"time": t, "clk": clk}
    for name in ["tt", "ti", "cmp", "drdy", "vheld"] + [f"r{b}" for b in range(10)] + [f"o{b}" for b in range(13)]:
        rec[name] = np.zeros_like(t)
    rec["vsrc"] = vsrc(t) if vsrc else np.zeros_like(t)
    for n, c in enumerate(convs):
        e0 = 9 + 32 * n
        start, end = edges[e0] + delay_logic, edges[e0 + 32] + delay_logic
        rec["tt"][(t >= start) & (t < edges[e0 + 4] + delay_logic)] = VDD
        rec["ti"][(t >= start) & (t < edges[e0 + 5] + delay_logic)] = VDD
        rec["vheld"][(t >= start) & (t < end)] = c["held"]
        ones = [1] * c["k"] + [0] * (15 - c["k"])
        for j, one in enumerate(ones):        # the decision taken at rising edge 17 + j
            a, b = edges[e0 + 16 + j] + PERIOD / 2 + 5e-9, edges[e0 + 17 + j] + 5e-9
            rec["cmp"][(t >= a) & (t < b)] = VDD * one
        d0 = edges[e0 + 32] + delay_logic
        rec["drdy"][(t >= d0) & (t < d0 + PERIOD)] = VDD
        for b in range(10):
            rec[f"r{b}"][t >= d0] = VDD * ((c["raw"] >> b) & 1)
        for b in range(13):
            rec[f"o{b}"][t >= d0] = VDD * ((c["dout"] >> b) & 1)
    comparator(rec, edges, len(convs), faults or {})
    return rec


def comparator(rec, edges, n_convs, faults, dpdn=10e-3):
    """DP, DN, XP, XN, OUTP, OUTN of every evaluation (falling edges 6 .. 30 of each conversion): the
    decision is the CMP level just before the next rising edge; the latch starts 2 ns after the
    falling edge, its winner ramps to VDD over 2 ns; DP - DN is +-dpdn for a one / zero. A fault
    'against' turns DP - DN the wrong way; 'unresolved' keeps both latch nodes and outputs low."""
    t = rec["time"]
    for name in ("cdp", "cdn", "cxp", "cxn", "coutp", "coutn"):
        rec[name] = np.zeros_like(t)
    rec["cdp"][:] = rec["cdn"][:] = VDD
    for m in range(n_convs):
        e0 = 9 + 32 * m
        for n in range(6, 31):
            fall, rise = edges[e0 + n] + PERIOD / 2, edges[e0 + n + 1]
            one = np.interp(rise - 2e-9, t, rec["cmp"]) > VDD / 2
            fault = faults.get((m, n))
            w = (t >= fall) & (t < rise)
            sign = (1 if one else -1) * (-1 if fault == "against" else 1)
            rec["cdp"][w] = 0.6 + sign * dpdn / 2
            rec["cdn"][w] = 0.6 - sign * dpdn / 2
            if fault == "unresolved":
                continue
            ramp = np.clip((t - fall - 2e-9) / 2e-9, 0, 1) * VDD
            rec["cxp" if one else "cxn"][w] = ramp[w]
            rec["coutp" if one else "coutn"][w & (t >= fall + 4e-9)] = VDD


def write(rec, path, names=None):
    names = names or list(rec)
    with open(path, "w", encoding="ascii") as f:
        f.write(" ".join(n if n == "time" else f"v({n})" if n in ("clk",) else n for n in names) + "\n")
        cols = np.column_stack([rec[n] for n in names])
        for row in cols:
            f.write(" ".join(f"{x:.9e}" for x in row) + "\n")
