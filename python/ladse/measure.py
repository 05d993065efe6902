"""Measurements of the whole-converter benches (convert, static, wakeup), from an ngspice wrdata file.

The file is written with `set wr_singlescale` and `set wr_vecnames`. Vectors read, by name:

    clk          the clock pin
    tt, ti       TRK_TOP and TRK_IN at the logic's output
    cmp          CMP at the logic's input
    drdy         DRDY
    r9 .. r0     RAW[9:0]
    o12 .. o0    DOUT[12:0]
    vheld        the differential voltage held on the arrays, (V_botP - V_topP) - (V_botN - V_topN)
    vsrc         the differential source voltage, before the source resistors
    pd           the PD pin (wakeup only)
    cdp, cdn     the comparator's stage-1 outputs DP and DN
    cxp, cxn     its latch nodes XP and XN
    coutp, coutn its outputs OUTP and OUTN

A conversion starts at the rising edge on which TRK_TOP rises. CMP is read 2 ns before each edge,
the held input 2 ns after TRK_TOP falls, RAW and DOUT 20 ns after DRDY rises. The rows judge the
plain code RAW + 1/2; bad_decisions and repeat_misses must be 0 (docs/datasheet.md, Bench methods).
"""

import argparse
import os
import sys

import numpy as np

from . import DOUT_MAX, FRAC
from .table import tables

EDGE_GUARD_S = 2e-9        # read CMP this long before the edge that takes it
HELD_AFTER_S = 2e-9        # read the held input this long after TRK_TOP falls
CODE_READ_S = 20e-9        # read RAW and DOUT this long after DRDY rises
SAMPLE_DELAY_MAX_S = 20e-9  # the widest tracking lag fitted between source and held input
TRIGGER_SPLIT_V = 5e-3     # the latch trigger: |XP - XN| rises through this for the last time
RESIDUE_MIN_LSB = 0.1      # repeats are held to the LSB decision where the residue exceeds this
COMPARATOR_VECTORS = ("cdp", "cdn", "cxp", "cxn", "coutp", "coutn")


class MeasureError(Exception):
    """The record can't be measured: a missing vector, a garbled line, too few conversions."""


def read_lines(path):
    """The non-blank lines of a text file, each split into fields."""
    try:
        with open(path, encoding="ascii") as f:
            return [ln.split() for ln in f if ln.strip()]
    except (OSError, UnicodeDecodeError) as e:
        raise MeasureError(f"cannot read {path}: {e}") from e


