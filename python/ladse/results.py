"""Write the README's table of results from a signoff report (build/signoff/ladse/report.json).

Each row of the sign-off configuration gets signoff's own words for its figure, its state, and
the source of the figure: every transistor figure of this cut is from the schematic (no block is
drawn yet), and rows whose bench is not built say so. The table names the run that made it.
Usage: python3 -m ladse.results REPORT README RUN-NAME
"""

import json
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
        out = splice(readme, table(report, run))
    except (OSError, ValueError) as e:
        print(f"results: {e}", file=sys.stderr)
        return 1
    with open(readme_path, "w") as f:
        f.write(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
