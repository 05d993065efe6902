"""Tests of the sweep's points (python/ladse/sigma_span.py) and the SIGMA_SEL rule's spans."""

import pytest

from ladse import sar, sigma_span

HEAD = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    p = tmp_path / "values.csv"
    p.write_text(HEAD + text)
    return str(p)


def test_points_known_answer(tmp_path):
    p = write(tmp_path, "comp_sigma_low,tt temp=27.0 vdd=1.2,0.5,LSB,schematic\n"
                        "comp_sigma_high,tt temp=27.0 vdd=1.2,0.5,LSB,schematic\n"
                        "comp_sigma_low,slow_cold temp=-40.0 vdd=1.08,0.4,LSB,schematic\n")
    assert sigma_span.points(p) == {("tt", 27.0, 1.2): 0.5, ("ss", -40.0, 1.08): 0.4}


def test_points_garbled_fails(tmp_path):
    with pytest.raises(ValueError):
        sigma_span.points(write(tmp_path, "comp_sigma_low,tt at 27,0.5,LSB,schematic\n"))
    with pytest.raises(ValueError):
        sigma_span.points(write(tmp_path, ""))
    with pytest.raises(ValueError):
        sigma_span.points(write(tmp_path, "comp_sigma_low,nokit temp=27.0 vdd=1.2,0.5,LSB,schematic\n"))


def test_spans_against_27c_in_both_orders():
    pts = {("tt", 27.0, 1.2): 0.5, ("tt", -40.0, 1.32): 0.4, ("tt", 125.0, 1.08): 0.7}
    assert sar.spans(pts)["tt"] == pytest.approx((0.8, 1.4))
    rev = dict(reversed(list(pts.items())))
    assert sar.spans(rev)["tt"] == pytest.approx((0.8, 1.4))
    with pytest.raises(ValueError):
        sar.spans({("tt", -40.0, 1.2): 0.4})


def test_best_table_names_the_nearest_when_none_holds():
    wins = {0: (0.42, 0.61), 1: (0.41, 0.79), 2: None}
    sel, margin, holds = sar.best_table(wins, 0.52, 0.73, 1.44)
    assert (sel, holds) == (1, False)
    assert margin == pytest.approx(min(0.52 * 0.73 / 0.41, 0.79 / (0.52 * 1.44)))
    assert sar.best_table(wins, 0.55, 0.9, 1.1)[::2] == (1, True)


def test_sigma_sel_for_unknown_process_fails():
    with pytest.raises(ValueError):
        sar.sigma_sel_for(0.52, "nokit")


def test_points_from_logs_known_answer_and_missing(tmp_path):
    ok = tmp_path / "tt_temp_-40.0_vdd_1.32"
    ok.mkdir()
    (ok / "command.log").write_text("noise_lsb = 0.265\nnoise_gain_db = 4.38\n")
    bad = tmp_path / "fast_hot_temp_125.0_vdd_1.08"
    bad.mkdir()
    (bad / "command.log").write_text("noise_lsb = 0.4\nmodelbench model: ngspice exit code 1\n")
    found, why = sigma_span.points_from_logs(str(tmp_path), ["noise_lsb", "noise_gain_db"])
    assert found[("tt", -40.0, 1.32)] == {"noise_lsb": 0.265, "noise_gain_db": 4.38}
    assert found[("ff", 125.0, 1.08)] == {"noise_lsb": 0.4, "noise_gain_db": None}
    assert "exit code 1" in why[("ff", 125.0, 1.08)]
    with pytest.raises(ValueError):
        sigma_span.points_from_logs(str(tmp_path / "tt_temp_-40.0_vdd_1.32"), ["noise_lsb"])
