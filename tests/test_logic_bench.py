"""Tests of the logic benches' driver (python/ladse/logic_bench.py)."""

import os

import pytest

from conftest import CASES
from ladse import logic_bench as lb


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_known_logs():
    assert lb.parse(read("logic_bench_run.log"), "logic") == {"failures": 3, "checks": 321959, "conversions": 1192}
    assert lb.parse(read("reset_run.log"), "reset") == {"unknown_outputs": 24, "samples": 566}


def test_truncated_log_fails():
    text = read("logic_bench_run.log")
    with pytest.raises(lb.BenchError, match="did not reach its end"):
        lb.parse(text.split("ladse_logic_tb: end")[0], "logic")
    with pytest.raises(lb.BenchError):
        lb.parse(text.split("failures =")[0], "logic")
    with pytest.raises(lb.BenchError):
        lb.parse("", "reset")


@pytest.mark.parametrize("old, new", [
    ("failures = 3", "failures = 3x"),
    ("failures = 3", "failures = -3"),
    ("failures = 3", "failures ="),
    ("failures = 3", "failures = 3\nfailures = 0"),
    ("checks = 321959", "checks = 0"),
    ("conversions = 1192", "conversions = 0"),
])
def test_garbled_log_fails(old, new):
    text = read("logic_bench_run.log")
    assert old in text
    with pytest.raises(lb.BenchError):
        lb.parse(text.replace(old, new), "logic")


def test_figure_after_the_end_fails():
    text = read("reset_run.log").replace("unknown_outputs = 24\n", "")
    with pytest.raises(lb.BenchError, match="after"):
        lb.parse(text + "unknown_outputs = 0\n", "reset")


def test_the_other_bench_log_fails():
    with pytest.raises(lb.BenchError):
        lb.parse(read("reset_run.log"), "logic")


def test_afe_parameters_nominal():
    p = lb.afe_parameters()
    assert len(p) == 33 and p["lk_i0"] == 0.0
    assert p["c_p0"] == pytest.approx(2.1e-15) and p["c_n9"] == pytest.approx(512 * 2.1e-15)
    assert p["c_pd"] == p["c_nd"] == pytest.approx(2.1e-15)
    assert sum(p[f"c_p{i}"] for i in range(10)) + p["c_pd"] == pytest.approx(1024 * 2.1e-15)
    # 0.55 LSB of 1.953 mV, attenuated by 2.1504 / (2.1504 + 0.15) pF
    assert p["sigma_v"] == pytest.approx(1.00417e-3, rel=1e-4)
    assert p["offset_v"] == p["kick_v"] == p["mem_v"] == 0.0 and p["ktc"] == 1


def test_afe_file_names_the_model_reads(tmp_path):
    path = tmp_path / "afe.txt"
    lb.write_afe(path, lb.afe_parameters())
    lines = path.read_text().splitlines()
    names = [line.split()[0] for line in lines]
    model = open(os.path.join(lb.ROOT, "model", "ladse_afe_model.sv")).read()
    assert len(lines) == 33
    assert all(f'"{n}"' in model for n in names)
    assert float(dict(line.split() for line in lines)["c_p9"]) == pytest.approx(1.0752e-12)
    bad = lb.afe_parameters()
    del bad["lk_v"]
    with pytest.raises(lb.BenchError):
        lb.write_afe(path, bad)


def test_table_file(tmp_path):
    path = tmp_path / "table.txt"
    lb.write_table(path)
    rows = [[int(v) for v in line.split()] for line in path.read_text().splitlines()]
    assert [r[15] for r in rows] == [9, 10, 11, 12]
    assert [r[0] for r in rows] == [-9, -10, -11, -12]
    assert all(r[k] == -r[15 - k] for r in rows for k in range(16))
    with pytest.raises(lb.BenchError):
        lb.write_table(path, [[0] * 16] * 3)
    with pytest.raises(lb.BenchError):
        lb.write_table(path, [[0] * 15] * 4)


def test_missing_tool_fails(tmp_path):
    with pytest.raises(lb.BenchError, match="cannot start"):
        lb.run("reset", str(tmp_path), iverilog=str(tmp_path / "no_iverilog"))


def test_missing_source_fails(tmp_path):
    with pytest.raises(lb.BenchError, match="compile failed"):
        lb.run("reset", str(tmp_path / "run"), root=str(tmp_path))


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert lb.main(["logic"]) == 1
