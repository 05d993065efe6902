"""Block decks for the command benches, composed from a bench deck, signoff's header and netlist.

compose() does for one deck what signoff does for a deck bench: project includes read in, $ROOT
replaced, the listed cells' and kit cells' own .subckt copies left out (the netlist supplies them),
a d_cosim path linked into the run folder (ngspice lowers its case). at_nominal moves the header to
27 C and 1.2 V of the same process; nominal_devices drops a sample's mismatch sections. run() raises
DeckError on any error line, a non-zero exit, a failed measure, a run at another temperature, or a
figure asked for and not printed.
"""

import os
import re
import subprocess
from pathlib import Path

KIT_CELL = re.compile(r"sg13g2_\w+$", re.I)
NOMINAL_TEMP = 27.0
NOMINAL_VDD = 1.2
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|is not a valid .* line, ignored|"
                   r"^undefined parameter|unable to open input file|^too (few|many) parameters for subcircuit|"
                   r"warning from checkvalid|cannot open|could not find|unknown subckt|unknown model", re.I)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\w+)|\.?meas(?:ure)?\s+\w+\s+(\w+).*failed!|(\w+)\s*=\s*failed\s*$)",
                    re.I)
TEMP_DONE = re.compile(r"Doing analysis at TEMP = (\S+)")


class DeckError(Exception):
    """A block deck can't be composed, or its run failed or left a figure out."""


def header_text(path, at_nominal=False, nominal_devices=False):
    """The header, or with at_nominal the same process at 27 C and 1.2 V (one .temp and one .param vdd
    line replaced; a header without them can't be moved and raises); with nominal_devices, a mismatch
    sample's model sections swapped for the corner's nominal ones."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise DeckError(f"cannot read the header {path}: {e}") from e
    if nominal_devices:
        text = re.sub(r"(?im)^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", text)
    if not at_nominal:
        return text
    text, nt = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {NOMINAL_TEMP:g}", text)
    text, nv = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={NOMINAL_VDD:g}", text)
    if nt != 1 or nv != 1:
        raise DeckError(f"{path}: {nt} .temp and {nv} '.param vdd=' lines, one of each needed")
    return text


def header_temp(text):
    found = re.findall(r"(?im)^\.temp\s+(\S+)\s*$", text)
    if len(found) != 1:
        raise DeckError(f"the header has {len(found)} .temp lines, one needed")
    return float(found[0])


def _logical(text):
    """Lines with continuations joined."""
    out = []
    for line in text.split("\n"):
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip())
    return out


def deck_body(path, drop, root, seen=()):
    """The deck's lines with its project includes read in and the .subckt blocks of drop (lower-case
    names) and of kit cells left out; no title, no .end."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise DeckError(f"cannot read {path}: {e}") from e
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), text)
    lines = _logical(text)
    if not seen:
        lines = lines[1:]
    out, skip = [], 0
    for line in lines:
        words = line.split()
        first = words[0].lower() if words else ""
        if skip:
            if first == ".subckt":
                skip += 1
            elif first == ".ends":
                skip -= 1
            continue
        if first == ".subckt" and len(words) > 1 and (words[1].lower() in drop or KIT_CELL.match(words[1])):
            skip = 1
            continue
        if first == ".end":
            continue
        if first == ".lib":
            raise DeckError(f"{path}: '{line}': a block deck takes its models from the header")
        if re.match(r"(?i)^\.(temp|option\s+seed)\b", line) or re.match(r"(?i)^\.param\s+(vdd|vref)\s*=", line):
            raise DeckError(f"{path}: '{line}': the header sets the temperature, seed, vdd and vref")
        if first.startswith(".inc"):
            if len(words) < 2:
                raise DeckError(f"{path}: '{line}': an include with no file")
            name = os.path.expandvars(words[1].strip("'\""))
            other = (path.parent / name) if not os.path.isabs(name) else Path(name)
            if other.resolve() in seen or other.resolve() == path.resolve():
                continue
            out += deck_body(other, drop, root, (*seen, path.resolve()))
            continue
        out.append(line)
    if skip:
        raise DeckError(f"{path}: a .subckt has no .ends")
    return out


