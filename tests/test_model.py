"""Tests of python/ladse/model.py: the figures on known signals, and the model itself with ideal parameters."""

import math
import os
import re

import numpy as np
import pytest

from ladse import model as M
from ladse import sar
from ladse.model import ModelError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LSB = 1.0 / 512


@pytest.fixture(scope="module")
def mdl(tmp_path_factory):
    return M.Model(tmp_path_factory.mktemp("model"), ROOT)


def test_sndr_of_a_known_sine():
    # amplitude 1 and 0.01 rms of white noise: 10 log10(0.5 / 1e-4) = 36.99 dB; half the amplitude 6 dB less
    rng = np.random.default_rng(5)
    n, cycles = 4096, 1031
    s = np.sin(2 * np.pi * cycles * np.arange(n) / n)
    e = rng.normal(0, 0.01, n)
    assert M.sndr_db(s + e, cycles) == pytest.approx(36.99, abs=0.2)
    assert M.sndr_db(0.5 * s + e, cycles) == pytest.approx(30.97, abs=0.2)
    assert M.sndr_db(-s + e + 3.0, cycles) == pytest.approx(36.99, abs=0.2)   # sign and DC do not count


def test_sndr_refuses_bad_records():
    with pytest.raises(ModelError):
        M.sndr_db(np.sin(np.arange(4096)), 2048)
    with pytest.raises(ModelError):
        M.sndr_db([1.0, math.nan] * 2048, 11)
    with pytest.raises(ModelError):
        M.sine_inputs(1.0, 4096, 1030)            # not prime
    with pytest.raises(ModelError):
        M.sine_inputs(1.0, 4000, 1031)            # not a power of 2


def test_sine_amplitude_is_dbfs_of_vref():
    x = M.sine_inputs(1.0)
    assert x.max() == pytest.approx(10 ** (-1 / 20), rel=1e-4)
    assert x.min() == pytest.approx(-10 ** (-1 / 20), rel=1e-4)


def test_worst_noise_both_orders():
    a = (-0.5, 0.30, 0.60)     # the worst estimated noise, gain 6.02 dB
    b = (0.5, 0.25, 0.45)      # the worst gain, 5.11 dB
    for pts in ([a, b], [b, a]):
        noise, gain = M.worst_noise(pts)
        assert noise == pytest.approx(0.30)
        assert gain == pytest.approx(20 * math.log10(0.45 / 0.25))
    with pytest.raises(ModelError):
        M.worst_noise([(0.0, 0.0, 0.5)])


def test_offset_sign_against_the_ideal_sar(mdl):
    # +0.75 LSB added to an input at the bin centre of code 600 gives code 601, as in sar.convert
    vin = (600 - 511.5) * LSB
    p = M.ideal_params(0.0)
    p["offset_v"] = M.offset_v_for(0.75, 1.0, 1.0)
    raw, _ = mdl.convert(p, [vin], 1, 1.0)
    ref, _, _ = sar.convert(np.array([600 - 511.5]), 0.0, [0] * 16, offset=0.75)
    assert raw[0] == ref[0] == 601


def test_static_codes_in_order_and_kick_sign(mdl):
    codes = [10, 200, 400, 624, 824, 1014]
    raw = M.static_codes(mdl, M.ideal_params(0.0), [(c - 511.5) * LSB for c in codes], 1, 1.0)
    assert list(raw) == codes
    # a kick that puts the threshold of every code with B9 set 2 LSB above those without: +0.5 LSB
    # (code 512's bin centre) fails the MSB test at +1 LSB, then passes every test 1 LSB low: 511;
    # the reverse kick passes the MSB test at -1 LSB and then code 513's at 0: 513
    p = M.ideal_params(0.0)
    assert list(M.static_codes(mdl, p, [0.5 * LSB], 1, 1.0)) == [512]
    p["kick_v"] = 2 * LSB
    assert list(M.static_codes(mdl, p, [0.5 * LSB], 1, 1.0)) == [511]
    p["kick_v"] = -2 * LSB
    assert list(M.static_codes(mdl, p, [0.5 * LSB], 1, 1.0)) == [513]


