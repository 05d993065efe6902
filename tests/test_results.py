"""The README's results table from a signoff report."""

import pytest

from ladse import results

REPORT = {"verdict": "OPEN", "name": "ladse", "checks": {"spec": {"items": [
    {"name": "convert_tt", "status": "pass", "text": "0.9 LSB (at most 2) at tt"},
    {"name": "noise", "status": "fail", "text": "there is no [[bench]] named model yet"},
    {"name": "offset", "status": "fail", "text": "6.9 mV (at most 5) at tt"}]}}}


def test_table_states():
    t = results.table(REPORT, "run X")
    assert "| convert_tt | 0.9 LSB (at most 2) at tt | met |" in t
    assert "| noise | there is no [[bench]] named model yet | not built yet |" in t
    assert "| offset | 6.9 mV (at most 5) at tt | not met |" in t
    assert "run X" in t and "Configuration ladse" in t and "figures schematic." in t
    drawn = dict(REPORT, inputs={"build/layout/ladse_comp.gds": "x", "benches/a.sp": "y"})
    assert results.drawn_cells(drawn) == ["ladse_comp"]
    assert "figures extracted ladse_comp; other blocks schematic." in results.table(drawn, "run X")


def test_splice_and_missing_marker():
    readme = "a\n<!-- results:begin -->\nold\n<!-- results:end -->\nb\n"
    out = results.splice(readme, "new")
    assert "old" not in out and "new" in out and out.startswith("a\n") and out.endswith("b\n")
    with pytest.raises(ValueError):
        results.splice("no markers", "new")


def test_report_without_spec_fails():
    with pytest.raises(ValueError):
        results.table({"checks": {}}, "run X")


def write_sample(root, corner, n, text):
    d = root / "spec" / "offset" / f"{corner}_sample_{n}"
    d.mkdir(parents=True)
    (d / "run.log").write_text(text)


def test_offset_stats_known_answer(tmp_path):
    # tt: +3 and -1 mV: mean +1, rms sqrt(5); fast_hot: 4 mV alone
    write_sample(tmp_path, "tt", 1, "trial 0\noffset_mv = 3\n")
    write_sample(tmp_path, "tt", 2, "offset_mv = -1.0\n")
    write_sample(tmp_path, "fast_hot", 1, "offset_mv = 4\n")
    st = results.offset_stats(str(tmp_path))
    assert st["tt"] == (2, pytest.approx(1.0), pytest.approx(5 ** 0.5))
    assert st["fast_hot"] == (1, pytest.approx(4.0), pytest.approx(4.0))
    assert "tt mean +1.00 mV, rms 2.24 mV (2 samples)" in results.offset_line("ladse_fe", st)


def test_offset_stats_garbled_or_missing_fails(tmp_path):
    with pytest.raises(ValueError):
        results.offset_stats(str(tmp_path))
    write_sample(tmp_path, "tt", 1, "offset: no valid decision\n")
    with pytest.raises(ValueError):
        results.offset_stats(str(tmp_path))


def test_values_side_by_side(tmp_path):
    old = tmp_path / "old.csv"
    old.write_text("# run A (schematic)\nrow,where,value,unit,netlist\n"
                   "offset,tt,4.4675,mV,schematic\n")
    new = tmp_path / "new.csv"
    new.write_text("row,where,value,unit,netlist\noffset,tt,4.9,mV,extracted\n"
                   "offset,fast_hot,6.1,mV,extracted\n")
    t = results.side_by_side(results.read_values(str(old)),
                             [("ladse_fe", ["ladse_comp"], results.read_values(str(new)))])
    assert ("| ladse_fe | offset | tt | 4.468 mV | 4.9 mV | extracted ladse_comp; other blocks "
            "schematic (extracted) |") in t
    assert "| ladse_fe | offset | fast_hot | - | 6.1 mV |" in t
    bad = tmp_path / "bad.csv"
    bad.write_text("a,b\n1,2\n")
    with pytest.raises(ValueError):
        results.read_values(str(bad))
