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


def test_row_figure_known_answers():
    assert results.row_figure("0.649981 LSB (at most 2) at tt") == (0.649981, "LSB", "at most", 2.0, "tt")
    assert results.row_figure("4.918181 mV (at most 5) at tt, sigma of 30 samples") == \
        (4.918181, "mV", "at most", 5.0, "tt")
    assert results.row_figure("5.38 dB (at least 5) at slow_cold; 3 values from 5.38 to 6.55") == \
        (5.38, "dB", "at least", 5.0, "slow_cold")
    assert results.row_figure("0 (at most 0) at tt") == (0.0, "", "at most", 0.0, "tt")
    assert results.row_figure("there is no [[bench]] named model yet") is None


def test_datasheet_margin_signs():
    rep = {"name": "ladse", "verdict": "OPEN", "checks": {"spec": {"items": [
        {"name": "noise", "status": "pass", "text": "0.3 LSB (at most 0.4) at fast_hot"},
        {"name": "noise_gain", "status": "fail", "text": "4.5 dB (at least 5) at slow_cold"}]}}}
    t = results.datasheet_rows(rep, {"noise": "model.noise_lsb", "noise_gain": "model.noise_gain_db"}, "run X")
    assert "| noise | at most 0.4 LSB | 0.3 LSB | fast_hot | +0.1 LSB | model" in t
    assert "| noise_gain | at least 5 dB | 4.5 dB | slow_cold | -0.5 dB | model" in t
    with pytest.raises(ValueError):
        results.datasheet_rows({"checks": {}}, {}, "run X")


def test_side_by_side_names_the_model():
    values = {("noise", "tt"): ("0.3", "LSB", "schematic"), ("convert", "tt"): ("0.6", "LSB", "schematic")}
    t = results.side_by_side({}, [("ladse", ["ladse_comp"], values,
                                   {"noise": "model.noise_lsb", "convert": "convert.max_error_lsb"})])
    assert "| ladse | noise | tt | - | 0.3 LSB | model (" in t
    assert "| ladse | convert | tt | - | 0.6 LSB | extracted ladse_comp; other blocks schematic (schematic) |" in t
