"""An ideal SAR with a noisy comparator and the residue estimator, for the table's noise map.

Equations (Ladse architecture, sections 1, 4 and 5), all in LSB:
    test code D puts its threshold at D - 512; code c's bin centre is c - 511.5
    each decision: one  <=>  vin + offset + n > D - 512,   n ~ N(0, sigma^2) drawn anew
    ten decisions from D = 512 give RAW; fifteen repeats at t = RAW | 1 give k ones
    DOUT = clamp(8 t + T[k], 0, 8191) in 1/8 LSB; plain output 8 RAW + 4
The noise figures are the rms of DOUT / 8 and of RAW + 0.5 over repeated conversions of one input.
"""

import math

import numpy as np

from . import DOUT_MAX, FRAC, REPEATS, SIGMAS
from .table import table


def convert(vin, sigma, tab, offset=0.0, rng=None, ktc=0.0):
    """Codes of conversions of the inputs vin (LSB, array), with kT/C of ktc LSB rms sampled once a
    conversion. Returns (raw, k, dout) as integer arrays."""
    rng = rng if rng is not None else np.random.default_rng(1)
    v = np.asarray(vin, dtype=float) + offset
    if ktc > 0:
        v = v + rng.normal(0.0, ktc, v.shape)
    code = np.zeros(v.shape, dtype=np.int64)
    for bit in range(9, -1, -1):
        test = code | (1 << bit)
        one = v + rng.normal(0.0, sigma, v.shape) > test - 512
        code = np.where(one, test, code)
    t = code | 1
    k = (v[..., None] + rng.normal(0.0, sigma, v.shape + (REPEATS,)) > (t - 512)[..., None]).sum(-1)
    dout = np.clip(FRAC * t + np.asarray(tab)[k], 0, DOUT_MAX)
    return code, k, dout


def zero_input_noise(sigma, tab, offset=0.0, conversions=20000, seed=1, ktc=0.0):
    """(estimated, plain) output noise rms in LSB at zero input with the comparator's offset."""
    raw, _, dout = convert(np.zeros(conversions), sigma, tab, offset, np.random.default_rng(seed), ktc)
    return float(np.std(dout / FRAC)), float(np.std(raw + 0.5))


def gain_db(estimated, plain):
    return 20 * math.log10(plain / estimated) if estimated > 0 else math.inf


def noise_map(sigmas, offsets, conversions=20000, seed=1, ktc=0.0):
    """For each table and actual sigma: the worst estimated noise and the worst gain over the offsets.

    Returns {sel: [(sigma, worst_noise, worst_gain_db), ...]}."""
    found = {}
    for sel, tsig in enumerate(SIGMAS):
        tab = table(tsig)
        rows = []
        for sigma in sigmas:
            noise, gain = [], []
            for off in offsets:
                est, plain = zero_input_noise(sigma, tab, off, conversions, seed, ktc)
                noise.append(est)
                gain.append(gain_db(est, plain))
            rows.append((float(sigma), max(noise), min(gain)))
        found[sel] = rows
    return found


NOISE_MAX_LSB = 0.40       # the specification's output-noise row
GAIN_MIN_DB = 5.0          # ... and its gain over plain SAR
# kT/C of the model: sqrt(2 k T / C) differential, C = 2.15 pF a side (1024 units of about 2.1 fF),
# at 300 K: 62 uV, referred to the input in LSB (VREF / 512 = 1.953 mV)
KTC_LSB = math.sqrt(2 * 1.380649e-23 * 300.0 / 2.15e-12) / (1.0 / 512)


def windows(found, noise_max=NOISE_MAX_LSB, gain_min=GAIN_MIN_DB):
    """For each table, the (lowest, highest) actual sigma of the map at which the worst noise and the
    worst gain over the offsets both pass, or None; the passing sigmas must be contiguous."""
    out = {}
    for sel, rows in found.items():
        ok = [s for s, noise, gain in sorted(rows) if noise <= noise_max and gain >= gain_min]
        if not ok:
            out[sel] = None
            continue
        grid = [s for s, _, _ in sorted(rows)]
        i, j = grid.index(ok[0]), grid.index(ok[-1])
        if grid[i:j + 1] != ok:
            raise ValueError(f"table {sel}: the passing sigmas are not contiguous: {ok}")
        out[sel] = (ok[0], ok[-1])
    return out


def best_table(wins, sigma27, cold, hot):
    """(sel, margin, holds) for sigma measured at 27 C, 1.2 V whose span over temperature and supply is
    sigma27 x cold .. sigma27 x hot: the table with the widest margin min(lo / w_lo, w_hi / hi) (a
    tie goes to the lower SIGMA_SEL); holds is False where no table's window holds the whole span, and
    the table is then the one that misses by the least."""
    lo, hi = sigma27 * cold, sigma27 * hot
    best = None
    for sel, w in sorted(wins.items()):
        if w is None:
            continue
        margin = min(lo / w[0], w[1] / hi)
        if best is None or margin > best[1]:
            best = (sel, margin)
    if best is None:
        raise ValueError("no table has a window")
    return best[0], best[1], best[1] >= 1.0


