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
