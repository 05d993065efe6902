"""The real-number model (model/ladse_afe_model.sv around rtl/ladse_ctrl.sv) run from Python.

Offsets are in LSB added to the input, as in python/ladse/sar.py; figures come from DOUT / 8, with
the plain code RAW + 1/2 beside them.
"""

import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import DOUT_MAX, FRAC

GROUPS = [str(b) for b in range(10)] + ["d"]
PARAMS = ([f"c_p{g}" for g in GROUPS] + [f"c_n{g}" for g in GROUPS]
          + ["cpar_p", "cpar_n", "sigma_v", "offset_v", "kick_v", "mem_v", "temp_k", "lk_i0", "lk_v", "ktc",
             "seed"])
SOURCES = ["model/ladse_afe_model.sv", "model/ladse_model_tb.sv", "rtl/ladse_ctrl.sv", "rtl/ladse_cg.sv",
           "rtl/ladse_table.sv"]
OFFSETS_LSB = [round(-1.0 + 0.25 * i, 2) for i in range(9)]   # comparator offsets of the noise figure
NOISE_CONVERSIONS = 4000
SINE_N = 4096
SINE_CYCLES = 1031          # prime: every code of the sine's period is a different phase
SINE_DBFS = -1.0
UNIT_F = 2.13e-15           # one unit of ladse_cdac, nominal (only for ideal parameters)


class ModelError(Exception):
    """The model can't run, did not finish, or wrote something that is not its codes."""


def ideal_params(sigma_v, unit=UNIT_F, temp_k=300.0, seed=1):
    """Binary groups of equal units, no parasitic, no offset, kick, memory or leak, kT/C off."""
    p = {f"c_{s}{g}": unit * (1 if g == "d" else 2 ** int(g)) for s in "pn" for g in GROUPS}
    p.update(cpar_p=0.0, cpar_n=0.0, sigma_v=sigma_v, offset_v=0.0, kick_v=0.0, mem_v=0.0, temp_k=temp_k,
             lk_i0=0.0, lk_v=0.03, ktc=0, seed=seed)
    return p


