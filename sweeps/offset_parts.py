#!/usr/bin/env python3
"""Offset by part: the offset bench with mismatch on in one part only (outside CI)."""

# How: signoff sim runs the offset bench (30 samples a corner, extracted ladse_comp and
# ladse_bootsw); its composed decks (run.sp, cells.spice, seed) are rerun with ngspice, by
# signoff's route, once with every part's mismatch on and once per part, with mm_ok=0 on every
# other MOS and cap_cmim instance. The kit's agauss draws no number for a device whose mismatch is
# off, which moves every later device's draws, so the decks use a scratch copy of the kit's model
# folder (build/) whose agauss always draws and is multiplied by the switch. The bisection takes
# six steps (0.5 mV) instead of the bench's four (2 mV).

import argparse
import concurrent.futures as cf
import datetime
import hashlib
import os
import re
import resource
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from ladse import offset_parts as op  # noqa: E402

AGAUSS = re.compile(r"agauss\(([^,()]+),\s*([^,]+?),\s*\(mm_ok != 1 \? 0 : 1\)\)")
LIB = re.compile(r"^\.lib (\S+)/(\S+\.lib) (\S+)$", re.M)


def sh(cmd):
    return subprocess.run(cmd, shell=True, capture_output=True, text=True).stdout.strip()


def scratch_models(kit_dir, out):
    """A copy of the kit's model folder whose agauss draws even when mm_ok is 0."""
    if os.path.isdir(out):
        shutil.rmtree(out)
    shutil.copytree(kit_dir, out)
    total = 0
    for name in sorted(os.listdir(out)):
        path = os.path.join(out, name)
        text = open(path, encoding="latin-1").read()
        n = len(AGAUSS.findall(text))
        if n:
            text = AGAUSS.sub(lambda m: f"({m[1]} + (mm_ok != 1 ? 0 : 1) * agauss(0, {m[2]}, 1))", text)
            if "mm_ok != 1 ? 0 : 1))" in text.replace("1) * agauss", ""):
                raise SystemExit(f"offset_parts: {name}: an agauss left unrewritten")
            open(path, "w", encoding="latin-1").write(text)
            total += n
    for must in ("sg13g2_moslv_mod_mismatch.lib", "capacitors_mod_mismatch.lib"):
        if "* agauss(0," not in open(os.path.join(out, must), encoding="latin-1").read():
            raise SystemExit(f"offset_parts: {must}: no agauss rewritten")
    return total


def deck(run_sp, models, steps):
    """The offset deck on the scratch models, with a bisection of `steps` steps."""
    libs = LIB.findall(run_sp)
    if len(libs) < 2:
        raise SystemExit("offset_parts: no .lib lines in the composed deck")
    text = LIB.sub(lambda m: f".lib {models}/{m[2]} {m[3]}", run_sp)
    # The kit's bondpad file (a subcircuit with a '.params' line, used by nothing here) makes the
    # models skip the draws of a device whose mismatch is off, rewritten or not: leave it out.
    pad = re.findall(r"^\.include \S+/sg13g2_bondpad\.lib\n", text, re.M)
    if len(pad) != 1 or text.lower().count("bondpad") != 1:
        raise SystemExit("offset_parts: the deck's bondpad include not found once, or a bondpad used")
    text = text.replace(pad[0], "")
    for old, new, count in (("let nsteps = 4", f"let nsteps = {steps}", 1),
                            ("let nsteps = 8", f"let nsteps = {steps + 4}", 2)):
        if text.count(old) != count:
            raise SystemExit(f"offset_parts: the deck has {text.count(old)} of {old!r}, not {count}")
        text = text.replace(old, new)
    return text, libs[0][0]


OPTIONS = ".options method=gear reltol=1e-4 rshunt=1e12"
RETRY = "itl1=300 itl2=300"


DEVICE = re.compile(r"^\s*\d+ : ([nc]\.\S+) (.*)$")


