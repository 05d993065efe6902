"""The datasheet's plots (docs/*.png), made by `make plots` from the model and the estimator map.

The model runs take their parameters from the parameter file that a model or sndr bench run wrote
(its run folder's first run*_afe.txt), so each plot names the bench run that set it.
"""

import argparse
import glob
import os

import numpy as np

from . import FRAC, SIGMAS
from .model import Model, noiseless, sine_inputs, SINE_CYCLES, sndr_db

NOISE_CONVERSIONS = 4000
RAMP_STEPS = 64            # inputs a code in the INL/DNL ramp
VREF = 1.0


def read_params(path):
    """The model's parameters from a bench run's parameter file ("name value" lines)."""
    params = {}
    with open(path) as f:
        for line in f:
            parts = line.split()
            if len(parts) != 2:
                raise ValueError(f"{path}: unreadable line {line!r}")
            params[parts[0]] = float(parts[1])
    for key in ("ktc", "seed"):
        params[key] = int(params[key])
    return params


def first_params(folder):
    found = sorted(glob.glob(os.path.join(folder, "**", "run1_afe.txt"), recursive=True))
    if not found:
        raise FileNotFoundError(f"no run1_afe.txt under {folder}")
    return found[0], read_params(found[0])


def read_map(path):
    """The map's rows (table sigma, actual sigma, worst noise, worst gain) from docs/estimator_map.txt."""
    rows = []
    with open(path) as f:
        for line in f:
            parts = line.split()
            if len(parts) == 4 and not line.startswith("#"):
                try:
                    rows.append([float(v) for v in parts])
                except ValueError:
                    continue
    if not rows:
        raise ValueError(f"{path}: no map rows")
    return rows


def transitions(raw, vin):
    """Code transition levels of a monotonic ramp: the first input at which each code > 0 appears."""
    levels = np.full(1024, np.nan)
    for code in range(1, 1024):
        hit = np.nonzero(raw >= code)[0]
        if len(hit):
            levels[code] = vin[hit[0]]
    return levels


def inl_dnl(levels, lsb):
    """DNL and INL (LSB) of codes 1..1022 from transition levels, end-point fit."""
    t = levels[1:1024]
    width = np.diff(t) / lsb
    dnl = width - 1.0
    ideal = t[0] + np.arange(len(t)) * (t[-1] - t[0]) / (len(t) - 1)
    inl = (t - ideal) / lsb
    return dnl, inl


