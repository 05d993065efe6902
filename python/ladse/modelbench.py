"""The model, sndr and static command benches: block runs at the corner, then the model.

    python3 -m ladse.modelbench model|sndr|static

Run by signoff once a corner (and sample), with $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and
the corner's SIGNOFF_* values set. Prints `name = number`, notes as "note:" and CPU times as "cpu:";
any failure exits 1.
"""

import math
import os
import resource
import sys
from pathlib import Path

from . import deck, measure, sar
from .model import GROUPS, Model, ModelError, noise, noiseless, sndr

CELLS = ["ladse_bootsw", "ladse_cdac", "ladse_drv", "ladse_comp"]
NOISE_WANT = ["sigma_lsb", "atten"]
CDAC_WANT = [f"c_{s}{g}_ff" for s in "pn" for g in GROUPS]
KICK_WANT = ["thr_msb_mv", "thr_rev_mv", "kick_lsb"]
MEMORY_WANT = ["thr1_above_mv", "thr1_below_mv", "mem_shift_abs_mv", "drift_abs_mv", "wrong_decisions"]
LEAK_WANT = ["leak_top_at0_pa", "leak_top_at100mv_pa"]
LEAK_DV = 0.1               # V between bootsw_leak's two plate levels
STATIC_EXPECT = 6
SIGMA_SEL_STATIC = 1        # the transistor benches run with SIGMA_SEL = 01 (benches/ladse_tb.inc)


class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None or value == "":
        raise BenchError(f"SIGNOFF_{name} is not set: run under signoff (a command bench)")
    return value


def cpu_seconds():
    """User + system time of this process's finished children."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


class Runs:
    """The block decks of one bench run, each in its own folder of $SIGNOFF_DIR, CPU time noted."""

    def __init__(self):
        self.dir = Path(env("DIR"))
        self.cpu = []

    def block(self, bench, want, at_nominal=False, tag=None, nominal_devices=False):
        tag = tag or bench
        t0 = cpu_seconds()
        values = deck.run(Path("benches") / f"{bench}.sp", want, self.dir / tag, CELLS, at_nominal=at_nominal,
                          nominal_devices=nominal_devices)
        self.cpu.append((tag, cpu_seconds() - t0))
        return values

    def comp_noise(self, nominal_devices=False, rule=True):
        """(sigma at the corner, atten at the corner, sigma at 27 C and 1.2 V, or None without rule),
        LSB; with nominal_devices the comparator without the sample's mismatch."""
        here = self.block("comp_noise", NOISE_WANT, nominal_devices=nominal_devices)
        if not here["sigma_lsb"] > 0:
            raise BenchError(f"comp_noise gave sigma_lsb = {here['sigma_lsb']}")
        if not 0 < here["atten"] <= 1:
            raise BenchError(f"comp_noise gave atten = {here['atten']}")
        if not rule:
            return here["sigma_lsb"], here["atten"], None
        head = os.environ["SIGNOFF_HEADER"]
        if deck.header_text(head, True, nominal_devices) == deck.header_text(head, False, nominal_devices):
            print("note: the corner is 27 C and 1.2 V itself, so its comp_noise run is the 27 C figure")
            nominal = here
        else:
            nominal = self.block("comp_noise", NOISE_WANT, at_nominal=True, tag="comp_noise_27c",
                                 nominal_devices=nominal_devices)
            if not nominal["sigma_lsb"] > 0:
                raise BenchError(f"comp_noise at 27 C, 1.2 V gave sigma_lsb = {nominal['sigma_lsb']}")
        return here["sigma_lsb"], here["atten"], nominal["sigma_lsb"]

    def weights(self):
        c = self.block("cdac_weights", CDAC_WANT)
        out = {f"c_{s}{g}": c[f"c_{s}{g}_ff"] * 1e-15 for s in "pn" for g in GROUPS}
        bad = [n for n, v in out.items() if not v > 0]
        if bad:
            raise BenchError("cdac_weights gave a capacitance that is not positive: " + " ".join(bad))
        return out

    def kick(self):
        return self.block("comp_kick", KICK_WANT)

    def memory(self):
        return self.block("comp_memory", MEMORY_WANT)

    def leak(self):
        return self.block("bootsw_leak", LEAK_WANT)

    def report(self):
        for tag, s in self.cpu:
            print(f"cpu: {tag} {s:.1f} s")