def parse_wrdata(names, lines, path, first=2):
    """{name: array} from a wrdata header and its rows (line numbers from first, for messages); names
    lower-cased, v(x) taken as x."""
    rows = []
    for i, ln in enumerate(lines, start=first):
        if len(ln) != len(names):
            raise MeasureError(f"{path}:{i}: {len(ln)} fields, header has {len(names)}")
        try:
            rows.append([float(x) for x in ln])
        except ValueError as e:
            raise MeasureError(f"{path}:{i}: {e}") from e
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    out = {}
    for j, name in enumerate(names):
        key = name.lower()
        if key.startswith("v(") and key.endswith(")"):
            key = key[2:-1]
        out[key] = data[:, j]
    if "time" not in out:
        raise MeasureError(f"{path}: no time column")
    if np.any(np.diff(out["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return out


def read_wrdata(path):
    """Read an ngspice wrdata file with a header of names; return {name: array}."""
    lines = read_lines(path)
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data rows")
    return parse_wrdata(lines[0], lines[1:], path)


def place(path):
    """A bench's file: relative to $SIGNOFF_DIR when that is set."""
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.environ["SIGNOFF_DIR"], path)
    return path


def print_figures(fig):
    for name, value in fig.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def need(data, *names):
    missing = [n for n in names if n not in data]
    if missing:
        raise MeasureError("missing vectors: " + " ".join(missing))


def crossings(t, v, level, rising=True):
    """Times at which v crosses level (rising or falling), interpolated linearly."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-a[idx]) / (b[idx] - a[idx])


def word(data, prefix, width, times, vdd):
    """The unsigned value of the bits PREFIX{width-1} .. PREFIX0 read at each of times."""
    t = data["time"]
    value = np.zeros(len(times), dtype=int)
    for b in range(width):
        bit = np.interp(times, t, data[f"{prefix}{b}"]) > vdd / 2
        value += bit.astype(int) << b
    return value


def conversions(data, vdd):
    """Every whole conversion in the record: its start, sampling instant, held input, k, RAW and DOUT."""
    need(data, "time", "clk", "tt", "ti", "cmp", "drdy", "vheld", "vsrc")
    need(data, *[f"r{b}" for b in range(10)], *[f"o{b}" for b in range(13)])
    t = data["time"]
    half = vdd / 2
    clk_r = crossings(t, data["clk"], half)
    tt_r = crossings(t, data["tt"], half)
    tt_f = crossings(t, data["tt"], half, rising=False)
    ti_f = crossings(t, data["ti"], half, rising=False)
    drdy_r = crossings(t, data["drdy"], half)
    pd_edges = []
    if "pd" in data:
        pd_edges = np.sort(np.concatenate([crossings(t, data["pd"], half),
                                           crossings(t, data["pd"], half, rising=False)]))
    out = []
    for start in tt_r:
        e0 = np.searchsorted(clk_r, start, side="right") - 1
        if e0 < 0 or e0 + 32 >= len(clk_r):
            continue
        edges = clk_r[e0:e0 + 33]             # rising edges 0 .. 31, and the next conversion's 0
        after = drdy_r[drdy_r > edges[31]]
        fall_top = tt_f[tt_f > start]
        fall_in = ti_f[ti_f > start]
        if not len(after) or not len(fall_top) or not len(fall_in):
            continue
        if after[0] > edges[32] + 5e-9:      # DRDY rises with the edge that ends cycle 31
            continue
        t_code = after[0] + CODE_READ_S
        if t_code > t[-1]:
            continue
        cut = any(start < e < after[0] for e in pd_edges)
        t_held = fall_top[0] + HELD_AFTER_S
        k = int(np.sum(np.interp(edges[17:32] - EDGE_GUARD_S, t, data["cmp"]) > half))
        out.append({
            "start": start,
            "t_sample": fall_top[0],
            "held_v": float(np.interp(t_held, t, data["vheld"])),
            "src_v": float(np.interp(fall_top[0], t, data["vsrc"])),
            "k": k,
            "raw": int(word(data, "r", 10, [t_code], vdd)[0]),
            "dout": int(word(data, "o", 13, [t_code], vdd)[0]),
            "drdy": after[0],
            "cut": cut,
            "edges": edges,
        })
    return out


def last_rise(t, v, level, t0, t1):
    """The last time in [t0, t1] at which v rises through level (or t0 if it is above level from the
    start and never falls below it), or None if v stays below level."""
    i0, i1 = np.searchsorted(t, t0), np.searchsorted(t, t1, side="right")
    seg = v[i0:i1]
    if not len(seg) or not np.any(seg >= level):
        return None
    up = crossings(t[i0:i1], seg, level)
    if len(up):
        return up[-1]
    return t[i0]


def decision_checks(data, vdd, convs, lsb_v, floor_v=None):
    """The two trust counts of every whole-converter bench: bad decisions (unresolved in the half
    cycle, or against the sign of DP - DN at the latch trigger, the last rise of |XP - XN| through
    5 mV) and repeat misses (repeats against the LSB decision where the held residue exceeds
    0.1 LSB); with the smallest |DP - DN| met at a trigger (mV) and the unresolved count, and the
    largest |DP - DN| met at a decision against it (mV). With floor_v (outside CI: stage 2's decision
    floor from the comp_floor bench) also the count of decisions against DP - DN above the floor."""
    need(data, *COMPARATOR_VECTORS)
    t = data["time"]
    half = vdd / 2
    split = np.abs(data["cxp"] - data["cxn"])
    clk_f = crossings(t, data["clk"], half, rising=False)
    against = unresolved = misses = 0
    against_mv = []
    smallest = None
    for c in convs:
        edges = c["edges"]
        for n in range(6, 31):                 # evaluations on falling edges 6 .. 30
            falls = clk_f[(clk_f > edges[n]) & (clk_f < edges[n + 1])]
            if len(falls) != 1:
                raise MeasureError(f"no single falling clock edge in cycle {n} of the conversion "
                                   f"at {c['start'] * 1e6:.4f} us")
            t_read = edges[n + 1] - EDGE_GUARD_S
            outp = np.interp(t_read, t, data["coutp"]) > half
            outn = np.interp(t_read, t, data["coutn"]) > half
            trig = last_rise(t, split, TRIGGER_SPLIT_V, falls[0], t_read)
            if outp == outn or trig is None:
                unresolved += 1
                continue
            dpdn = float(np.interp(trig, t, data["cdp"]) - np.interp(trig, t, data["cdn"]))
            smallest = abs(dpdn) if smallest is None else min(smallest, abs(dpdn))
            if (dpdn > 0) != outp:
                against += 1
                against_mv.append(abs(dpdn) * 1e3)
        lsb_bit = c["raw"] & 1
        residue = c["held_v"] / lsb_v - ((c["raw"] | 1) - 512)
        if abs(residue) > RESIDUE_MIN_LSB:
            misses += c["k"] if lsb_bit == 0 else 15 - c["k"]
    fig = {
        "bad_decisions": against + unresolved,
        "unresolved_decisions": unresolved,
        "decisions_against_stage1": against,
        "repeat_misses": misses,
    }
    if smallest is not None:
        fig["min_stage1_mv"] = smallest * 1e3
    if against_mv:
        fig["against_max_stage1_mv"] = max(against_mv)
    if floor_v is not None:
        fig["against_above_floor"] = sum(v > floor_v * 1e3 for v in against_mv)
    return fig


def expected_dout(raw, k, sigma_sel):
    """DOUT that the logic must give for RAW and k: clamp(8 (RAW | 1) + T[k], 0, 8191)."""
    return min(max(FRAC * (raw | 1) + tables()[sigma_sel][k], 0), DOUT_MAX)


def plain_error_lsb(raw, vin_v, lsb_v):
    """Error of the plain code RAW + 1/2 against an input, in LSB: bin centre of c is c - 511.5."""
    return (raw - 511.5) - vin_v / lsb_v


def dout_error_lsb(dout, vin_v, lsb_v):
    """Error of DOUT against an input, in LSB: DOUT / 8 - 512 is the input in LSB."""
    return (dout / FRAC - 512.0) - vin_v / lsb_v


def fit_delay(data, convs, lsb_v):
    """The tracking lag d (0 .. 20 ns) that best explains the held inputs as source(t_sample - d);
    returns (d, worst deviation in LSB at that d)."""
    t = data["time"]
    best = None
    for d in np.arange(0.0, SAMPLE_DELAY_MAX_S + 1e-12, 0.1e-9):
        dev = max(abs(c["held_v"] - np.interp(c["t_sample"] - d, t, data["vsrc"])) for c in convs)
        if best is None or dev < best[1]:
            best = (d, dev)
    return best[0], best[1] / lsb_v


def judge(data, vdd, convs, reference, lsb_v, sigma_sel):
    """Figures common to every whole-converter bench; reference names the input judged against."""
    errors = [plain_error_lsb(c["raw"], c[reference], lsb_v) for c in convs]
    derrs = [dout_error_lsb(c["dout"], c[reference], lsb_v) for c in convs]
    mism = sum(c["dout"] != expected_dout(c["raw"], c["k"], sigma_sel) for c in convs)
    fig = {
        "max_error_lsb": max(abs(e) for e in errors),
        "dout_max_error_lsb": max(abs(e) for e in derrs),
        "dout_mismatches": mism,
        "conversions": len(convs),
        "k_min": min(c["k"] for c in convs),
        "k_max": max(c["k"] for c in convs),
    }
    fig.update(decision_checks(data, vdd, convs, lsb_v))
    return fig


def measure_convert(data, vdd, vref, sigma_sel, expect):
    """convert: each conversion against the voltage held on the arrays; the held voltage against the
    source delayed by the fitted tracking lag is a figure of its own."""
    convs = [c for c in conversions(data, vdd) if not c["cut"]]
    if len(convs) < expect:
        raise MeasureError(f"{len(convs)} whole conversions, the bench runs {expect}")
    lsb = vref / 512
    fig = judge(data, vdd, convs, "held_v", lsb, sigma_sel)
    delay, dev = fit_delay(data, convs, lsb)
    fig["held_dev_lsb"] = dev
    fig["held_delay_ns"] = delay * 1e9
    fig["held_min_v"] = min(c["held_v"] for c in convs)
    fig["held_max_v"] = max(c["held_v"] for c in convs)
    return fig, convs


def measure_static(data, vdd, vref, sigma_sel, expect):
    """static: each conversion against the DC source voltage at its sampling instant."""
    convs = [c for c in conversions(data, vdd) if not c["cut"]]
    if len(convs) < expect:
        raise MeasureError(f"{len(convs)} whole conversions, the bench runs {expect}")
    lsb = vref / 512
    fig = judge(data, vdd, convs, "src_v", lsb, sigma_sel)
    fig["held_error_lsb"] = max(abs(plain_error_lsb(c["raw"], c["held_v"], lsb)) for c in convs)
    fig["sampling_error_lsb"] = max(abs(c["held_v"] - c["src_v"]) for c in convs) / lsb
    return fig, convs


def measure_wakeup(data, vdd, vref, sigma_sel, expect):
    """wakeup: the first conversion started after each PD release against the steady-state code of
    the same input, the whole conversion that follows it (the bench moves its input only while PD is
    high); DRDY after a cut conversion counts."""
    need(data, "pd")
    t = data["time"]
    half = vdd / 2
    allc = conversions(data, vdd)
    convs = [c for c in allc if not c["cut"]]
    if len(convs) < expect:
        raise MeasureError(f"{len(convs)} whole conversions, the bench runs {expect}")
    releases = list(crossings(t, data["pd"], half, rising=False))
    if not releases:
        raise MeasureError("PD is never released")
    lsb = vref / 512
    errors = []
    for i, rel in enumerate(releases):
        nxt = releases[i + 1] if i + 1 < len(releases) else np.inf
        later = [c for c in convs if rel < c["start"] < nxt]
        if len(later) < 2:
            raise MeasureError(f"no steady conversion after the release at {rel * 1e9:.1f} ns")
        errors.append(abs(later[0]["raw"] - later[1]["raw"]))
    fig = judge(data, vdd, convs, "src_v", lsb, sigma_sel)
    fig["first_error_lsb"] = max(errors)
    for i, e in enumerate(errors):
        fig[f"first_error_{i}_lsb"] = e
    drdy_r = crossings(t, data["drdy"], half)
    good = {round(c["drdy"] * 1e12) for c in convs}
    fig["false_drdy"] = sum(round(d * 1e12) not in good for d in drdy_r)
    return fig, convs


def measure_halfstep(data, other, vdd, vref, sigma_sel, floor_v=None):
    """halfstep (outside CI): the same conversion run twice, the second with every step in the
    decisions at most half the first's longest; the 25 decisions (CMP just before rising edges 7 to
    31) and RAW must be identical. Prints decisions_differ and each run's decision counts."""
    lsb = vref / 512
    runs = []
    for rec in (data, other):
        convs = [c for c in conversions(rec, vdd) if not c["cut"]]
        if len(convs) != 1:
            raise MeasureError(f"{len(convs)} whole conversions, the bench runs 1 a run")
        c = convs[0]
        cmp = np.interp(c["edges"][7:32] - EDGE_GUARD_S, rec["time"], rec["cmp"]) > vdd / 2
        runs.append((c, cmp, decision_checks(rec, vdd, convs, lsb, floor_v)))
    (ca, da, fa), (cb, db, fb) = runs
    fig = {"decisions_differ": int(np.sum(da != db)) + int(ca["raw"] != cb["raw"]),
           "raw_a": ca["raw"], "raw_b": cb["raw"],
           "bad_decisions_a": fa["bad_decisions"], "bad_decisions_b": fb["bad_decisions"]}
    for tag, f in (("a", fa), ("b", fb)):
        if "against_max_stage1_mv" in f:
            fig[f"against_max_stage1_mv_{tag}"] = f["against_max_stage1_mv"]
        if floor_v is not None:
            fig[f"against_above_floor_{tag}"] = f["against_above_floor"]
    return fig, [ca, cb]


# power converts the same sine as convert; its post reads the conversions for the decision counts
MEASURES = {"convert": measure_convert, "static": measure_static, "wakeup": measure_wakeup,
            "power": measure_convert}


def env_float(name):
    value = os.environ.get(name)
    if value is None:
        raise MeasureError(f"{name} is not set and no value was given")
    return float(value)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("bench", choices=sorted(MEASURES) + ["halfstep"])
    ap.add_argument("file", help="the wrdata file; relative to $SIGNOFF_DIR when that is set")
    ap.add_argument("--vdd", type=float, help="supply (default: $SIGNOFF_VDD)")
    ap.add_argument("--vref", type=float, help="reference (default: $SIGNOFF_VREF)")
    ap.add_argument("--sigma-sel", type=int, default=1, choices=range(4))
    ap.add_argument("--expect", type=int, required=True, help="whole conversions the bench runs")
    ap.add_argument("--list", action="store_true", help="also print each conversion")
    ap.add_argument("--other", help="halfstep: the second run's wrdata file")
    ap.add_argument("--floor-mv", type=float,
                    help="halfstep: stage 2's decision floor at D (the comp_floor bench's floor_mv)")
    a = ap.parse_args(argv)
    try:
        vdd = a.vdd if a.vdd is not None else env_float("SIGNOFF_VDD")
        vref = a.vref if a.vref is not None else env_float("SIGNOFF_VREF")
        if a.bench == "halfstep":
            if not a.other:
                raise MeasureError("halfstep needs --other, the second run's file")
            fig, convs = measure_halfstep(read_wrdata(place(a.file)), read_wrdata(place(a.other)),
                                          vdd, vref, a.sigma_sel,
                                          None if a.floor_mv is None else a.floor_mv * 1e-3)
        else:
            fig, convs = MEASURES[a.bench](read_wrdata(place(a.file)), vdd, vref, a.sigma_sel, a.expect)
    except MeasureError as e:
        print(f"measure {a.bench}: {e}", file=sys.stderr)
        return 1
    if a.list:
        for c in convs:
            print(f"# start {c['start'] * 1e6:9.4f} us held {c['held_v']:+.5f} V src {c['src_v']:+.5f} V "
                  f"k {c['k']:2d} raw {c['raw']:4d} dout {c['dout']:5d}")
    print_figures(fig)
    return 0


if __name__ == "__main__":
    sys.exit(main())
