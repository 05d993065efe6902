"""Stage 2's decision floor, from the comp_floor bench's wrdata file (outside CI, design review V-6).

The bench runs one evaluation at each of N inputs around the comparator's offset, appended in one
file (time restarts at each). For each evaluation: the latch trigger is the last rise of |XP - XN|
through 5 mV after the clock's rising edge (as the whole-converter benches take it), DP - DN is read
there, and the decision is XP > XN at the end. A decision against the sign of DP - DN there is stage
2's own: the floor is the largest |DP - DN| met at such a decision (0 if none). Prints floor_mv,
against (the count), evaluations and the smallest and largest DP - DN.
"""

import argparse
import sys

import numpy as np

from .measure import (MeasureError, TRIGGER_SPLIT_V, crossings, last_rise, parse_wrdata, place,
                      print_figures, read_lines)

NAMES = ("vin_d", "clk", "x1.dp", "x1.dn", "x1.xp", "x1.xn")   # v(x) read as x


def read_runs(path):
    """The runs appended in one wrdata file, each with its own header line: a list of {name: array}."""
    lines = read_lines(path)
    heads = [i for i, ln in enumerate(lines) if ln[0] == "time"]
    if not heads or heads[0] != 0:
        raise MeasureError(f"{path}:1: a line that fits no header")
    runs = []
    for a, b in zip(heads, heads[1:] + [len(lines)]):
        if b - a < 4:
            raise MeasureError(f"{path}: a run with no data rows")
        runs.append(parse_wrdata(lines[a], lines[a + 1:b], path, first=a + 2))
    return runs


def evaluation(t, clk, dp, dn, xp, xn):
    """(DP - DN at the trigger, decision XP > XN at the end) of one run, or a MeasureError."""
    half = (np.max(clk) + np.min(clk)) / 2
    up = crossings(t, clk, half)
    if len(up) < 1:
        raise MeasureError("no rising clock edge in a run")
    t0 = up[0]
    down = crossings(t, clk, half, rising=False)
    down = down[down > t0]
    t1 = down[0] if len(down) else t[-1]
    trig = last_rise(t, np.abs(xp - xn), TRIGGER_SPLIT_V, t0, t1)
    if trig is None:
        raise MeasureError(f"the latch did not split by {TRIGGER_SPLIT_V * 1e3:.0f} mV in a run")
    end = np.searchsorted(t, t1) - 1
    if abs(xp[end] - xn[end]) < half:
        raise MeasureError("a run ends undecided")
    return float(np.interp(trig, t, dp - dn)), bool(xp[end] > xn[end])


def measure(runs, evaluations):
    if len(runs) != evaluations:
        raise MeasureError(f"{len(runs)} runs in the file, the bench runs {evaluations}")
    d, ups, vin = [], [], []
    for data in runs:
        for n in NAMES:
            if n not in data:
                raise MeasureError(f"no vector {n}")
        dd, up = evaluation(data["time"], *[data[n] for n in NAMES[1:]])
        d.append(dd)
        ups.append(up)
        vin.append(data["vin_d"][0])
    if np.any(np.diff(vin) <= 0):
        raise MeasureError("the runs' inputs do not rise")
    d = np.array(d)
    ups = np.array(ups)
    against = (d > 0) != ups
    if not np.any(ups) or np.all(ups):
        raise MeasureError("the decisions do not change sign over the inputs: the offset was missed")
    return {"floor_mv": float(np.max(np.abs(d[against]))) * 1e3 if np.any(against) else 0.0,
            "against": int(np.sum(against)), "evaluations": len(d),
            "dpdn_min_mv": float(np.min(d)) * 1e3, "dpdn_max_mv": float(np.max(d)) * 1e3}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("file", help="the wrdata file; relative to $SIGNOFF_DIR when that is set")
    ap.add_argument("--evaluations", type=int, required=True)
    a = ap.parse_args(argv)
    try:
        fig = measure(read_runs(place(a.file)), a.evaluations)
    except MeasureError as e:
        print(f"floor: {e}", file=sys.stderr)
        return 1
    print_figures(fig)
    return 0


if __name__ == "__main__":
    sys.exit(main())
