"""Offset by part: mismatch left on in one part of the front end only."""

import math
import re

# The parts, in the order of the table. Each comparator part names its schematic devices
# (circuits/ladse_comp.sp); the others are whole cells.
PARTS = [
    ("pair", "input pair XM1/XM2"),
    ("mr34", "stage 2 sensing MR3/MR4"),
    ("mp_mt2", "stage 2 latch PMOS MP3/MP4 and tail MT2"),
    ("mn34", "latch NMOS MN3/MN4"),
    ("mr12", "precharge MR1/MR2"),
    ("rest", "rest of the comparator (clocks, stage-1 tail and its bias, buffers, pair dummies)"),
    ("switches", "four sampling switches and the arrays"),
    ("kit", "kit cells and drivers"),
]
SCHEMATIC = {
    "pair": ["XM1", "XM2"],
    "mr34": ["XMR3", "XMR4"],
    "mp_mt2": ["XMP3", "XMP4", "XMT2"],
    "mn34": ["XMN3", "XMN4"],
    "mr12": ["XMR1", "XMR2"],
}
# "rest" is every other MOS device of the schematic (clocks, the stage-1 tail and its bias, buffers)
# The drawing splits each pair device in two fingers (the cross-coupled quad) and adds four end
# dummies (all terminals on the tail), which LVS drops; they count with "rest".
FINGERS = {"pair": 2}
DUMMIES = 4
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
MISMATCH_DEVICES = MOS + ("cap_cmim",)
SWITCH_CELLS = {"ladse_bootsw", "ladse_fe", "ladse_fe2"}
KIT_CELLS = re.compile(r"^(sg13g2_\w+|ladse_drv|ladse_drv_out)$")
PORTS = ("INP", "INN", "CLK", "OUTP", "OUTN", "VDD", "VSS")


