"""The README's results table from a signoff report."""

import pytest

from ladse import results

REPORT = {"verdict": "OPEN", "checks": {"spec": {"items": [
    {"name": "convert_tt", "status": "pass", "text": "0.9 LSB (at most 2) at tt"},
    {"name": "noise", "status": "fail", "text": "there is no [[bench]] named model yet"},
    {"name": "offset", "status": "fail", "text": "6.9 mV (at most 5) at tt"}]}}}


def test_table_states():
    t = results.table(REPORT, "run X")
    assert "| convert_tt | 0.9 LSB (at most 2) at tt | met |" in t
    assert "| noise | there is no [[bench]] named model yet | not built yet |" in t
    assert "| offset | 6.9 mV (at most 5) at tt | not met |" in t
    assert "run X" in t


def test_splice_and_missing_marker():
    readme = "a\n<!-- results:begin -->\nold\n<!-- results:end -->\nb\n"
    out = results.splice(readme, "new")
    assert "old" not in out and "new" in out and out.startswith("a\n") and out.endswith("b\n")
    with pytest.raises(ValueError):
        results.splice("no markers", "new")


def test_report_without_spec_fails():
    with pytest.raises(ValueError):
        results.table({"checks": {}}, "run X")