def listing(folder, run_sp, cells, init):
    """{device: its expanded line} of one deck, from ngspice's 'listing e' (no simulation)."""
    os.makedirs(folder, exist_ok=True)
    a, b = run_sp.index(".control"), run_sp.index(".endc")
    text = run_sp[:a] + ".control\nlisting e > list_e.txt\nquit 0\n" + run_sp[b:]
    for name, t in (("run.sp", text), ("cells.spice", cells), (".spiceinit", init)):
        open(os.path.join(folder, name), "w").write(t)
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    path = os.path.join(folder, "list_e.txt")
    if p.returncode != 0 or not os.path.exists(path):
        raise SystemExit(f"offset_parts: {folder}: listing failed")
    out = {}
    for line in open(path).read().splitlines():
        m = DEVICE.match(line)
        if m:
            out[m[1]] = " ".join(m[2].split()[1:]) if m[1].startswith("c.") else m[2]
    mos = [k for k in out if k.startswith("n.")]
    if not mos or any("delvto=" not in out[k] or "factuo=" not in out[k] for k in mos):
        raise SystemExit(f"offset_parts: {folder}: a MOS line without delvto and factuo")
    return out


def varied(line):
    """Whether one expanded device line carries a mismatch draw."""
    m = re.search(r"delvto=\s*(\S+)", line)
    if m:
        return float(m[1]) != 0.0
    m = re.search(r"scale=\s*(\S+)", line)
    return bool(m) and float(m[1]) != 1.0


def check_draws(lists, corner, sample):
    """Each part's decks keep the draws of the whole: every device on in a part has the line it has
    with all on, the parts' devices are disjoint and make up all that vary, and the scratch deck
    with all on has signoff's draws."""
    ref, sig = lists["all"], lists["signoff"]
    if ref.keys() != sig.keys() or any(ref[k] != sig[k] for k in ref):
        bad = [k for k in ref if ref[k] != sig.get(k)][:3]
        raise SystemExit(f"offset_parts: {corner} sample {sample}: scratch draws differ from signoff's: {bad}")
    seen = {}
    for v, lst in lists.items():
        if v in ("all", "signoff"):
            continue
        if lst.keys() != ref.keys():
            raise SystemExit(f"offset_parts: {corner} {v} sample {sample}: other devices than with all on")
        on = [k for k in lst if varied(lst[k])]
        if v == "none" and on:
            raise SystemExit(f"offset_parts: {corner} none sample {sample}: {on[:3]} vary")
        for k in on:
            if lst[k] != ref[k]:
                raise SystemExit(f"offset_parts: {corner} {v} sample {sample}: {k} drew other numbers than with all on")
            if k in seen:
                raise SystemExit(f"offset_parts: {corner}: {k} on in {seen[k]} and {v}")
            seen[k] = v
    missing = [k for k in ref if varied(ref[k]) and k not in seen]
    if missing:
        raise SystemExit(f"offset_parts: {corner} sample {sample}: {missing[:3]} vary with all on but in no part")
    return len(seen)