def link_cosim(lines, folder):
    """Each d_cosim sim_args path linked into the folder as cosimN (ngspice lowers the path's case)."""
    out = []
    for n, line in enumerate(lines):
        m = re.match(r'(?i)^(\.model\s.*\bsim_args\s*=\s*\[\s*")([^"]+)(".*)$', line)
        if m and m[2].startswith("/"):
            target = Path(m[2])
            if not target.exists():
                raise DeckError(f"d_cosim file {target} does not exist (make rtl)")
            place = Path(folder) / f"cosim{n}"
            place.unlink(missing_ok=True)
            place.symlink_to(target)
            line = f"{m[1]}./{place.name}{m[3]}"
        out.append(line)
    return out


def compose(deck, header, netlist, cells, folder, root, at_nominal=False, nominal_devices=False):
    """Write folder/run.sp from the bench deck, the header and the netlist; returns its path and the
    temperature it runs at."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    head = header_text(header, at_nominal, nominal_devices)
    if not Path(netlist).is_file():
        raise DeckError(f"no netlist {netlist}")
    drop = {c.lower() for c in cells}
    body = link_cosim(deck_body(deck, drop, root), folder)
    title = (f"* {Path(deck).name}" + (" at 27 C, 1.2 V of the corner's process" if at_nominal else "")
             + (", devices nominal" if nominal_devices else ""))
    text = "\n".join([title, head.rstrip("\n"), f'.include "{Path(netlist).resolve()}"', *body, ".end", ""])
    path = folder / "run.sp"
    path.write_text(text)
    return path, header_temp(head)


def check_log(text, want, temp=None, may_fail=()):
    """The figures {name: value} of a run's log; raises on an error line, a failed measure (other than
    may_fail), an analysis at another temperature or none (with temp), or a wanted name not printed."""
    errors = [ln.strip() for ln in text.split("\n") if ERROR.search(ln) and not FAILED.match(ln)]
    if errors:
        raise DeckError("ngspice: " + "; ".join(errors[:3]))
    failed = []
    for ln in text.split("\n"):
        m = FAILED.match(ln)
        if m:
            name = (m[1] or m[2] or m[3]).lower()
            if name not in may_fail:
                failed.append(name)
    if failed:
        raise DeckError("failed measures: " + " ".join(dict.fromkeys(failed)))
    if temp is not None:
        temps = {float(t) for t in TEMP_DONE.findall(text)}
        if not temps:
            raise DeckError("the deck ran no analysis")
        if any(abs(t - temp) > 0.01 for t in temps):
            raise DeckError(f"the deck ran at {sorted(temps)} C, not {temp:g} C")
    values = {}
    for ln in text.split("\n"):
        m = VALUE.match(ln)
        if m:
            values[m[1].lower()] = float(m[2])
    missing = [n for n in want if n not in values]
    if missing:
        raise DeckError("not printed: " + " ".join(missing))
    return values


def run(deck, want, folder, cells, header=None, netlist=None, root=None, at_nominal=False,
        nominal_devices=False, may_fail=(), minutes=60):
    """Compose and run one block deck in folder; return its figures. header, netlist and root default
    to $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the working directory (signoff starts a command in the
    project's root)."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise DeckError("no header or netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST)")
    root = Path(root or os.getcwd()).resolve()
    path, temp = compose(deck, header, netlist, cells, folder, root, at_nominal, nominal_devices)
    log = Path(folder) / "run.log"
    try:
        with open(log, "w") as f:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=f, stderr=subprocess.STDOUT,
                                  timeout=minutes * 60)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise DeckError(f"ngspice on {path}: {e}") from e
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise DeckError(f"ngspice exit code {done.returncode}; see {log}")
    try:
        return check_log(text, want, temp, may_fail)
    except DeckError as e:
        raise DeckError(f"{e}; see {log}") from e
