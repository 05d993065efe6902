"""The committed capacitor array equals its generator's output, with 1024 separate unit instances."""

import os
import re

from ladse import gen_cdac

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_committed_array_is_generated(tmp_path, monkeypatch):
    out = tmp_path / "ladse_cdac.sp"
    monkeypatch.setattr(gen_cdac, "OUT", out)
    gen_cdac.main()
    with open(os.path.join(ROOT, "circuits", "ladse_cdac.sp")) as f:
        assert out.read_text() == f.read()


def test_unit_counts_and_no_m():
    with open(os.path.join(ROOT, "circuits", "ladse_cdac.sp")) as f:
        text = f.read()
    units = re.findall(r"^XC(B\d|BD)_\d+ TOP (\S+) cap_cmim w=1.14u l=1.14u$", text, re.M)
    assert len(units) == 1024
    per = {}
    for group, net in units:
        assert group == net
        per[group] = per.get(group, 0) + 1
    assert per == {**{f"B{b}": 1 << b for b in range(10)}, "BD": 1}
    assert not re.search(r"^[^*].*\bm\s*=", text, re.M)    # no m= on any element line