def sigma_sel(sigma27, process):
    """SIGMA_SEL and whether its table holds the whole span, by production's rule."""
    sel, holds = sar.sigma_sel_for(sigma27, process)
    return int(sel), bool(holds)


def params(weights, atten, sigma_lsb, vref, kick_v, mem_v, temp_c, leak, seed=1):
    """The model's parameter set from the block figures (module docstring); leak is (lk_i0, lk_v)."""
    p = dict(weights)
    for s in "pn":
        c_array = sum(weights[f"c_{s}{g}"] for g in GROUPS)
        p[f"cpar_{s}"] = c_array * (1 / atten - 1)
    p.update(sigma_v=sigma_lsb * atten * vref / 512, offset_v=0.0, kick_v=kick_v, mem_v=mem_v,
             temp_k=temp_c + 273.15, lk_i0=leak[0], lk_v=leak[1], ktc=1, seed=seed)
    return p


def kick_v_from(kick, atten):
    """The model's kick_v (V at the comparator input) from comp_kick's thresholds (mV at the input)."""
    return atten * (kick["thr_msb_mv"] - kick["thr_rev_mv"]) * 1e-3


def mem_v_from(mem, atten):
    """The model's mem_v (V at the comparator input) from comp_memory's thresholds (mV at the input)."""
    return atten * (mem["thr1_above_mv"] - mem["thr1_below_mv"]) * 1e-3


def leak_from(leak):
    """(lk_i0 in A, lk_v in V) from bootsw_leak's current into a plate at 0 and 0.1 V (pA), the switch
    off with VCM on its other side: I = lk_i0 exp(-V / lk_v)."""
    i0, i1 = leak["leak_top_at0_pa"], leak["leak_top_at100mv_pa"]
    if not (i0 > i1 > 0):
        raise BenchError(f"bootsw_leak gave {i0} pA at 0 V and {i1} pA at 0.1 V: a leak into the plate "
                         "that falls with its voltage is needed")
    return i0 * 1e-12, LEAK_DV / math.log(i0 / i1)


