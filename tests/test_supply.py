"""Tests of the pd and power post scripts' readers (python/ladse/supply.py, logic_power.py)."""

import os

import pytest

from conftest import CASES
from ladse import supply
from ladse.logic_power import PowerError, parse_power_report


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_deck_figure_known():
    assert supply.deck_figure(read("pd_run_sample.log"), "analog_current_na") == 31.25
    assert supply.deck_figure(read("pd_run_sample.log"), "vdd_current_na") == 25.0


def test_deck_figure_missing_or_twice_fails():
    with pytest.raises(supply.SupplyError):
        supply.deck_figure(read("pd_run_sample.log"), "analog_power_uw")
    with pytest.raises(supply.SupplyError):
        supply.deck_figure("x = 1\nx = 2\n", "x")


REPORT = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           9.424926e-06 2.644413e-07 2.814774e-08 9.717515e-06  86.3%
------------------------------------------------------------------------
Total                1.018606e-05 1.022565e-06 5.201590e-08 1.126064e-05 100.0%
"""


def test_power_report_known():
    total, leak = parse_power_report(REPORT)
    assert total == pytest.approx(11.26064e-6)
    assert leak == pytest.approx(52.0159e-9)


def test_power_report_garbled_fails():
    with pytest.raises(PowerError):
        parse_power_report(REPORT.replace("Total   ", "Totals  "))
    with pytest.raises(PowerError):
        parse_power_report(REPORT.replace("1.126064e-05", "2.126064e-05"))
    with pytest.raises(PowerError):
        parse_power_report(REPORT.replace("5.201590e-08", "n/a"))
