"""Tests of python/ladse/deck.py: composing a block deck, and reading its run's log."""

import pytest

from ladse import deck
from ladse.deck import DeckError

HEADER = """* tt sample
.lib /kit/models/cornerMOSlv.lib mos_ff
.option seed=3
.temp 125
.param vdd=1.32
.param vref=1.0
"""


def files(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt ladse_comp INP INN CLK OUTP OUTN VDD VSS\n.ends\n")
    (tmp_path / "header.spice").write_text(HEADER)
    sub = tmp_path / "circuits"
    sub.mkdir()
    (sub / "comp.sp").write_text(
        "* comp\n.subckt ladse_comp INP INN CLK OUTP OUTN VDD VSS\nXM1 a b c d sg13_lv_nmos w=1u l=1u\n.ends\n"
        ".subckt ladse_comp_s1 A B\nR1 A B 1k\n.ends\n"
        ".subckt sg13g2_nor2_1 Y A B VDD VSS\nXM9 y a b c sg13_lv_nmos w=1u l=1u\n.ends\n")
    b = tmp_path / "benches"
    b.mkdir()
    (b / "blk.sp").write_text(
        "Block title line\n.include ../circuits/comp.sp\nX1 a b c d e vdd 0 ladse_comp\n"
        ".model u d_cosim simulation=\"ivlng\" sim_args=[\"$ROOT/ctl.vvp\"]\n"
        "V1 a 0 {vdd}\n.control\necho \"x = 1\"\n.endc\n.end\n")
    (tmp_path / "ctl.vvp").write_text("")
    return b / "blk.sp"


def test_compose_drops_listed_and_kit_cells(tmp_path):
    path, temp = deck.compose(files(tmp_path), tmp_path / "header.spice", tmp_path / "cells.spice",
                              ["ladse_comp", "ladse_cdac"], tmp_path / "run", tmp_path)
    text = path.read_text()
    assert temp == 125
    assert "Block title line" not in text
    assert "XM1" not in text                    # the include's copy of the listed cell is gone
    assert "XM9" not in text                    # and its kit cell's
    assert ".subckt ladse_comp_s1 A B" in text  # its other subcircuits stay
    assert f'.include "{(tmp_path / "cells.spice").resolve()}"' in text
    assert text.index("cells.spice") < text.index("X1 a b c d e")
    assert text.count(".end\n") == 1 and text.rstrip().endswith(".end")
    assert "$ROOT" not in text and 'sim_args=["./cosim' in text
    links = list((tmp_path / "run").glob("cosim*"))
    assert len(links) == 1 and links[0].resolve() == (tmp_path / "ctl.vvp").resolve()
    assert f'sim_args=["./{links[0].name}"]' in text


def test_compose_at_nominal_keeps_process_and_vref(tmp_path):
    path, temp = deck.compose(files(tmp_path), tmp_path / "header.spice", tmp_path / "cells.spice",
                              ["ladse_comp"], tmp_path / "run", tmp_path, at_nominal=True)
    text = path.read_text()
    assert temp == 27
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text
    assert ".temp 125" not in text and "vdd=1.32" not in text
    assert "mos_ff" in text and ".param vref=1.0" in text and ".option seed=3" in text


def test_nominal_devices_drop_the_mismatch_sections(tmp_path):
    (tmp_path / "h.spice").write_text(".lib /kit/cornerMOSlv.lib mos_ss_mismatch\n.lib /kit/cornerCAP.lib cap_wcs_mismatch\n"
                                      ".option seed=4\n.temp -40\n.param vdd=1.08\n")
    text = deck.header_text(tmp_path / "h.spice", nominal_devices=True)
    assert ".lib /kit/cornerMOSlv.lib mos_ss\n" in text and ".lib /kit/cornerCAP.lib cap_wcs\n" in text
    assert "mismatch" not in text and ".temp -40" in text
    assert "mos_ss_mismatch" in deck.header_text(tmp_path / "h.spice")


def test_header_without_temp_cannot_move(tmp_path):
    (tmp_path / "h.spice").write_text(".param vdd=1.2\n")
    with pytest.raises(DeckError):
        deck.header_text(tmp_path / "h.spice", at_nominal=True)


def test_deck_may_not_set_the_corner(tmp_path):
    d = tmp_path / "d.sp"
    d.write_text("title\n.temp 27\nR1 a 0 1\n")
    with pytest.raises(DeckError):
        deck.deck_body(d, set(), tmp_path)


def test_missing_cosim_file_fails(tmp_path):
    with pytest.raises(DeckError):
        deck.link_cosim(['.model u d_cosim simulation="ivlng" sim_args=["/no/such/file.vvp"]'], tmp_path)


LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
sigma_lsb = 5.160800e-01
atten = 0.921
tdec                =  1.23e-09 at=  2e-09
"""


def test_log_values_known_answer():
    v = deck.check_log(LOG, ["sigma_lsb", "atten", "tdec"], temp=27)
    assert v == {"sigma_lsb": pytest.approx(0.51608), "atten": pytest.approx(0.921), "tdec": pytest.approx(1.23e-9)}


def test_log_error_line_raises():
    with pytest.raises(DeckError):
        deck.check_log(LOG + "Error: no such vector v(xfe.topp)\n", ["atten"], temp=27)
    with pytest.raises(DeckError):
        deck.check_log(LOG + "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", ["atten"], temp=27)


def test_log_missing_figure_raises():
    with pytest.raises(DeckError):
        deck.check_log(LOG, ["atten", "kick_lsb"], temp=27)
    with pytest.raises(DeckError):            # a figure that is not a number is not printed
        deck.check_log(LOG + "kick_lsb = nan\n", ["kick_lsb"], temp=27)


def test_log_failed_measure_raises():
    with pytest.raises(DeckError):
        deck.check_log(LOG + "meas tran tx2 when xcm=0.024 rise=1 failed!\n", ["atten"], temp=27)
    with pytest.raises(DeckError):
        deck.check_log(LOG + "tx2 = failed\n", ["atten"], temp=27)


def test_log_wrong_or_no_temperature_raises():
    with pytest.raises(DeckError):
        deck.check_log(LOG, ["atten"], temp=125)
    with pytest.raises(DeckError):
        deck.check_log("atten = 0.9\n", ["atten"], temp=27)


def test_run_ngspice_known_answer_and_failure(tmp_path):
    (tmp_path / "header.spice").write_text(".temp 27\n.param vdd=1.2\n.param vref=1.0\n")
    (tmp_path / "cells.spice").write_text("* none\n")
    good = tmp_path / "good.sp"
    good.write_text("divider\nV1 a 0 {vdd}\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nlet vb = v(b)\n"
                    "echo \"vb = $&vb\"\n.endc\n.end\n")
    v = deck.run(good, ["vb"], tmp_path / "g", [], tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    assert v["vb"] == pytest.approx(0.9, rel=1e-6)
    bad = tmp_path / "bad.sp"
    bad.write_text("divider\nV1 a 0 {vdd}\nR1 a 0 1k\n.control\nop\nquit 1\n.endc\n.end\n")
    with pytest.raises(DeckError):
        deck.run(bad, [], tmp_path / "b", [], tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
