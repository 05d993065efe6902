"""Tests of python/ladse/measure.py on synthetic records with known answers."""

import os

import numpy as np
import pytest

from conftest import CASES
from ladse import measure
from ladse.measure import MeasureError
import synth_record as sr

LSB = 1.0 / 512


def conv(raw, err_lsb, k, sigma_sel=1, dout=None):
    """A conversion whose plain code RAW + 1/2 is err_lsb above the held input."""
    held = ((raw - 511.5) - err_lsb) * LSB
    if dout is None:
        dout = measure.expected_dout(raw, k, sigma_sel)
    return {"raw": raw, "held": held, "k": k, "dout": dout}


def test_plain_error_known_answer():
    # code 700 is the bin centred at +188.5 LSB; 0.3 LSB more input gives -0.3 LSB of error
    assert measure.plain_error_lsb(700, (188.5 + 0.3) * LSB, LSB) == pytest.approx(-0.3, abs=1e-9)
    assert measure.dout_error_lsb(8 * 700 + 4, 188.5 * LSB, LSB) == pytest.approx(0.0, abs=1e-9)


def test_expected_dout_table_and_clamp():
    # 0.55 table: T[0] = -10, T[15] = +10 (1/8 LSB); t = RAW | 1
    assert measure.expected_dout(700, 0, 1) == 8 * 701 - 10
    assert measure.expected_dout(700, 15, 1) == 8 * 701 + 10
    assert measure.expected_dout(0, 0, 3) == 0            # clamped below
    assert measure.expected_dout(1023, 15, 3) == 8191     # clamped above


def test_convert_record_known_answer(tmp_path):
    convs = [conv(700, 0.4, 15), conv(300, -0.9, 0), conv(512, 0.1, 7)]
    rec = sr.make(convs)
    fig, got = measure.measure_convert(rec, sr.VDD, 1.0, 1, expect=3)
    assert [c["raw"] for c in got] == [700, 300, 512]
    assert [c["k"] for c in got] == [15, 0, 7]
    assert fig["max_error_lsb"] == pytest.approx(0.9, abs=1e-6)
    assert fig["dout_mismatches"] == 0
    assert fig["conversions"] == 3


@pytest.mark.parametrize("errs", [(0.4, -1.7), (-1.7, 0.4)])
def test_worst_in_both_orders(errs):
    rec = sr.make([conv(600, errs[0], 3), conv(400, errs[1], 12)])
    fig, _ = measure.measure_static(dict(rec, vsrc=rec["vheld"]), sr.VDD, 1.0, 1, expect=2)
    assert fig["max_error_lsb"] == pytest.approx(1.7, abs=1e-6)


def test_dout_mismatch_counted():
    bad = conv(600, 0.0, 3, dout=measure.expected_dout(600, 3, 1) + 1)
    rec = sr.make([conv(600, 0.0, 3), bad])
    fig, _ = measure.measure_convert(rec, sr.VDD, 1.0, 1, expect=2)
    assert fig["dout_mismatches"] == 1


def test_k_counts_edges_17_to_31_only():
    # a one at the MSB decisions (edges 7..16) must not count: only the repeats do
    rec = sr.make([conv(600, 0.0, 4)])
    e0 = 9
    edges = sr.FIRST_EDGE + sr.PERIOD * np.arange(e0, e0 + 17)
    t = rec["time"]
    for e in edges[7:17]:
        rec["cmp"][(t > e - 20e-9) & (t < e + 1e-9)] = sr.VDD
    fig, got = measure.measure_convert(rec, sr.VDD, 1.0, 1, expect=1)
    assert got[0]["k"] == 4