def leak_for(lsb_charge, code, lk_v=0.01, unit=2.13e-15):
    """lk_i0 that puts lsb_charge LSB into the low plate during the MSB test of code's bin centre (ideal
    parameters: no parasitic, plate at VCM - |input| / 2 for one 156.25 ns cycle; with lk_v = 10 mV the
    later tests, the plate 0.25 V higher, take e^-25 of it)."""
    v = 0.5 - abs(code - 511.5) * LSB / 2
    q = lsb_charge * LSB * 1024 * unit
    return q / 156.25e-9 * math.exp(v / 0.01)


def test_top_plate_leak_compresses_both_ends(mdl):
    # a leak into the plate below VCM moves it up: code 10 (top N low) reads high, 1014 (top P low)
    # reads low; 0.75 LSB of charge flips a bin centre, half of it (0.375) does not
    codes = [10, 1014]
    vin = [(c - 511.5) * LSB for c in codes]
    p = M.ideal_params(0.0)
    assert list(M.static_codes(mdl, p, vin, 1, 1.0)) == codes
    p.update(lk_i0=leak_for(0.75, 10), lk_v=0.01)
    assert list(M.static_codes(mdl, p, vin, 1, 1.0)) == [11, 1013]
    p.update(lk_i0=leak_for(0.375, 10))
    assert list(M.static_codes(mdl, p, vin, 1, 1.0)) == codes
    # inner codes keep their plates far above VSS: no change even at the larger leak
    p.update(lk_i0=leak_for(0.75, 10))
    assert list(M.static_codes(mdl, p, [(c - 511.5) * LSB for c in (200, 824)], 1, 1.0)) == [200, 824]


def test_garbled_model_output_fails(tmp_path):
    f = tmp_path / "out.txt"
    f.write_text("512 4100\n511 4090\n")
    raw, dout = M.read_codes(f, 2)
    assert list(raw) == [512, 511] and list(dout) == [4100, 4090]
    for text in ("512 4100\n", "512 4100\n511 x\n", "512 4100\n2000 4090\n", "512 4100\n511\n"):
        f.write_text(text)
        with pytest.raises(ModelError):
            M.read_codes(f, 2)
    with pytest.raises(ModelError):
        M.read_codes(tmp_path / "none.txt", 2)


def test_parameter_file_refuses_gaps(tmp_path):
    p = M.ideal_params(1e-3)
    del p["kick_v"]
    with pytest.raises(ModelError):
        M.write_params(tmp_path / "a.txt", p)
    p = M.ideal_params(1e-3)
    p["c_p9"] = 0.0
    with pytest.raises(ModelError):
        M.write_params(tmp_path / "a.txt", p)
    for name, value in (("lk_i0", -1e-9), ("lk_v", 0.0)):
        p = M.ideal_params(1e-3)
        p[name] = value
        with pytest.raises(ModelError):
            M.write_params(tmp_path / "a.txt", p)


def estimator_map_point(table, sigma):
    path = os.path.join(ROOT, "docs", "estimator_map.txt")
    for line in open(path):
        m = re.match(r"\s*([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+(-?[\d.]+)\s*$", line)
        if m and float(m[1]) == table and float(m[2]) == sigma:
            return float(m[3]), float(m[4])
    raise AssertionError(f"no point {table} {sigma} in {path}")


@pytest.mark.parametrize("sigma", [0.45, 0.75])
def test_ideal_model_reproduces_the_estimator_map(mdl, sigma):
    # the map: worst over nine offsets of an ideal SAR with the kT/C of 2.15 pF a side at 300 K, 20000
    # conversions a point; here 2000 a point, so the rms figures carry about 1.6 % of sampling error
    # each (0.004 LSB, 0.2 dB)
    want_noise, want_gain = estimator_map_point(0.55, sigma)
    p = M.ideal_params(sigma * LSB, unit=2.15e-12 / 1024, temp_k=300.0)
    p["ktc"] = 1
    noise, gain, plain, points = M.noise(mdl, p, 1, 1.0, 1.0, conversions=2000)
    assert len(points) == 9
    assert noise == pytest.approx(want_noise, abs=0.015)
    assert gain == pytest.approx(want_gain, abs=0.6)
