"""Tests of the INL/DNL measurement of the datasheet's plots (python/ladse/plots.py)."""

import numpy as np
import pytest

from ladse import plots

LSB = 1.0 / 512


def ideal_ramp(steps=4):
    vin = np.arange(-512 * steps, 512 * steps) * LSB / steps + LSB / (2 * steps)
    raw = np.clip(np.floor(vin / LSB + 512), 0, 1023).astype(int)
    return raw, vin


def test_ideal_ramp_has_no_dnl_or_inl():
    raw, vin = ideal_ramp()
    dnl, inl = plots.inl_dnl(plots.transitions(raw, vin), LSB)
    assert np.nanmax(np.abs(dnl)) < 1e-9 and np.nanmax(np.abs(inl)) < 1e-9


def test_a_wide_code_shows_in_both_signs():
    raw, vin = ideal_ramp()
    raw = raw.copy()
    # code 601's inputs read as 600: code 600 twice as wide, code 601 gone
    sel = (vin >= (601 - 512) * LSB) & (vin < (602 - 512) * LSB)
    raw[sel] = 600
    dnl, _ = plots.inl_dnl(plots.transitions(raw, vin), LSB)
    assert dnl[600 - 1] == pytest.approx(1.0)      # code 600 twice as wide
    assert dnl[601 - 1] == pytest.approx(-1.0)     # code 601 squeezed to nothing


def test_garbled_params_fail(tmp_path):
    p = tmp_path / "afe.txt"
    p.write_text("c_p0 1e-15\nsigma_v\n")
    with pytest.raises(ValueError):
        plots.read_params(str(p))