def show(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def bench_model(runs, model):
    vref, temp = float(env("VREF")), float(env("TEMP"))
    sigma, atten, sigma27 = runs.comp_noise()
    sel, holds = sigma_sel(sigma27, env("PROCESS"))
    weights = runs.weights()
    kick = runs.kick()
    mem = runs.memory()
    kick_v, mem_v = kick_v_from(kick, atten), mem_v_from(mem, atten)
    leak = leak_from(runs.leak())
    p = params(weights, atten, sigma, vref, kick_v, mem_v, temp, leak)
    noise_lsb, gain_db, plain, points = noise(model, p, sel, vref, atten)
    for off, est, pl in points:
        print(f"note: offset {off:+.2f} LSB: estimated {est:.4f} LSB rms, plain {pl:.4f}")
    # the model bench runs no mismatch sample, so these are the nominal capacitors
    full, full_plain = sndr(model, p, sel, vref)
    show("noise_lsb", noise_lsb)
    show("noise_gain_db", gain_db)
    show("plain_noise_lsb", plain)
    show("sigma_lsb", sigma)
    show("sigma27_lsb", sigma27)
    show("sigma_sel", sel)
    show("rule_holds", int(holds))
    show("atten", atten)
    show("kick_v_uv", kick_v * 1e6)
    show("mem_v_uv", mem_v * 1e6)
    show("kick_lsb", kick["kick_lsb"])
    show("lk_i0_na", leak[0] * 1e9)
    show("lk_v_mv", leak[1] * 1e3)
    show("mem_shift_abs_mv", mem["mem_shift_abs_mv"])
    show("drift_abs_mv", mem["drift_abs_mv"])
    show("wrong_decisions", int(mem["wrong_decisions"]))
    show("sndr_full_db", full)
    show("plain_sndr_full_db", full_plain)


def bench_sndr(runs, model):
    vref, temp = float(env("VREF")), float(env("TEMP"))
    print("note: kick_v and mem_v are 0 here: comp_kick and comp_memory at each of 30 corner-samples would "
          "cost about 40 CPU-minutes of CI's budget; the model bench prints sndr_full_db with both in")
    # comp_noise's search assumes a comparator without offset (its input is 0.5 mV): under a sample's
    # mismatch it stops or reads another sigma, so it runs on the corner's nominal devices; the
    # sample's draws go into the capacitors
    sampled = bool(os.environ.get("SIGNOFF_SEED"))
    if sampled:
        print("note: comp_noise on the corner's nominal devices; cdac_weights with this sample's mismatch")
    sigma, atten, sigma27 = runs.comp_noise(nominal_devices=sampled)
    sel, _ = sigma_sel(sigma27, env("PROCESS"))
    p = params(runs.weights(), atten, sigma, vref, 0.0, 0.0, temp, leak_from(runs.leak()))
    est, plain = sndr(model, p, sel, vref)
    show("sndr_db", est)
    show("plain_sndr_db", plain)
    show("sigma_lsb", sigma)
    show("sigma_sel", sel)


def bench_static(runs, model):
    vref, vdd, temp = float(env("VREF")), float(env("VDD")), float(env("TEMP"))
    runs.block("static", [])
    data = measure.read_wrdata(runs.dir / "static" / "static.txt")
    fig, convs = measure.measure_static(data, vdd, vref, SIGMA_SEL_STATIC, STATIC_EXPECT)
    if len(convs) != STATIC_EXPECT:
        raise BenchError(f"{len(convs)} whole conversions, the static deck runs {STATIC_EXPECT}")
    sigma, atten, _ = runs.comp_noise(rule=False)
    weights = runs.weights()
    kick = runs.kick()
    kick_v = kick_v_from(kick, atten)
    leak = leak_from(runs.leak())
    p = noiseless(params(weights, atten, sigma, vref, kick_v, 0.0, temp, leak))
    raw_model, _ = model.convert(p, [c["src_v"] for c in convs], SIGMA_SEL_STATIC, vref)
    lsb = vref / 512
    diffs = []
    for c, rm in zip(convs, raw_model):
        em = measure.plain_error_lsb(int(rm), c["src_v"], lsb)
        et = measure.plain_error_lsb(c["raw"], c["src_v"], lsb)
        diffs.append(abs(em - et))
        print(f"note: input {c['src_v']:+.6f} V: transistors RAW {c['raw']}, model RAW {int(rm)}")
    for name, value in fig.items():
        show(name, value)
    show("model_diff_lsb", max(diffs))
    show("kick_lsb", kick["kick_lsb"])
    show("lk_i0_na", leak[0] * 1e9)
    show("lk_v_mv", leak[1] * 1e3)


BENCHES = {"model": bench_model, "sndr": bench_sndr, "static": bench_static}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print("usage: python3 -m ladse.modelbench model|sndr|static", file=sys.stderr)
        return 2
    try:
        runs = Runs()
        t0 = cpu_seconds()
        model = Model(runs.dir / "model", Path.cwd())
        BENCHES[argv[0]](runs, model)
        blocks = sum(s for _, s in runs.cpu)
        runs.cpu.append(("the model's compile and runs", cpu_seconds() - t0 - blocks))
        runs.report()
    except (BenchError, deck.DeckError, ModelError, measure.MeasureError, ValueError, OSError) as e:
        print(f"modelbench {argv[0]}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