def write_params(path, params):
    """The parameter file; every name of PARAMS once, each a finite number, capacitances positive."""
    missing = [n for n in PARAMS if n not in params]
    extra = [n for n in params if n not in PARAMS]
    if missing or extra:
        raise ModelError(f"parameters missing: {' '.join(missing) or '-'}; unknown: {' '.join(extra) or '-'}")
    lines = []
    for name in PARAMS:
        value = float(params[name])
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} = {value} is not finite")
        if name.startswith("c_") and value <= 0:
            raise ModelError(f"capacitance {name} = {value} is not positive")
        if (name == "lk_i0" and value < 0) or (name == "lk_v" and value <= 0):
            raise ModelError(f"leak {name} = {value}: lk_i0 must be at least 0 and lk_v above 0")
        if name in ("ktc", "seed"):
            lines.append(f"{name} {int(value)}")
        else:
            lines.append(f"{name} {value:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_codes(path, expect):
    """(raw, dout) integer arrays from the harness's output, exactly expect lines of 'raw dout'."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise ModelError(f"no model output {path}: {e}") from e
    raw, dout = [], []
    for i, line in enumerate(text.splitlines(), start=1):
        parts = line.split()
        if len(parts) != 2 or not all(p.isdigit() for p in parts):
            raise ModelError(f"{path}:{i}: not 'raw dout': {line!r}")
        r, d = int(parts[0]), int(parts[1])
        if r > 1023 or d > DOUT_MAX:
            raise ModelError(f"{path}:{i}: codes out of range: {line!r}")
        raw.append(r)
        dout.append(d)
    if len(raw) != expect:
        raise ModelError(f"{path}: {len(raw)} conversions, {expect} asked for")
    return np.array(raw), np.array(dout)


class Model:
    """The harness compiled once into folder; each convert() call a run of its own there."""

    def __init__(self, folder, root="."):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vvp = self.folder / "ladse_model.vvp"
        self.runs = 0
        if not shutil.which("iverilog") or not shutil.which("vvp"):
            raise ModelError("iverilog or vvp is not on the PATH")
        srcs = [str(Path(root) / s) for s in SOURCES]
        done = subprocess.run(["iverilog", "-g2012", "-o", str(self.vvp), *srcs], capture_output=True, text=True)
        if done.returncode != 0 or not self.vvp.is_file():
            raise ModelError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:400]}")

    def convert(self, params, vin_v, sel, vref):
        """Codes of the model converting the inputs vin_v (V, differential): (raw, dout)."""
        vin_v = np.asarray(vin_v, dtype=float)
        if vin_v.ndim != 1 or not len(vin_v) or not np.all(np.isfinite(vin_v)):
            raise ModelError("inputs must be a non-empty list of finite voltages")
        self.runs += 1
        tag = f"run{self.runs}"
        afe, vin, out = (self.folder / f"{tag}_{n}.txt" for n in ("afe", "vin", "out"))
        write_params(afe, params)
        vin.write_text("".join(f"{v:.9e}\n" for v in vin_v))
        out.unlink(missing_ok=True)
        # a guard against a harness that never ends, not a measure: about 1 ms a conversion is taken
        guard = 120 + 0.05 * len(vin_v)
        try:
            done = subprocess.run(["vvp", "-n", str(self.vvp), f"+afe={afe}", f"+sel={int(sel)}", f"+vref={vref:.9g}",
                                   f"+vin={vin}", f"+out={out}"], capture_output=True, text=True, timeout=guard)
        except subprocess.TimeoutExpired as e:
            raise ModelError(f"the model did not finish {len(vin_v)} conversions") from e
        said = done.stdout + done.stderr
        (self.folder / f"{tag}.log").write_text(said)
        if done.returncode != 0 or "FATAL" in said.upper() or "ERROR" in said.upper():
            raise ModelError(f"the model stopped (exit {done.returncode}): {said.strip()[-400:]}")
        return read_codes(out, len(vin_v))


def rms(x):
    x = np.asarray(x, dtype=float)
    return float(np.sqrt(np.mean((x - x.mean()) ** 2)))


def worst_noise(points):
    """From [(offset, estimated rms, plain rms), ...]: (worst estimated rms, worst gain in dB)."""
    if not points:
        raise ModelError("no noise points")
    for _, est, plain in points:
        if not (est > 0 and plain > 0):
            raise ModelError(f"an rms of zero ({est}, {plain}): the noise is off or the record is constant")
    return max(p[1] for p in points), min(20 * math.log10(p[2] / p[1]) for p in points)


def offset_v_for(offset_lsb, vref, atten):
    """The comparator threshold (V at its input) of an offset of offset_lsb added to the input."""
    return -offset_lsb * vref / 512 * atten


def noise(model, params, sel, vref, atten, offsets=OFFSETS_LSB, conversions=NOISE_CONVERSIONS, seed=1):
    """Zero-input noise at each comparator offset (LSB at the converter input); returns
    (noise_lsb, noise_gain_db, plain_noise_lsb at the worst estimated point, points)."""
    points = []
    for i, off in enumerate(offsets):
        p = dict(params, offset_v=offset_v_for(off, vref, atten), seed=seed + i)
        raw, dout = model.convert(p, np.zeros(conversions), sel, vref)
        points.append((off, rms(dout / FRAC), rms(raw + 0.5)))
    worst, gain = worst_noise(points)
    plain = next(p[2] for p in points if p[1] == worst)
    return worst, gain, plain, points


def sndr_db(x, cycles):
    """SNDR (dB) of a coherent record x with the signal in bin cycles: signal bins against every other
    bin but DC."""
    x = np.asarray(x, dtype=float)
    n = len(x)
    if n < 16 or not np.all(np.isfinite(x)):
        raise ModelError("a record of at least 16 finite values is needed")
    if not 0 < cycles < n / 2:
        raise ModelError(f"{cycles} cycles in {n} points is not below Nyquist")
    p = np.abs(np.fft.fft(x - x.mean())) ** 2
    sig = p[cycles] + p[n - cycles]
    rest = p[1:].sum() - sig
    if not sig > 0 or not rest > 0:
        raise ModelError("no signal or no noise in the record")
    return 10 * math.log10(sig / rest)


def is_prime(n):
    return n > 1 and all(n % d for d in range(2, int(math.isqrt(n)) + 1))


def sine_inputs(vref, n=SINE_N, cycles=SINE_CYCLES, dbfs=SINE_DBFS):
    """A coherent sine, one value a conversion: amplitude dbfs of the +-VREF differential full scale."""
    if n & (n - 1) or not is_prime(cycles) or not cycles < n / 2:
        raise ModelError(f"{n} conversions and {cycles} cycles: a power of 2 and a prime below n/2 are needed")
    amp = 10 ** (dbfs / 20) * vref
    return amp * np.sin(2 * np.pi * cycles * np.arange(n) / n)


def sndr(model, params, sel, vref, n=SINE_N, cycles=SINE_CYCLES, dbfs=SINE_DBFS):
    """(SNDR of DOUT / 8, SNDR of the plain code RAW + 1/2), dB."""
    raw, dout = model.convert(params, sine_inputs(vref, n, cycles, dbfs), sel, vref)
    return sndr_db(dout / FRAC, cycles), sndr_db(raw + 0.5, cycles)


def noiseless(params):
    """The parameters with every noise and the offset and memory off (static agreement)."""
    return dict(params, sigma_v=0.0, ktc=0, offset_v=0.0, mem_v=0.0)


def static_codes(model, params, vin_v, sel, vref):
    """RAW of the model at DC inputs (V) with its noise off."""
    raw, _ = model.convert(noiseless(params), vin_v, sel, vref)
    return raw


def root_dir():
    """The project's root: signoff starts commands there; tests may set LADSE_ROOT."""
    return Path(os.environ.get("LADSE_ROOT", os.getcwd()))
