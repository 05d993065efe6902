"""Offset by part: the drawn comparator's devices found by part, the mismatch switch, the figures."""

import math
import os
import random

import pytest

from ladse import offset_parts as op

ROOT = os.path.join(os.path.dirname(__file__), "..")
# the drawn second cut's schematic (a copy of circuits/ladse_comp.sp as of that cut), which DRAWN draws
SCHEMATIC = open(os.path.join(ROOT, "tests", "data", "ladse_comp_second_cut.sp")).read()

# A drawn comparator as Magic writes it: devices renumbered, internal nets renamed, the pair in
# 0.5 um fingers with four dummies on the tail, source and drain in either order.
DRAWN = [
    ("n", "VSS", "d1", "x1", 0.4, 0.5), ("p", "VDD", "cb", "cd", 0.15, 1), ("n", "VSS", "cb", "cd", 0.15, 0.13),
    ("p", "y1", "x1", "VDD", 0.3, 0.13), ("n", "t", "INP", "d0", 0.5, 6), ("n", "t", "t", "t", 0.5, 0.3),
    ("p", "VDD", "x0", "y0", 0.3, 0.13), ("n", "t", "INN", "d1", 0.5, 6), ("n", "t", "t", "t", 0.5, 0.3),
    ("p", "x1", "x0", "t2", 0.6, 0.3), ("n", "d1", "INN", "t", 0.5, 6), ("n", "VSS", "CLK", "cb", 0.3, 0.13),
    ("n", "x1", "x0", "VSS", 0.5, 0.3), ("p", "VDD", "CLK", "cb", 0.5, 0.13), ("n", "d0", "INP", "t", 0.5, 6),
    ("n", "y1", "x1", "VSS", 0.15, 0.13), ("n", "VSS", "x0", "y0", 0.15, 0.13), ("p", "OUTN", "y1", "VDD", 0.6, 0.13),
    ("n", "OUTN", "y1", "VSS", 0.3, 0.13), ("n", "t", "t", "t", 0.5, 0.3), ("p", "VDD", "y0", "OUTP", 0.6, 0.13),
    ("n", "VSS", "y0", "OUTP", 0.3, 0.13), ("n", "t", "t", "t", 0.5, 0.3), ("p", "t2", "x1", "x0", 0.6, 0.3),
    ("p", "VDD", "cb", "t2", 0.3, 1), ("n", "t", "CLK", "VSS", 0.3, 0.5), ("p", "VDD", "cd", "d1", 0.15, 0.13),
    ("p", "d0", "cd", "VDD", 0.15, 0.13), ("n", "x0", "d0", "VSS", 0.4, 0.5), ("n", "VSS", "x1", "x0", 0.5, 0.3),
]
WANT = {"pair": {4, 7, 10, 14}, "mr34": {0, 28}, "mp_mt2": {9, 23, 24}, "mn34": {12, 29}, "mr12": {26, 27}}


def netlist(devs, order=None):
    order = order if order is not None else range(len(devs))
    lines = []
    for i in order:
        t, d, g, s, w, l = devs[i]
        body = "VSS" if t == "n" else "VDD"
        lines.append(f"X{i} {d} {g} {s} {body} sg13_lv_{t}mos ad=0.1p w={w}u l={l}u pre_layout=0")
    return "\n".join(lines + ["Cw0 d0 VSS 1e-15"])


@pytest.mark.parametrize("seed", [1, 2])
def test_parts_found_by_connection_in_any_order(seed):
    order = list(range(len(DRAWN)))
    random.Random(seed).shuffle(order)
    part, devs = op.classify_comp(netlist(DRAWN, order))
    for key, idx in WANT.items():
        assert {int(n[1:]) for n, p in part.items() if p == key} == idx, key
    assert sum(1 for p in part.values() if p == "rest") == 17
    op.check_counts(part, devs, SCHEMATIC)


def test_a_missing_or_resized_device_fails():
    short = [d for i, d in enumerate(DRAWN) if i != 15]
    part, devs = op.classify_comp(netlist(short))
    with pytest.raises(ValueError, match="rest"):
        op.check_counts(part, devs, SCHEMATIC)
    with pytest.raises(ValueError, match="latch nodes"):
        op.classify_comp(netlist([d for i, d in enumerate(DRAWN) if i != 28]))
    resized = list(DRAWN)
    resized[26] = ("p", "VDD", "cd", "d1", 0.15, 0.6)
    part, devs = op.classify_comp(netlist(resized))
    with pytest.raises(ValueError, match="mr12"):
        op.check_counts(part, devs, SCHEMATIC)


def test_garbled_netlists_fail():
    with pytest.raises(ValueError):
        op.classify_comp("* nothing here\n")
    with pytest.raises(ValueError):
        op.classify_comp(netlist([d for d in DRAWN if d[2] not in ("INP", "INN")]))
    with pytest.raises(ValueError):
        op.mos_lines("X1 a b c d sg13_lv_nmos w=1u")


def test_mark_off_switches_only_the_others():
    text = ("X1 a b c d sg13_lv_nmos w=1u l=1u\n.subckt cell A B\nX2 A B cap_cmim w=5u l=5u\n"
            "X3 A B c d sg13_lv_pmos w=1u\n+ l=1u\nX4 A B other\n.ends\n")
    out = op.mark_off(text, lambda cell, inst: inst == "X2")
    lines = out.splitlines()
    assert lines[0].endswith("mm_ok=0") and "mm_ok" not in lines[2]
    assert lines[4] == "+ l=1u mm_ok=0" and "mm_ok" not in lines[3] and "mm_ok" not in lines[5]
    out = op.mark_off(text, lambda cell, inst: inst != "X2")
    assert out.count("mm_ok=0") == 1 and "cap_cmim w=5u l=5u mm_ok=0" in out
    with pytest.raises(ValueError):
        op.mark_off("X1 a b cap_cmim w=1u l=1u mm_ok=1\n", lambda c, i: False)


def test_every_instance_has_a_part():
    assert op.part_of("ladse_bootsw", "X3", {}) == "switches"
    assert op.part_of("sg13g2_inv_1", "XN0", {}) == "kit"
    assert op.part_of("ladse_drv_out", "XMS", {}) == "kit"
    assert op.part_of("ladse_comp", "X4", {"X4": "pair"}) == "pair"
    for cell, inst in ((None, "X1"), ("ladse_other", "X1"), ("ladse_comp", "X99")):
        with pytest.raises(ValueError):
            op.part_of(cell, inst, {"X4": "pair"})


def test_sigma_and_offset_figures():
    assert op.sigma([1, -1, 1, -1]) == pytest.approx(math.sqrt(4 / 3))
    assert op.sigma([0, 2]) == pytest.approx(math.sqrt(2))
    with pytest.raises(ValueError):
        op.sigma([1.0])
    assert op.offset_of("trial 3: vd 0.002 V\noffset_mv = -3.25\n") == -3.25
    for bad in ("offset: threshold below the search range\n", "offset_mv = 1\noffset_mv = 2\n",
                "offset_mv = x\n"):
        with pytest.raises(ValueError):
            op.offset_of(bad)
    assert op.si("0.5u") == pytest.approx(5e-7) and op.si("640.00n") == pytest.approx(6.4e-7)
    with pytest.raises(ValueError):
        op.si("5q")
