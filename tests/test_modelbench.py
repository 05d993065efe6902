"""Tests of python/ladse/modelbench.py: the model's parameters from block figures, and its failures."""

import pytest

from ladse import modelbench as B
from ladse.model import GROUPS, PARAMS

UNIT = 2.0e-15


def weights():
    return {f"c_{s}{g}": UNIT * (1 if g == "d" else 2 ** int(g)) for s in "pn" for g in GROUPS}


def test_params_known_answer():
    w = weights()
    w["c_n9"] *= 1.01                       # one side larger: its own parasitic
    p = B.params(w, atten=0.9, sigma_lsb=0.5, vref=1.0, kick_v=1e-4, mem_v=-2e-5, temp_c=-40, leak=(2e-8, 0.04))
    assert sorted(p) == sorted(PARAMS)
    assert p["cpar_p"] == pytest.approx(1024 * UNIT * (1 / 0.9 - 1))
    assert p["cpar_n"] == pytest.approx((1024 * UNIT + 0.01 * 512 * UNIT) * (1 / 0.9 - 1))
    assert p["sigma_v"] == pytest.approx(0.5 * 0.9 / 512)
    assert p["temp_k"] == pytest.approx(233.15)
    assert p["ktc"] == 1 and p["kick_v"] == 1e-4 and p["mem_v"] == -2e-5
    assert p["lk_i0"] == 2e-8 and p["lk_v"] == 0.04


def test_leak_known_answer_and_refusals():
    # fast_hot's switch: 17146 pA at 0 V, 1329.2 pA at 0.1 V: e-fold in 39.1 mV
    i0, v = B.leak_from({"leak_top_at0_pa": 17146.0, "leak_top_at100mv_pa": 1329.2})
    assert i0 == pytest.approx(17.146e-9)
    assert v == pytest.approx(0.1 / 2.5572, rel=1e-3)
    # the points swapped (a leak that grows with the plate's voltage), equal, or not positive
    for a, b in ((1329.2, 17146.0), (10.0, 10.0), (10.0, -1.0), (0.0, 0.0)):
        with pytest.raises(B.BenchError):
            B.leak_from({"leak_top_at0_pa": a, "leak_top_at100mv_pa": b})
    with pytest.raises(KeyError):
        B.leak_from({"leak_top_at0_pa": 17146.0})


def test_kick_and_memory_signs():
    # the MSB code's threshold above its reverse's gives a positive kick_v, scaled to the comparator input
    assert B.kick_v_from({"thr_msb_mv": 0.3, "thr_rev_mv": -0.1}, 0.95) == pytest.approx(0.95 * 0.4e-3)
    assert B.kick_v_from({"thr_msb_mv": -0.1, "thr_rev_mv": 0.3}, 0.95) == pytest.approx(-0.95 * 0.4e-3)
    assert B.mem_v_from({"thr1_above_mv": 0.05, "thr1_below_mv": 0.2}, 0.9) == pytest.approx(-0.9 * 0.15e-3)


def test_without_signoff_it_fails(monkeypatch, capsys):
    for name in ("DIR", "HEADER", "NETLIST", "VREF", "TEMP", "PROCESS"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert B.main(["model"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    assert B.main(["nothing"]) == 2



class StubRuns:
    """Block figures of a corner whose own sigma (0.80 LSB) and 27 C sigma (0.45 LSB) differ."""

    def comp_noise(self, nominal_devices=False, rule=True):
        return 0.80, 0.95, 0.45

    def weights(self):
        return weights()

    def kick(self):
        return {"thr_msb_mv": 0.1, "thr_rev_mv": 0.0, "kick_lsb": 0.05}

    def memory(self):
        return {"thr1_above_mv": 0.0, "thr1_below_mv": 0.0, "mem_shift_abs_mv": 0.0, "drift_abs_mv": 0.0,
                "wrong_decisions": 0}

    def leak(self):
        return {"leak_top_at0_pa": 17146.0, "leak_top_at100mv_pa": 1329.2}


@pytest.mark.parametrize("bench", [B.bench_model, B.bench_sndr])
def test_the_table_comes_from_sigma_at_27c_never_the_corners_own(monkeypatch, capsys, bench):
    asked, used = [], []
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.setattr(B.sar, "sigma_sel_for", lambda s, proc: asked.append((s, proc)) or (2, True))
    monkeypatch.setattr(B, "noise", lambda m, p, sel, vref, atten: used.append(sel) or (0.3, 6.0, 0.6, []))
    monkeypatch.setattr(B, "sndr", lambda m, p, sel, vref: used.append(sel) or (60.0, 58.0))
    bench(StubRuns(), None)
    assert asked == [(0.45, "ff")]
    assert used and set(used) == {2}