def run_one(job):
    folder, run_sp, cells, init = job
    log = os.path.join(folder, "run.log")
    key = hashlib.sha1((run_sp + cells + init).encode()).hexdigest()
    stamp = os.path.join(folder, "deck.sha1")
    if os.path.exists(stamp) and open(stamp).read() == key and os.path.exists(log):
        try:
            return folder, op.offset_of(open(log).read()), 0.0
        except ValueError:
            pass
    os.makedirs(folder, exist_ok=True)
    for name, text in (("run.sp", run_sp), ("cells.spice", cells), (".spiceinit", init)):
        open(os.path.join(folder, name), "w").write(text)
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    open(log, "w").write(p.stdout + p.stderr)
    retried = os.path.join(folder, "retried")
    if os.path.exists(retried):
        os.remove(retried)
    if p.returncode != 0 and "operating point could not be simulated" in p.stdout + p.stderr:
        # Some part decks' first operating point fails (gmin and source stepping); more Newton
        # iterations find it, the same solution to the deck's tolerances.
        if run_sp.count(OPTIONS) != 1:
            raise RuntimeError(f"{folder}: the deck's .options line not found once")
        open(os.path.join(folder, "run.sp"), "w").write(run_sp.replace(OPTIONS, OPTIONS + " " + RETRY))
        open(retried, "w").write(RETRY + "\n")
        p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        open(log, "w").write(p.stdout + p.stderr)
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    if p.returncode != 0:
        raise RuntimeError(f"{folder}: ngspice exited {p.returncode}")
    value = op.offset_of(p.stdout)
    open(stamp, "w").write(key)
    return folder, value, (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--signoff-run", required=True, help="out folder of signoff sim ... offset --samples N")
    ap.add_argument("--corners", default="tt,slow_cold,fast_hot")
    ap.add_argument("--samples", type=int, default=30)
    ap.add_argument("--steps", type=int, default=6)
    ap.add_argument("-j", type=int, default=3)
    ap.add_argument("--out", default="build/offset-parts")
    ap.add_argument("--noise", help="out folder of signoff sim ... comp_noise at the same corners")
    ap.add_argument("--netlist", default="", help="words on the netlists and the commits")
    a = ap.parse_args()
    corners = a.corners.split(",")
    spec = os.path.join(a.signoff_run, "spec", "offset")
    init = open(os.path.join(a.signoff_run, "spice", ".spiceinit")).read()
    schematic = open("circuits/ladse_comp.sp").read()
    variants = ["all"] + [k for k, _ in op.PARTS] + ["none"]

    jobs, meta, signoff_mv, models, comp = [], {}, {}, None, {}
    for c in corners:
        for s in range(1, a.samples + 1):
            src = os.path.join(spec, f"{c}_sample_{s}")
            try:
                signoff_mv[c, s] = op.offset_of(open(os.path.join(src, "run.log")).read())
            except (OSError, ValueError) as e:
                raise SystemExit(f"offset_parts: {src}: {e}")
            run_sp = open(os.path.join(src, "run.sp")).read()
            cells = open(os.path.join(src, "cells.spice")).read()
            if models is None:
                kit = LIB.findall(run_sp)[0][0]
                models = os.path.abspath(os.path.join(a.out, "models"))
                n = scratch_models(kit, models)
                print(f"offset_parts: scratch models in {models}, {n} agauss rewritten", file=sys.stderr, flush=True)
            text, _ = deck(run_sp, models, a.steps)
            found = op.subckts(cells)
            if "ladse_comp" not in found:
                raise SystemExit(f"offset_parts: {src}: no ladse_comp in cells.spice")
            body = "\n".join(found["ladse_comp"][1])
            parts, devs = op.classify_comp(body)
            op.check_counts(parts, devs, schematic)
            comp[c] = parts
            for v in variants:
                if v == "none" and s > 2:
                    continue
                keep = (lambda cell, inst, v=v, parts=parts:
                        v == "all" or (v != "none" and op.part_of(cell, inst, parts) == v))
                # a part variant asks every instance its part: one in none fails
                folder = os.path.join(a.out, c, v, f"sample_{s}")
                jobs.append((folder, op.mark_off(text, keep), op.mark_off(cells, keep), init))
                meta[folder] = (c, v, s)

    checked = 0
    for c in corners:
        for s in (1, 2):
            lists = {}
            src = os.path.join(spec, f"{c}_sample_{s}")
            lists["signoff"] = listing(os.path.join(a.out, "listing", c, f"sample_{s}", "signoff"),
                                       open(os.path.join(src, "run.sp")).read(),
                                       open(os.path.join(src, "cells.spice")).read(), init)
            for folder, run_sp, cells, _ in jobs:
                cv, v, sv = meta[folder]
                if (cv, sv) == (c, s):
                    lists[v] = listing(os.path.join(a.out, "listing", c, f"sample_{s}", v), run_sp, cells, init)
            n = check_draws(lists, c, s)
            checked += 1
            print(f"offset_parts: {c} sample {s}: {n} varying devices, each in one part with its draws", file=sys.stderr, flush=True)
    print(f"offset_parts: {len(jobs)} runs, -j {a.j}", file=sys.stderr, flush=True)
    got, cpu = {}, 0.0
    with cf.ProcessPoolExecutor(max_workers=a.j) as pool:
        for folder, value, t in pool.map(run_one, jobs):
            got[meta[folder]] = value
            cpu += t
    retries = sorted(meta[f] for f in meta if os.path.exists(os.path.join(f, "retried")))
    print(f"offset_parts: ngspice CPU {cpu:.0f} s (user+sys, runs made now); {len(retries)} retried", file=sys.stderr, flush=True)

    with open(os.path.join(a.out, "offsets.csv"), "w") as f:
        f.write("corner,variant,sample,offset_mv\n")
        for (c, v, s), x in sorted(got.items()):
            f.write(f"{c},{v},{s},{x}\n")

    noise = {}
    if a.noise:
        for c in corners:
            log = open(os.path.join(a.noise, "spec", "comp_noise", c, "run.log")).read()
            vals = dict(re.findall(r"^(\w+) = (\S+)$", log, re.M))
            try:
                noise[c] = {k: float(vals[k]) for k in
                            ("sig_s1_mv", "sig_reset_mv", "sig_s2_mv", "sigma_mv", "a1", "cd_ff", "sigma_lsb")}
            except KeyError as e:
                raise SystemExit(f"offset_parts: comp_noise at {c} printed no {e}")

    out = []
    w = out.append
    w("# Generated by sweeps/offset_parts.py (make offset-parts) on " + datetime.date.today().isoformat())
    w(f"# {a.netlist}")
    w(f"# offset bench decks as composed by signoff sim (seeds 1..{a.samples}), bisection of {a.steps} steps "
      f"({32 / 2 ** a.steps:g} mV), scratch model copy whose agauss always draws;")
    w("# mismatch on in one part only (mm_ok=0 on every other MOS and cap_cmim instance); sigma with n - 1, mV at the comparator input")
    w("# draws checked by ngspice's expanded listing at samples 1 and 2 of each corner: each part's devices keep the numbers they have "
      "with all on, the parts are disjoint and make up every varying device, and all on has the numbers of signoff's deck")
    w(f"# runs retried with {RETRY} after a failed first operating point: "
      + (", ".join(f"{c} {v} sample {s}" for c, v, s in retries) or "none"))
    w("")
    for c in corners:
        n = a.samples
        base = [got[c, "all", s] for s in range(1, n + 1)]
        sig4 = [signoff_mv[c, s] for s in range(1, n + 1)]
        worst = max(abs(x - y) for x, y in zip(base, sig4))
        tol = 1.0 - 32 / 2 ** a.steps / 2
        if worst > tol + 1e-9:
            raise SystemExit(f"offset_parts: {c}: the scratch deck's offset lies {worst} mV from signoff's "
                             f"(at most {tol} for the same draws): the scratch models change the draws")
        nom = [got[c, "none", s] for s in (1, 2)]
        if nom[0] != nom[1]:
            raise SystemExit(f"offset_parts: {c}: mismatch off everywhere still varies: {nom}")
        w(f"## {c}")
        w(f"{'part':<70} {'devices':>7} {'sigma':>6} {'mean':>6}")
        total = [0.0] * n
        power = 0.0
        non_pair = 0.0
        for k, label in op.PARTS:
            xs = [got[c, k, s] for s in range(1, n + 1)]
            if k in op.SCHEMATIC:
                count = sum(1 for p in comp[c].values() if p == k)
            else:
                count = "cells"
            sg = op.sigma(xs)
            power += sg ** 2
            if k in ("mr34", "mp_mt2", "mn34", "mr12", "rest"):
                non_pair += sg ** 2
            for i, x in enumerate(xs):
                total[i] += x - nom[0]
            w(f"{label:<70} {count:>7} {sg:6.2f} {sum(xs) / n:6.2f}")
        w(f"{'all (this sweep, ' + str(a.steps) + ' steps)':<70} {'':>7} {op.sigma(base):6.2f} {sum(base) / n:6.2f}")
        w(f"{'all (signoff sim, the bench as it is, 4 steps)':<70} {'':>7} {op.sigma(sig4):6.2f} {sum(sig4) / n:6.2f}")
        resid = (sum((t + nom[0] - b) ** 2 for t, b in zip(total, base)) / n) ** 0.5
        w(f"parts in power: {power ** 0.5:.2f} mV; sample-by-sample sum of the parts: sigma "
          f"{op.sigma(total):.2f} mV, {resid:.2f} mV rms from all; mismatch off everywhere: {nom[0]:.2f} mV")
        w(f"comparator without the pair (MR3/MR4, MP3/MP4 with MT2, MN3/MN4, MR1/MR2, rest) in power: "
          f"{non_pair ** 0.5:.2f} mV; scratch against signoff, largest difference {worst:.2f} mV")
        if c in noise:
            nz = noise[c]
            w(f"comp_noise: stage 1 {nz['sig_s1_mv']:.3f}, reset kT/C {nz['sig_reset_mv']:.3f}, stage 2 "
              f"{nz['sig_s2_mv']:.3f}, all {nz['sigma_mv']:.3f} mV at the comparator input; sigma {nz['sigma_lsb']:.3f} LSB; "
              f"A1 {nz['a1']:.2f}, C_D {nz['cd_ff']:.2f} fF; comparator without the pair at D: "
              f"{non_pair ** 0.5 * nz['a1']:.1f} mV")
        w("")
    sys.stdout.write("\n".join(out))


if __name__ == "__main__":
    main()
