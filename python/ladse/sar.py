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


def convert(vin, sigma, tab, offset=0.0, rng=None):
    """Codes of conversions of the inputs vin (LSB, array). Returns (raw, k, dout) as integer arrays."""
    rng = rng if rng is not None else np.random.default_rng(1)
    v = np.asarray(vin, dtype=float) + offset
    code = np.zeros(v.shape, dtype=np.int64)
    for bit in range(9, -1, -1):
        test = code | (1 << bit)
        one = v + rng.normal(0.0, sigma, v.shape) > test - 512
        code = np.where(one, test, code)
    t = code | 1
    k = (v[..., None] + rng.normal(0.0, sigma, v.shape + (REPEATS,)) > (t - 512)[..., None]).sum(-1)
    dout = np.clip(FRAC * t + np.asarray(tab)[k], 0, DOUT_MAX)
    return code, k, dout


def zero_input_noise(sigma, tab, offset=0.0, conversions=20000, seed=1):
    """(estimated, plain) output noise rms in LSB at zero input with the comparator's offset."""
    raw, _, dout = convert(np.zeros(conversions), sigma, tab, offset, np.random.default_rng(seed))
    return float(np.std(dout / FRAC)), float(np.std(raw + 0.5))


def gain_db(estimated, plain):
    return 20 * math.log10(plain / estimated) if estimated > 0 else math.inf


def noise_map(sigmas, offsets, conversions=20000, seed=1):
    """For each table and actual sigma: the worst estimated noise and the worst gain over the offsets.

    Returns {sel: [(sigma, worst_noise, worst_gain_db), ...]}."""
    found = {}
    for sel, tsig in enumerate(SIGMAS):
        tab = table(tsig)
        rows = []
        for sigma in sigmas:
            noise, gain = [], []
            for off in offsets:
                est, plain = zero_input_noise(sigma, tab, off, conversions, seed)
                noise.append(est)
                gain.append(gain_db(est, plain))
            rows.append((float(sigma), max(noise), min(gain)))
        found[sel] = rows
    return found


NOISE_MAX_LSB = 0.40       # the specification's output-noise row
GAIN_MIN_DB = 5.0          # ... and its gain over plain SAR
# sigma over temperature against sigma at 27 C, the worst over the three processes at their corner
# supplies, from the comparator's .noise estimate (comp_noise, schematic, 2026-12-23:
# `signoff sim signoff/ladse.toml comp_noise --corner tt,slow_cold,fast_hot --at temp=-40,27,125`):
#   tt 1.2 V    0.430 / 0.539 / 0.676 LSB at -40 / 27 / 125 C
#   ss 1.08 V   0.471 / 0.595 / 0.755
#   ff 1.32 V   0.410 / 0.497 / 0.644
# cold: ss 0.471 / 0.595 = 0.792 (the lowest); hot: ff 0.644 / 0.497 = 1.296 (the highest)
SPREAD_COLD, SPREAD_HOT = 0.471 / 0.595, 0.644 / 0.497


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


def sigma_sel_rule(wins, sigmas27, cold=SPREAD_COLD, hot=SPREAD_HOT):
    """SIGMA_SEL for each sigma measured at 27 C: the table whose window holds sigma27 x cold and
    sigma27 x hot with the widest margin (as a ratio; a tie goes to the lower SIGMA_SEL), or None
    where no table holds both."""
    rule = []
    for s in sigmas27:
        lo, hi = s * cold, s * hot
        best = None
        for sel, w in sorted(wins.items()):
            if w is None or lo < w[0] or hi > w[1]:
                continue
            margin = min(lo / w[0], w[1] / hi)
            if best is None or margin > best[1]:
                best = (sel, margin)
        rule.append((s, None if best is None else best[0]))
    return rule


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description="The estimator's noise map and the SIGMA_SEL rule it gives.")
    ap.add_argument("--conversions", type=int, default=20000)
    a = ap.parse_args(argv)
    sigmas = [round(0.30 + 0.05 * i, 2) for i in range(15)]
    offsets = [round(-1.0 + 0.25 * i, 2) for i in range(9)]
    found = noise_map(sigmas, offsets, a.conversions)
    print(f"# worst over comparator offsets {offsets[0]} .. {offsets[-1]} LSB, {a.conversions} "
          "conversions a point, seed 1 (ideal SAR, zero input)")
    print("# table  sigma  noise_lsb  gain_db")
    for sel, rows in found.items():
        for s, noise, gain in rows:
            print(f"{SIGMAS[sel]:5.2f}  {s:5.2f}  {noise:9.3f}  {gain:7.2f}")
    wins = windows(found)
    for sel, w in wins.items():
        print(f"window of table {SIGMAS[sel]}: " + ("none" if w is None else f"{w[0]:.2f} .. {w[1]:.2f} LSB"))
    print(f"# rule: sigma at 27 C -> SIGMA_SEL, holding sigma x {SPREAD_COLD:.3f} .. x {SPREAD_HOT:.3f}")
    for s, sel in sigma_sel_rule(wins, [round(0.30 + 0.01 * i, 2) for i in range(71)]):
        print(f"{s:4.2f} -> {'none' if sel is None else sel}")


if __name__ == "__main__":
    main()