def main(argv=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--model-run", required=True, help="a model bench run folder (tt)")
    ap.add_argument("--sndr-run", required=True, help="an sndr bench run folder (tt, one sample)")
    ap.add_argument("--map", default="docs/estimator_map.txt")
    ap.add_argument("--out", default="docs")
    ap.add_argument("--work", default="build/plots")
    ap.add_argument("--sel", type=int, required=True, help="SIGMA_SEL that the model bench picked")
    a = ap.parse_args(argv)
    model = Model(a.work)

    # ---- noise at zero input, plain against estimated
    src, p = first_params(a.model_run)
    p = dict(p, offset_v=0.0, seed=1)
    raw, dout = model.convert(p, np.zeros(NOISE_CONVERSIONS), a.sel, VREF)
    est, plain = dout / FRAC, raw + 0.5
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    bins = np.arange(-3, 3.01, 0.125)
    ax.hist(plain - plain.mean(), bins=bins, alpha=0.6, label=f"plain RAW + 1/2, {np.std(plain):.3f} LSB rms")
    ax.hist(est - est.mean(), bins=bins, alpha=0.6, label=f"estimated DOUT/8, {np.std(est):.3f} LSB rms")
    ax.set_xlabel("output about its mean (LSB)")
    ax.set_ylabel(f"conversions of {NOISE_CONVERSIONS}")
    ax.set_title("Zero input, model at tt (comparator offset 0)", fontsize=9)
    ax.legend(fontsize=7)
    fig.text(0.01, 0.01, f"parameters: {os.path.relpath(src)}", fontsize=5)
    fig.tight_layout()
    fig.savefig(os.path.join(a.out, "ladse_noise_hist.png"))
    plt.close(fig)

    # ---- -1 dBFS spectrum with one sample's capacitor draws
    src2, q = first_params(a.sndr_run)
    vin = sine_inputs(VREF)
    raw, dout = model.convert(q, vin, a.sel, VREF)
    x = dout / FRAC
    n = len(x)
    win = np.abs(np.fft.rfft(x - x.mean())) ** 2
    win_db = 10 * np.log10(win / win.max() + 1e-30)
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    ax.plot(np.arange(len(win)) / n * 200.0, win_db, lw=0.6)
    ax.set_xlabel("frequency (kHz), 200 kS/s")
    ax.set_ylabel("dB below the signal")
    ax.set_ylim(-130, 5)
    ax.set_title(f"-1 dBFS, {n} conversions, model at tt: SNDR {sndr_db(x, SINE_CYCLES):.1f} dB "
                 f"(plain {sndr_db(raw + 0.5, SINE_CYCLES):.1f})", fontsize=8)
    fig.text(0.01, 0.01, f"parameters: {os.path.relpath(src2)}", fontsize=5)
    fig.tight_layout()
    fig.savefig(os.path.join(a.out, "ladse_spectrum.png"))
    plt.close(fig)

    # ---- INL/DNL with the same draws, noise off, a ramp of RAMP_STEPS inputs a code
    lsb = VREF / 512
    ramp = np.arange(-512 * RAMP_STEPS, 512 * RAMP_STEPS) * lsb / RAMP_STEPS + lsb / (2 * RAMP_STEPS)
    raw, _ = model.convert(noiseless(q), ramp, a.sel, VREF)
    dnl, inl = inl_dnl(transitions(raw, ramp), lsb)
    fig, axs = plt.subplots(2, 1, figsize=(5, 3.6), dpi=100, sharex=True)
    axs[0].plot(np.arange(1, len(dnl) + 1), dnl, lw=0.5)
    axs[0].set_ylabel("DNL (LSB)")
    axs[1].plot(np.arange(1, len(inl) + 1), inl, lw=0.5)
    axs[1].set_ylabel("INL (LSB)")
    axs[1].set_xlabel("code")
    axs[0].set_title(f"Model, noise off, one sample's draws: DNL {np.nanmin(dnl):+.2f} / {np.nanmax(dnl):+.2f}, "
                     f"INL {np.nanmin(inl):+.2f} / {np.nanmax(inl):+.2f} LSB", fontsize=7)
    fig.text(0.01, 0.01, f"parameters: {os.path.relpath(src2)}", fontsize=5)
    fig.tight_layout()
    fig.savefig(os.path.join(a.out, "ladse_inl_dnl.png"))
    plt.close(fig)

    # ---- noise and gain against the comparator's sigma for the four tables (the estimator map)
    rows = np.array(read_map(a.map))
    fig, axs = plt.subplots(1, 2, figsize=(6.4, 3.0), dpi=100)
    for t in SIGMAS:
        m = rows[np.isclose(rows[:, 0], t)]
        axs[0].plot(m[:, 1], m[:, 2], lw=1, label=f"table {t}")
        axs[1].plot(m[:, 1], m[:, 3], lw=1, label=f"table {t}")
    axs[0].axhline(0.40, color="k", lw=0.5, ls="--")
    axs[1].axhline(5.0, color="k", lw=0.5, ls="--")
    axs[0].set_xlabel("comparator sigma (LSB)")
    axs[1].set_xlabel("comparator sigma (LSB)")
    axs[0].set_ylabel("worst noise (LSB rms)")
    axs[1].set_ylabel("worst gain (dB)")
    axs[0].legend(fontsize=6)
    fig.suptitle("Ideal SAR with kT/C, worst over offsets -1 .. +1 LSB (docs/estimator_map.txt)", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(a.out, "ladse_estimator_map.png"))
    plt.close(fig)


if __name__ == "__main__":
    main()
