"""Stage 2's decision floor, from the comp_floor bench's wrdata file (outside CI, design review V-6).

The bench runs one evaluation at each of N inputs around the comparator's offset, appended in one
file (time restarts at each). For each evaluation: the latch trigger is the last rise of |XP - XN|
through 5 mV after the clock's rising edge (as the whole-converter benches take it), DP - DN is read
there, and the decision is XP > XN at the end. A decision against the sign of DP - DN there is stage
2's own: the floor is the largest |DP - DN| met at such a decision (0 if none). Prints floor_mv,
against (the count), evaluations and the smallest and largest DP - DN.
"""

import argparse
import os
import sys

import numpy as np

from .measure import MeasureError, TRIGGER_SPLIT_V, crossings, last_rise

NAMES = ("vin_d", "v(clk)", "v(x1.dp)", "v(x1.dn)", "v(x1.xp)", "v(x1.xn)")


def read_runs(path):
    """The runs appended in one wrdata file, each with its own header line: a list of {name: array}."""
    try:
        with open(path, encoding="ascii") as f:
            lines = [ln.split() for ln in f if ln.strip()]
    except (OSError, UnicodeDecodeError) as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    runs, names, rows = [], None, []
    for i, ln in enumerate(lines, start=1):
        if ln and ln[0] == "time":
            if names is not None:
                runs.append((names, rows))
            names, rows = ln, []
            continue
        if names is None or len(ln) != len(names):
            raise MeasureError(f"{path}:{i}: a line that fits no header")
        try:
            rows.append([float(x) for x in ln])
        except ValueError as e:
            raise MeasureError(f"{path}:{i}: {e}") from e
    if names is not None:
        runs.append((names, rows))
    out = []
    for names, rows in runs:
        if len(rows) < 3:
            raise MeasureError(f"{path}: a run with no data rows")
        a = np.array(rows)
        out.append({n: a[:, j] for j, n in enumerate(names)})
    return out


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
    path = a.file
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    try:
        fig = measure(read_runs(path), a.evaluations)
    except MeasureError as e:
        print(f"floor: {e}", file=sys.stderr)
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
