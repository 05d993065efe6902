"""Stage 2's decision floor (comp_floor): known answers, an offset missed, garbled files."""

import numpy as np
import pytest

from ladse import floor
from ladse.measure import MeasureError

HEAD = "time vin_d v(clk) v(x1.dp) v(x1.dn) v(x1.xp) v(x1.xn)"


def run(vin, dpdn_at_trigger, up, t_trig=30e-9):
    """One evaluation: the clock rises at 10 ns; DP - DN ramps to its value at the trigger and
    stays; |XP - XN| rises through 5 mV at t_trig and ends at 1.2 V with the given sign."""
    t = np.linspace(0, 90e-9, 901)
    clk = np.where(t > 10e-9, 1.2, 0.0)
    dp = 1.2 - 0.5 * np.clip((t - 10e-9) / 40e-9, 0, 1)
    dn = dp - dpdn_at_trigger * np.clip((t - 10e-9) / (t_trig - 10e-9), 0, 1)
    split = np.clip((t - t_trig) / 20e-9 * 1.2 + 0.005, 0, 1.2)
    xp = 0.6 + (split / 2 if up else -split / 2)
    xn = 0.6 - (split / 2 if up else -split / 2)
    rows = [HEAD] + [" ".join(f"{x:.9g}" for x in r) for r in
                     zip(t, np.full_like(t, vin), clk, dp, dn, xp, xn)]
    return "\n".join(rows) + "\n"


def write(tmp_path, runs):
    p = tmp_path / "comp_floor.txt"
    p.write_text("".join(runs))
    return str(p)


def test_floor_is_the_largest_against(tmp_path):
    # decisions follow DP - DN except at +0.1 mV (down) and -0.3 mV (up): the floor is 0.3 mV
    cases = [(-2e-5, -0.6e-3, False), (-1e-5, -0.3e-3, True), (0.0, 0.1e-3, False),
             (1e-5, 0.4e-3, True), (2e-5, 0.9e-3, True)]
    fig = floor.measure(floor.read_runs(write(tmp_path, [run(*c) for c in cases])), 5)
    assert fig["floor_mv"] == pytest.approx(0.3, abs=0.01)
    assert fig["against"] == 2 and fig["evaluations"] == 5
    assert fig["dpdn_min_mv"] == pytest.approx(-0.6, abs=0.01)
    assert fig["dpdn_max_mv"] == pytest.approx(0.9, abs=0.01)


def test_no_against_gives_zero(tmp_path):
    cases = [(-1e-5, -0.2e-3, False), (1e-5, 0.2e-3, True)]
    fig = floor.measure(floor.read_runs(write(tmp_path, [run(*c) for c in cases])), 2)
    assert fig["floor_mv"] == 0.0 and fig["against"] == 0


def test_offset_missed_or_count_wrong_fails(tmp_path):
    same = [run(-1e-5, 0.2e-3, True), run(1e-5, 0.4e-3, True)]
    with pytest.raises(MeasureError, match="offset"):
        floor.measure(floor.read_runs(write(tmp_path, same)), 2)
    both = [run(-1e-5, -0.2e-3, False), run(1e-5, 0.2e-3, True)]
    with pytest.raises(MeasureError, match="runs"):
        floor.measure(floor.read_runs(write(tmp_path, both)), 3)
    with pytest.raises(MeasureError, match="rise"):
        floor.measure(floor.read_runs(write(tmp_path, both[::-1])), 2)


def test_garbled_files_fail(tmp_path):
    p = tmp_path / "bad.txt"
    p.write_text("1 2 3\n")
    with pytest.raises(MeasureError):
        floor.read_runs(str(p))
    p.write_text(HEAD + "\n0 0 0 0 0 0 x\n0 0 0 0 0 0 0\n0 0 0 0 0 0 0\n")
    with pytest.raises(MeasureError):
        floor.read_runs(str(p))
    with pytest.raises(MeasureError):
        floor.read_runs(str(tmp_path / "none.txt"))
    # a run that never splits is undecided
    flat = run(0.0, 0.1e-3, True).replace(HEAD + "\n", "")
    lines = [ln.split() for ln in flat.splitlines()]
    text = HEAD + "\n" + "\n".join(" ".join(ln[:5] + ["0.6", "0.6"]) for ln in lines) + "\n"
    with pytest.raises(MeasureError):
        floor.measure(floor.read_runs(write(tmp_path, [text, run(1e-5, 0.2e-3, True)])), 2)
