#!/bin/bash
# Ablate: draw the comparator from a scratch copy of the layout script, flatten it, extract it with
# Magic (capacitance only, as signoff's pex does), and print the wiring capacitance of every net
# that touches a D terminal (pair drain, precharge drain, sensing gate), the D nets' pieces summed.
#   sweeps/comp_cd/ablate.sh SCRIPT WORKDIR
set -e
script=$1; work=$2
mkdir -p "$work"
/opt/eda/bin/python3 "$script" --out "$work/gds" > /dev/null
/opt/eda/bin/python3 - "$work/gds/ladse_comp.gds" "$work/flat.gds" <<'PY'
import sys, pya
ly = pya.Layout(); ly.read(sys.argv[1])
top = ly.top_cell(); top.flatten(True); top.name = "flat"
ly.write(sys.argv[2])
PY
cat > "$work/extract.tcl" <<TCL
crashbackups stop
drc off
gds read "$work/flat.gds"
load flat
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o flat.spice
quit -noprompt
TCL
(cd "$work" && magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" extract.tcl > extract.log 2>&1)
test -s "$work/flat.spice" || { echo "ablate: no netlist" >&2; exit 1; }
python3 - "$work/flat.spice" <<'PY'
import sys, re
dn = set(); caps = []; cnt = {}
for line in open(sys.argv[1]):
    t = line.split()
    if not t: continue
    if t[0][0] in "Xx" and len(t) > 6:
        p = dict(kv.split("=", 1) for kv in t[6:] if "=" in kv)
        d, g, s = t[1], t[2], t[3]
        if p.get("l") == "6u":
            dn.update((d, s))
            for n in (d, s):
                cnt[n] = cnt.get(n, 0) + 1
        if p.get("w") == "0.4u" and p.get("l") == "0.5u":
            dn.add(g)
    elif t[0][0] in "Cc":
        caps.append((t[1], t[2], float(re.sub("[a-zA-Z]+$", "", t[3])) * (1e-15 if t[3].endswith("f") else 1)))
# the pair's nodes: drains and sources both at first; keep those that are not the tail (the tail
# node has the most pair terminals)
dn.discard(max(cnt, key=lambda n: cnt[n]))  # the tail: a terminal of all four fingers
print("D nodes:", sorted(dn))
tot = {}
for a, b, c in caps:
    for n, o in ((a, b), (b, a)):
        if n in dn and o not in dn:
            tot[o] = tot.get(o, 0) + c
print("to non-D (aF):", round(sum(tot.values()) * 1e18, 1), {k: round(v * 1e18, 1) for k, v in sorted(tot.items(), key=lambda x: -x[1])[:8]})
print("D to D (aF):", round(sum(c for a, b, c in caps if a in dn and b in dn) * 1e18, 1))
PY
