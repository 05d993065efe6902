"""Tests of the estimator table (python/ladse/table.py) and the ideal SAR (python/ladse/sar.py)."""

import numpy as np
import pytest

from ladse import sar, table, SIGMAS


def test_t15_known_values():
    # Ladse architecture, section 5: T[15] is 9, 10, 11, 12 (1/8 LSB) for the four tables
    assert [table.table(s)[15] for s in SIGMAS] == [9, 10, 11, 12]


def test_antisymmetric_and_monotonic():
    for s in SIGMAS:
        t = table.table(s)
        assert len(t) == 16
        assert all(t[15 - k] == -t[k] for k in range(16))
        assert all(a <= b for a, b in zip(t, t[1:]))


def test_integration_agrees_with_monte_carlo():
    for s in SIGMAS:
        exact = table.posterior_means(s)
        mc, counts = table.posterior_means_mc(s)
        well = counts > 2000          # only the counts that the fixed-seed draw fills well
        assert np.max(np.abs(exact[well] - mc[well])) < 0.01


def test_posterior_mean_sign_and_scale():
    # one repeat: E(r | one) = +sigma_p^2 / sqrt(sigma_p^2 + sigma^2) * sqrt(2/pi) (probit model)
    s = 0.55
    sp2 = 1 / 3 + s * s
    m = table.posterior_means(s, repeats=1)
    expect = sp2 / np.sqrt(sp2 + s * s) * np.sqrt(2 / np.pi)
    assert m[1] == pytest.approx(expect, rel=1e-3)
    assert m[0] == pytest.approx(-expect, rel=1e-3)


def test_bad_sigma_fails():
    with pytest.raises(ValueError):
        table.posterior_means(0.0)
    with pytest.raises(ValueError):
        table.posterior_means(-0.5)


def test_rom_matches_table(tmp_path):
    text = table.rom_sv(str(tmp_path / "rom.sv"))
    assert "{2'd1, 3'd7}: t = 5'sd10;" in text       # sigma 0.55, k = 15
    assert "{2'd3, 3'd7}: t = 5'sd12;" in text       # sigma 0.75, k = 15


def test_sar_noiseless_codes():
    # a noiseless comparator gives the bin: input 188.8 LSB lies in code 700 (188.5 +- 0.5)
    raw, k, dout = sar.convert(np.array([188.8, -0.3]), 1e-9, table.table(0.55))
    assert list(raw) == [700, 511]
    assert list(k) == [0, 15]                        # t = 701 is above 188.8; t = 511 below -0.3
    assert dout[0] == 8 * 701 - 10


def test_sar_sign_of_offset():
    # a positive offset raises the code
    raw, _, _ = sar.convert(np.array([100.0]), 1e-9, table.table(0.55), offset=+3.0)
    assert raw[0] == 615


def test_gain_known_answer():
    assert sar.gain_db(0.25, 0.5) == pytest.approx(6.0206, abs=1e-3)


def test_noise_map_worst_in_both_orders():
    # the worst over offsets must not depend on the order in which offsets are given
    a = sar.noise_map([0.55], [0.0, -0.5], conversions=3000)
    b = sar.noise_map([0.55], [-0.5, 0.0], conversions=3000)
    assert a == b
    one = sar.noise_map([0.55], [0.0], conversions=3000)[1][0]
    other = sar.noise_map([0.55], [-0.5], conversions=3000)[1][0]
    assert a[1][0][1] == max(one[1], other[1])
    assert a[1][0][2] == min(one[2], other[2])


def test_windows_known_answer():
    found = {0: [(0.3, 0.35, 4.0), (0.4, 0.30, 6.0), (0.5, 0.38, 5.5), (0.6, 0.45, 5.2)],
             1: [(0.3, 0.50, 1.0)]}
    assert sar.windows(found) == {0: (0.4, 0.5), 1: None}
    # the order of the rows does not matter
    found[0] = list(reversed(found[0]))
    assert sar.windows(found) == {0: (0.4, 0.5), 1: None}


def test_windows_not_contiguous_fails():
    found = {0: [(0.3, 0.30, 6.0), (0.4, 0.45, 6.0), (0.5, 0.30, 6.0)]}
    with pytest.raises(ValueError):
        sar.windows(found)


def test_sigma_sel_rule_picks_the_widest_margin_in_both_orders():
    wins = {0: (0.45, 0.60), 1: (0.45, 0.80), 2: (0.55, 0.85), 3: None}
    rule = dict(sar.sigma_sel_rule(wins, [0.5, 0.7, 0.9, 0.3], cold=0.9, hot=1.1))
    assert rule == {0.5: 0, 0.7: 2, 0.9: None, 0.3: None}   # a tie goes to the lower SIGMA_SEL
    wins2 = {2: (0.55, 0.85), 1: (0.45, 0.80), 0: (0.45, 0.60)}
    assert dict(sar.sigma_sel_rule(wins2, [0.7], cold=0.9, hot=1.1)) == {0.7: 2}