def si(text):
    """A SPICE number with its scale letter: '0.5u' -> 5e-07."""
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not m:
        raise ValueError(f"not a number: {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(m[1]) * scale.get(m[2], 1.0)


def mos_lines(text):
    """[(name, [d, g, s, b], model, w, l)] of the MOS lines of one subcircuit's text."""
    out = []
    for line in text.splitlines():
        f = line.split()
        if len(f) < 6 or not f[0][0] in "Xx" or f[5] not in MOS:
            continue
        p = dict(kv.split("=", 1) for kv in f[6:] if "=" in kv)
        if "w" not in p or "l" not in p:
            raise ValueError(f"MOS without w or l: {line!r}")
        out.append((f[0], f[1:5], f[5], si(p["w"]), si(p["l"])))
    return out


def subckts(text):
    """{name: (ports, body lines)} of a netlist; lines outside any subcircuit under None."""
    found, name, body = {None: ([], [])}, None, None
    for line in text.splitlines():
        f = line.split()
        if f and f[0].lower() == ".subckt":
            if name is not None:
                raise ValueError(f"nested .subckt {f[1]}")
            name, body = f[1], []
            found[name] = ([x for x in f[2:] if "=" not in x], body)
        elif f and f[0].lower() == ".ends":
            if name is None:
                raise ValueError(".ends outside a subcircuit")
            name = None
        else:
            (body if name is not None else found[None][1]).append(line)
    if name is not None:
        raise ValueError(f"subcircuit {name} not closed")
    return found


def classify_comp(text):
    """{device name: part} for the extracted ladse_comp, found by type, size and connections:
    the pair has its gates on INP/INN and a common tail; MR3/MR4 are NMOS with a gate on a pair
    drain (D) and a terminal on VSS; MN3/MN4 NMOS and MP3/MP4 PMOS have gate and drain on the
    latch nodes (MR3/MR4's drains); MT2 is the PMOS from VDD to MP3/MP4's common terminal; MR1/MR2
    are PMOS between VDD and a D; dummies have all terminals on the tail; the rest are the
    clock inverters, the stage-1 tail (CLK to the tail) and the buffers."""
    devs = mos_lines(text)
    if not devs:
        raise ValueError("no MOS in ladse_comp")
    part = {}
    pair = [d for d in devs if d[2] == "sg13_lv_nmos" and d[1][1] in ("INP", "INN")]
    if not pair:
        raise ValueError("no input pair (NMOS gated by INP/INN)")
    sd = [{d[1][0], d[1][2]} for d in pair]
    tail = set.intersection(*sd)
    if len(tail) != 1:
        raise ValueError(f"pair fingers share no single tail net: {sd}")
    tail = tail.pop()
    dnode = {d[1][1]: (d[1][0] if d[1][2] == tail else d[1][2]) for d in pair}
    if len(set(dnode.values())) != 2 or len(dnode) != 2:
        raise ValueError(f"pair drains not two nets: {dnode}")
    for d in pair:
        part[d[0]] = "pair"
    dnets = set(dnode.values())

    def other(d, net):
        return d[1][2] if d[1][0] == net else d[1][0] if d[1][2] == net else None

    xnets = set()
    for d in devs:
        if d[0] in part:
            continue
        n, g = d[1], d[1][1]
        if d[2] == "sg13_lv_nmos" and n[0] == n[1] == n[2] == tail:
            part[d[0]] = "dummy"
        elif d[2] == "sg13_lv_nmos" and g in dnets and other(d, "VSS"):
            part[d[0]] = "mr34"
            xnets.add(other(d, "VSS"))
        elif d[2] == "sg13_lv_pmos" and other(d, "VDD") in dnets:
            part[d[0]] = "mr12"
    if len(xnets) != 2:
        raise ValueError(f"latch nodes not two nets: {xnets}")
    t2 = set()
    for d in devs:
        if d[0] in part:
            continue
        n, g = d[1], d[1][1]
        if g in xnets and (n[0] in xnets - {g} or n[2] in xnets - {g}):
            if d[2] == "sg13_lv_nmos" and other(d, "VSS") in xnets:
                part[d[0]] = "mn34"
            elif d[2] == "sg13_lv_pmos":
                part[d[0]] = "mp_mt2"
                t2.add(other(d, (xnets - {g}).pop()))
    if len(t2) != 1:
        raise ValueError(f"latch PMOS share no single tail net: {t2}")
    t2 = t2.pop()
    for d in devs:
        if d[0] in part:
            continue
        if d[2] == "sg13_lv_pmos" and other(d, t2) == "VDD":
            part[d[0]] = "mp_mt2"
        else:
            part[d[0]] = "rest"
    for d in devs:
        if part[d[0]] == "rest":
            touched = set(d[1][:3])
            if touched & dnets:
                raise ValueError(f"{d[0]} touches a stage-1 output but fits no part: {d[1]}")
        if part[d[0]] == "dummy":
            part[d[0]] = "rest"
    return part, devs


def schematic_sizes(text):
    """{device name: (model, w, l)} of circuits/ladse_comp.sp."""
    return {d[0]: (d[2], d[3], d[4]) for d in mos_lines(text)}


def check_counts(part, devs, schematic):
    """Each comparator part against the schematic: device count (pair fingers and dummies
    included), and each device's type and size; raises on any difference."""
    sizes = schematic_sizes(schematic)
    named = {n for names in SCHEMATIC.values() for n in names}
    parts = dict(SCHEMATIC, rest=sorted(n for n in sizes if n not in named))
    for key, names in parts.items():
        missing = [n for n in names if n not in sizes]
        if missing:
            raise ValueError(f"schematic lacks {missing}")
        drawn = [d for d in devs if part[d[0]] == key]
        want = len(names) * FINGERS.get(key, 1) + (DUMMIES if key == "rest" else 0)
        if len(drawn) != want:
            raise ValueError(f"part {key}: {len(drawn)} devices drawn, the schematic gives {want}")
        expect = sorted((sizes[n][0], round(sizes[n][1] / FINGERS.get(key, 1) * 1e9),
                         round(sizes[n][2] * 1e9))
                        for n in names for _ in range(FINGERS.get(key, 1)))
        got = sorted((d[2], round(d[3] * 1e9), round(d[4] * 1e9)) for d in drawn
                     if not (key == "rest" and len(set(d[1][:3])) == 1))
        if got != expect:
            raise ValueError(f"part {key}: drawn {got} against the schematic's {expect}")


def mark_off(text, keep):
    """The netlist with mm_ok=0 added to every MOS and cap_cmim instance for which
    keep(subckt, instance) is false; raises on an instance that already sets mm_ok."""
    lines, cell = text.splitlines(), None
    for i, line in enumerate(list(lines)):
        f = line.split()
        if not f:
            continue
        if f[0].lower() == ".subckt":
            cell = f[1]
        elif f[0].lower() == ".ends":
            cell = None
        elif f[0][0] in "Xx" and any(x in MISMATCH_DEVICES for x in f[1:]):
            # the instance may continue on '+' lines: mark its last line
            j = i
            while j + 1 < len(lines) and lines[j + 1].lstrip().startswith("+"):
                j += 1
            if "mm_ok=" in " ".join(lines[i:j + 1]):
                raise ValueError(f"instance already sets mm_ok: {line!r}")
            if not keep(cell, f[0]):
                lines[j] = lines[j].rstrip() + " mm_ok=0"
    return "\n".join(lines) + "\n"


def part_of(cell, inst, comp_parts):
    """The part of one mismatch instance of the offset deck."""
    if cell == "ladse_comp":
        if inst not in comp_parts:
            raise ValueError(f"ladse_comp instance {inst} not classified")
        return comp_parts[inst]
    if cell in SWITCH_CELLS:
        return "switches"
    if cell is not None and KIT_CELLS.match(cell):
        return "kit"
    raise ValueError(f"mismatch device {inst} in {cell or 'the top level'}, in no part")


def sigma(values):
    """Standard deviation with n - 1, as signoff's 'sigma of 30 samples'."""
    n = len(values)
    if n < 2:
        raise ValueError("sigma needs two values or more")
    m = sum(values) / n
    return math.sqrt(sum((v - m) ** 2 for v in values) / (n - 1))


def offset_of(log_text):
    """offset_mv from one run of benches/offset.sp; raises if absent or the run said why not."""
    m = re.findall(r"^offset_mv = (\S+)$", log_text, re.M)
    if len(m) != 1:
        raise ValueError("no single offset_mv in the log")
    return float(m[0])