def sigma_sel_rule(wins, sigmas27, cold, hot):
    """SIGMA_SEL for each sigma at 27 C where a table holds the whole span, else None."""
    rule = []
    for s in sigmas27:
        sel, _, holds = best_table(wins, s, cold, hot)
        rule.append((s, sel if holds else None))
    return rule


def spans(points):
    """sigma's span against 27 C, 1.2 V for each process: {process: (lowest, highest) ratio} from
    points {(process, temp, vdd): sigma}, each process with its 27 C, 1.2 V point."""
    out = {}
    for proc in sorted({p for p, _, _ in points}):
        ref = points.get((proc, 27.0, 1.2))
        if ref is None or not ref > 0:
            raise ValueError(f"process {proc}: no sigma at 27 C, 1.2 V")
        ratios = [s / ref for (p, _, _), s in points.items() if p == proc]
        out[proc] = (min(ratios), max(ratios))
    return out


def read_points(path):
    """The sweep's figures: lines 'process temp vdd sigma_lsb' (# comments)."""
    points = {}
    with open(path) as f:
        for line in f:
            line = line.split("#")[0].strip()
            if not line:
                continue
            parts = line.split()
            if len(parts) != 4:
                raise ValueError(f"{path}: unreadable line {line!r}")
            points[(parts[0], float(parts[1]), float(parts[2]))] = float(parts[3])
    if not points:
        raise ValueError(f"{path}: no points")
    return points


def sigma_sel_for(sigma27, process):
    """SIGMA_SEL as production sets it: from the comparator's sigma at 27 C, 1.2 V (LSB, .noise
    estimate) of the part's process, by the committed rule (python/ladse/sigma_rule.py). Returns
    (sel, holds)."""
    from . import sigma_rule
    if process not in sigma_rule.SPANS:
        raise ValueError(f"no span for process {process!r}")
    cold, hot = sigma_rule.SPANS[process]
    sel, _, holds = best_table(sigma_rule.WINDOWS, sigma27, cold, hot)
    return sel, holds


def rule_module(wins, span, source):
    """The text of python/ladse/sigma_rule.py."""
    lines = ['"""The SIGMA_SEL rule\'s data. Generated by python/ladse/sar.py (PYTHONPATH=python python3 -m',
             f'ladse.sar --points {source} --rule python/ladse/sigma_rule.py): do not edit by hand."""', "",
             "# each table's window of actual sigma (LSB) where the worst noise over offsets of -1 .. +1 LSB",
             f"# is at most {NOISE_MAX_LSB} LSB and the gain at least {GAIN_MIN_DB} dB (ideal SAR with kT/C "
             f"{KTC_LSB:.3f} LSB, 0.01 LSB grid)",
             "WINDOWS = {"]
    lines += [f"    {sel}: {None if w is None else (w[0], w[1])}," for sel, w in sorted(wins.items())]
    lines += ["}", "", f"# sigma(T, V) / sigma(27 C, 1.2 V) over the points of {source}", "SPANS = {"]
    lines += [f"    {proc!r}: ({lo:.4f}, {hi:.4f})," for proc, (lo, hi) in sorted(span.items())]
    lines += ["}", ""]
    return "\n".join(lines)


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description="The estimator's noise map and the SIGMA_SEL rule it gives.")
    ap.add_argument("--conversions", type=int, default=20000)
    ap.add_argument("--points", required=True, help="the sweep's sigma at each process, temperature and supply")
    ap.add_argument("--rule", help="write the rule's data (python/ladse/sigma_rule.py) here")
    a = ap.parse_args(argv)
    sigmas = [round(0.30 + 0.01 * i, 2) for i in range(71)]
    offsets = [round(-1.0 + 0.25 * i, 2) for i in range(9)]
    found = noise_map(sigmas, offsets, a.conversions, ktc=KTC_LSB)
    print(f"# Generated by python/ladse/sar.py (PYTHONPATH=python python3 -m ladse.sar --points {a.points}):"
          " do not edit by hand")
    print(f"# worst over comparator offsets {offsets[0]} .. {offsets[-1]} LSB, {a.conversions} "
          f"conversions a point, seed 1 (ideal SAR with kT/C {KTC_LSB:.3f} LSB, zero input)")
    print("# table  sigma  noise_lsb  gain_db")
    for sel, rows in found.items():
        for s, noise, gain in rows:
            print(f"{SIGMAS[sel]:5.2f}  {s:5.2f}  {noise:9.3f}  {gain:7.2f}")
    wins = windows(found)
    for sel, w in wins.items():
        print(f"window of table {SIGMAS[sel]}: " + ("none" if w is None else f"{w[0]:.2f} .. {w[1]:.2f} LSB"))
    span = spans(read_points(a.points))
    for proc, (lo, hi) in span.items():
        print(f"# rule at process {proc}: sigma at 27 C, 1.2 V -> SIGMA_SEL, holding sigma x {lo:.3f} .. x {hi:.3f}"
              " (none: no table holds the span; the nearest is named)")
        for s in [round(0.30 + 0.01 * i, 2) for i in range(71)]:
            sel, margin, holds = best_table(wins, s, lo, hi)
            print(f"{proc} {s:4.2f} -> {sel if holds else 'none (' + str(sel) + ')'}  margin {margin:.3f}")
    if a.rule:
        with open(a.rule, "w") as out:
            out.write(rule_module(wins, span, a.points))


if __name__ == "__main__":
    main()