def test_static_judges_source_not_held():
    # the arrays held 10 LSB less than the source gave: the static figure must show it
    c = conv(973, 0.0, 0)
    rec = sr.make([c])
    rec["vsrc"] = rec["vheld"] + 10 * LSB
    fig, _ = measure.measure_static(rec, sr.VDD, 1.0, 1, expect=1)
    assert fig["max_error_lsb"] == pytest.approx(10.0, abs=1e-6)
    assert fig["held_error_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_fit_delay_known_lag():
    # held = source 4 ns before the sampling instant
    f, a = 90625.0, 0.8913
    src = lambda t: a * np.sin(2 * np.pi * f * t)
    rec = sr.make([conv(500, 0, 0), conv(500, 0, 0), conv(500, 0, 0)], vsrc=src)
    convs = measure.conversions(rec, sr.VDD)
    for c in convs:
        c["held_v"] = float(src(c["t_sample"] - 4e-9))
    d, dev = measure.fit_delay(rec, convs, LSB)
    assert d == pytest.approx(4e-9, abs=0.15e-9)
    assert dev < 0.05


def test_too_few_conversions_fails():
    rec = sr.make([conv(600, 0.0, 3)])
    with pytest.raises(MeasureError):
        measure.measure_convert(rec, sr.VDD, 1.0, 1, expect=2)


def test_missing_vector_fails():
    rec = sr.make([conv(600, 0.0, 3)])
    del rec["vheld"]
    with pytest.raises(MeasureError):
        measure.measure_convert(rec, sr.VDD, 1.0, 1, expect=1)


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        measure.read_wrdata(os.path.join(CASES, "wrdata_garbled.txt"))
    with pytest.raises(MeasureError):
        measure.read_wrdata(os.path.join(CASES, "wrdata_ragged.txt"))
    with pytest.raises(MeasureError):
        measure.read_wrdata(os.path.join(CASES, "no_such_file.txt"))


def test_wrdata_round_trip_and_cli(tmp_path, capsys):
    rec = sr.make([conv(700, 0.25, 15), conv(320, -0.5, 0)])
    path = tmp_path / "convert.txt"
    sr.write(rec, path)
    assert measure.main(["convert", str(path), "--vdd", "1.2", "--vref", "1.0", "--expect", "2"]) == 0
    out = capsys.readouterr().out
    assert "max_error_lsb = 0.5" in out
    assert measure.main(["convert", str(path), "--vdd", "1.2", "--vref", "1.0", "--expect", "3"]) == 1


def with_pd_cutting_conversion_2(rec):
    """PD high from the start until edge 8.5 (released before conversion 0) and again for a pulse
    in cycle 9 of conversion 2 (edges 73 .. 105), which cuts it."""
    t = rec["time"]
    e = lambda n: sr.FIRST_EDGE + sr.PERIOD * n
    rec["pd"] = np.where(t < e(8.5), sr.VDD, 0.0)
    rec["pd"][(t > e(82.5)) & (t < e(82.8))] = sr.VDD


def test_wakeup_first_against_steady_and_false_drdy():
    # PD high at the start (released before conversion 0, whose steady state is conversion 1), and a
    # pulse that cuts conversion 2 (edges 73 .. 105); conversion 3 is the first after that release
    # and is 13 codes off its steady state, conversion 4
    rec = sr.make([conv(973, 0, 15), conv(973, 0, 15), conv(973, 0, 15), conv(960, 0, 15),
                   conv(973, 0, 15)])
    with_pd_cutting_conversion_2(rec)
    fig, _ = measure.measure_wakeup(rec, sr.VDD, 1.0, 1, expect=4)
    assert fig["first_error_0_lsb"] == 0
    assert fig["first_error_1_lsb"] == 13
    assert fig["first_error_lsb"] == 13
    assert fig["false_drdy"] == 1


def test_wakeup_steady_is_the_next_conversion_not_the_last():
    # two inputs, each converted after its own release: the last conversion (another input) must
    # not stand as the first input's steady state
    rec = sr.make([conv(511, 0, 0), conv(511, 0, 0), conv(511, 0, 0), conv(767, 0, 15),
                   conv(757, 0, 15)])
    with_pd_cutting_conversion_2(rec)
    fig, _ = measure.measure_wakeup(rec, sr.VDD, 1.0, 1, expect=4)
    assert fig["first_error_0_lsb"] == 0
    assert fig["first_error_1_lsb"] == 10


def test_wakeup_without_steady_conversion_fails():
    rec = sr.make([conv(511, 0, 0)])
    t = rec["time"]
    rec["pd"] = np.where(t < sr.FIRST_EDGE + sr.PERIOD * 8.5, sr.VDD, 0.0)
    with pytest.raises(MeasureError):
        measure.measure_wakeup(rec, sr.VDD, 1.0, 1, expect=1)


def consistent(raw, residue_lsb, k):
    """A conversion whose held residue against its LSB test (threshold (RAW | 1) - 512) is given."""
    held = (((raw | 1) - 512) + residue_lsb) * LSB
    return {"raw": raw, "held": held, "k": k, "dout": measure.expected_dout(raw, k, 1)}


def test_decisions_that_follow_stage1_count_zero():
    rec = sr.make([consistent(701, 0.6, 15), consistent(300, -0.6, 0)])
    fig, _ = measure.measure_convert(rec, sr.VDD, 1.0, 1, expect=2)
    assert fig["bad_decisions"] == 0
    assert fig["repeat_misses"] == 0
    assert fig["min_stage1_mv"] == pytest.approx(10.0, abs=1e-6)


@pytest.mark.parametrize("where", [(0, 6), (1, 30), (0, 17)])
def test_decision_against_stage1_counted(where):
    # the first SAR decision, the last repeat, a middle repeat: each turned against DP - DN
    rec = sr.make([consistent(701, 0.6, 15), consistent(300, -0.6, 0)], faults={where: "against"})
    fig, _ = measure.measure_convert(rec, sr.VDD, 1.0, 1, expect=2)
    assert fig["bad_decisions"] == 1
    assert fig["decisions_against_stage1"] == 1
    assert fig["unresolved_decisions"] == 0


def test_unresolved_decision_counted():
    rec = sr.make([consistent(701, 0.6, 15)], faults={(0, 12): "unresolved"})
    fig, _ = measure.measure_convert(rec, sr.VDD, 1.0, 1, expect=1)
    assert fig["bad_decisions"] == 1
    assert fig["unresolved_decisions"] == 1


@pytest.mark.parametrize("raw,k,misses", [(701, 12, 3), (300, 2, 2), (701, 15, 0), (300, 0, 0)])
def test_repeat_misses_against_the_lsb_decision(raw, k, misses):
    # RAW's bit 0 is the LSB decision: 701 took a one, so every zero among the repeats is a miss
    rec = sr.make([consistent(raw, 0.6 if raw & 1 else -0.6, k)])
    fig, _ = measure.measure_convert(rec, sr.VDD, 1.0, 1, expect=1)
    assert fig["repeat_misses"] == misses


def test_repeats_near_the_threshold_are_not_held():
    # residue 0.05 LSB: within 0.1 LSB, a noiseless tie may split the repeats
    rec = sr.make([consistent(701, 0.05, 8)])
    fig, _ = measure.measure_convert(rec, sr.VDD, 1.0, 1, expect=1)
    assert fig["repeat_misses"] == 0
    rec = sr.make([consistent(701, 0.15, 8)])
    fig, _ = measure.measure_convert(rec, sr.VDD, 1.0, 1, expect=1)
    assert fig["repeat_misses"] == 7


def test_missing_comparator_vector_fails():
    rec = sr.make([consistent(701, 0.6, 15)])
    del rec["cxn"]
    with pytest.raises(MeasureError):
        measure.measure_convert(rec, sr.VDD, 1.0, 1, expect=1)


def test_held_read_after_trk_top_not_trk_in():
    # the held value changes when TRK_IN falls (a cycle later): the conversion must keep the value
    # just after TRK_TOP fell
    rec = sr.make([conv(700, 0.0, 15)])
    t = rec["time"]
    e0 = 9
    t_in = sr.FIRST_EDGE + sr.PERIOD * (e0 + 5)
    rec["vheld"][(t > t_in - 20e-9) & (t < t_in + 100e-9)] += 3 * LSB
    fig, got = measure.measure_convert(rec, sr.VDD, 1.0, 1, expect=1)
    assert fig["max_error_lsb"] == pytest.approx(0.0, abs=1e-6)


def eval_window(n, conversion=0):
    """(falling edge, next rising edge) of evaluation n of a conversion in a synthetic record."""
    e0 = 9 + 32 * conversion
    return sr.FIRST_EDGE + sr.PERIOD * (e0 + n) + sr.PERIOD / 2, sr.FIRST_EDGE + sr.PERIOD * (e0 + n + 1)


def test_stage1_sign_read_at_the_trigger_not_before_or_after():
    # evaluation 16, the first repeat, decides a one (k = 15; the latch starts 2 ns after the falling
    # edge and passes 5 mV of split just after); DP - DN is wrong
    # before the trigger (a kick that stage 1 outgrows) and wrong again after it (the latch's swing
    # kicking DP and DN): neither counts, only the sign at the trigger does
    rec = sr.make([consistent(701, 0.6, 15)])
    t = rec["time"]
    fall, rise = eval_window(16)
    early = (t >= fall) & (t < fall + 1.5e-9)
    late = (t >= fall + 3e-9) & (t < rise)
    for w in (early, late):
        rec["cdp"][w], rec["cdn"][w] = 0.59, 0.61
    fig, _ = measure.measure_convert(rec, sr.VDD, 1.0, 1, expect=1)
    assert fig["bad_decisions"] == 0
    # the same sign turned at the trigger itself must count
    at = (t >= fall + 1.5e-9) & (t < fall + 3e-9)
    rec["cdp"][at], rec["cdn"][at] = 0.59, 0.61
    fig, _ = measure.measure_convert(rec, sr.VDD, 1.0, 1, expect=1)
    assert fig["decisions_against_stage1"] == 1


def test_latch_that_flips_after_starting_right_is_counted():
    # review of the first cut, R-1: the latch leaves +1.45 mV the right way, then one long step
    # puts it at -73.6 mV; DP - DN stays +10 mV (a one), the outputs show a zero
    rec = sr.make([consistent(701, 0.6, 15)])
    t = rec["time"]
    fall, rise = eval_window(20)
    w = (t >= fall) & (t < rise)
    rec["cxp"][w] = np.where(t[w] < fall + 3e-9, 1.45e-3, 0.0)
    rec["cxn"][w] = np.where(t[w] < fall + 3e-9, 0.0, sr.VDD)
    rec["coutp"][w], rec["coutn"][w] = 0.0, np.where(t[w] > fall + 5e-9, sr.VDD, 0.0)
    fig, _ = measure.measure_convert(rec, sr.VDD, 1.0, 1, expect=1)
    assert fig["decisions_against_stage1"] == 1


def test_halfstep_identical_runs_agree_and_a_changed_decision_counts():
    a = sr.make([consistent(701, 0.6, 15)])
    fig, _ = measure.measure_halfstep(a, sr.make([consistent(701, 0.6, 15)]), sr.VDD, 1.0, 1)
    assert fig["decisions_differ"] == 0
    # the second run's last three repeats came out zero, and its RAW differs too
    b = sr.make([{**consistent(701, 0.6, 12), "raw": 700}])
    fig, _ = measure.measure_halfstep(a, b, sr.VDD, 1.0, 1)
    assert fig["decisions_differ"] == 4
    fig, _ = measure.measure_halfstep(b, a, sr.VDD, 1.0, 1)
    assert fig["decisions_differ"] == 4


def test_halfstep_needs_one_conversion_a_run():
    a = sr.make([consistent(701, 0.6, 15)])
    with pytest.raises(MeasureError):
        measure.measure_halfstep(a, sr.make([consistent(701, 0.6, 15), consistent(701, 0.6, 15)]),
                                 sr.VDD, 1.0, 1)


def test_against_decisions_above_a_floor():
    # synth records put DP - DN at 10 mV: an against decision there is above a 5 mV floor and under
    # a 20 mV one; the CI count (bad_decisions) stays 1 either way
    rec = sr.make([consistent(701, 0.6, 15)], faults={(0, 12): "against"})
    convs = [c for c in measure.conversions(rec, sr.VDD) if not c["cut"]]
    lsb = 1.0 / 512
    low = measure.decision_checks(rec, sr.VDD, convs, lsb, floor_v=5e-3)
    high = measure.decision_checks(rec, sr.VDD, convs, lsb, floor_v=20e-3)
    assert low["against_above_floor"] == 1 and high["against_above_floor"] == 0
    assert low["bad_decisions"] == high["bad_decisions"] == 1
    assert low["against_max_stage1_mv"] == pytest.approx(10.0, abs=0.1)
    plain = measure.decision_checks(rec, sr.VDD, convs, lsb)
    assert "against_above_floor" not in plain
