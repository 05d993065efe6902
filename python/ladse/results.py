"""Write the README's table of results from a signoff report (build/signoff/ladse/report.json).

Each row of the sign-off configuration gets signoff's own words for its figure, its state, and
the source of the figure: every transistor figure of this cut is from the schematic (no block is
drawn yet), and rows whose bench is not built say so. The table names the run that made it.
Below the table it prints, for the offset row, each corner's mean and rms over its samples beside
the sigma that the row judges, read from each sample's run log (spec/offset/CORNER_sample_N/run.log
beside the report).
Usage: python3 -m ladse.results REPORT README RUN-NAME
"""

import glob
import json
import math
import os
import re
import sys

BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"
STATE = {"pass": "met", "fail": "not met", "error": "not measured", "pending": "not met (listed)"}


def table(report, run):
    try:
        items = report["checks"]["spec"]["items"]
    except (KeyError, TypeError) as e:
        raise ValueError("the report has no spec items") from e
    lines = [f"Made by {run}; verdict {report.get('verdict', '?')}. Every transistor figure is from "
             "the schematic (no block is drawn yet).", "",
             "| Row | Result (signoff's words) | State |", "|---|---|---|"]
    for it in items:
        text = str(it.get("text", "")).replace("|", "/")
        if text.startswith("there is no [[bench]]"):
            state = "not built yet"
        else:
            state = STATE.get(it.get("status"), str(it.get("status")))
        lines.append(f"| {it['name']} | {text} | {state} |")
    return "\n".join(lines)


def offset_stats(folder):
    """{corner: (samples, mean mV, rms mV)} of the offset bench's samples under folder/spec/offset;
    a sample whose log does not print offset_mv exactly once is an error."""
    found = {}
    for log in sorted(glob.glob(os.path.join(folder, "spec", "offset", "*_sample_*", "run.log"))):
        corner = re.sub(r"_sample_\d+$", "", os.path.basename(os.path.dirname(log)))
        with open(log, errors="replace") as f:
            values = re.findall(r"^offset_mv = ([-+0-9.eE]+)\s*$", f.read(), re.M)
        if len(values) != 1:
            raise ValueError(f"{log}: offset_mv printed {len(values)} times")
        found.setdefault(corner, []).append(float(values[0]))
    if not found:
        raise ValueError(f"no offset samples under {folder}")
    return {c: (len(v), sum(v) / len(v), math.sqrt(sum(x * x for x in v) / len(v)))
            for c, v in sorted(found.items())}


def offset_line(stats):
    return ("Offset bench, each corner's samples (schematic): " + "; ".join(
        f"{c} mean {m:+.2f} mV, rms {r:.2f} mV ({n} samples)" for c, (n, m, r) in stats.items()) + ".")


def splice(readme, body):
    if readme.count(BEGIN) != 1 or readme.count(END) != 1:
        raise ValueError("the README needs one results:begin and one results:end marker")
    return re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda m: f"{BEGIN}\n{body}\n{END}",
                  readme, flags=re.S)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print(__doc__.splitlines()[-1], file=sys.stderr)
        return 2
    report_path, readme_path, run = argv
    try:
        with open(report_path) as f:
            report = json.load(f)
        with open(readme_path) as f:
            readme = f.read()
        body = table(report, run) + "\n\n" + offset_line(offset_stats(os.path.dirname(report_path)))
        out = splice(readme, body)
    except (OSError, ValueError) as e:
        print(f"results: {e}", file=sys.stderr)
        return 1
    with open(readme_path, "w") as f:
        f.write(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
