"""Write the README's tables of results from signoff's reports (build/signoff/NAME/report.json).

Usage: python3 -m ladse.results README RUN-NAME SCHEMATIC-CSV REPORT [REPORT ...]
       python3 -m ladse.results --datasheet DATASHEET RUN-NAME REPORT [REPORT ...]

Writes between the README's results markers: each configuration's rows in signoff's words; each
row at each corner beside the schematic run's committed values.csv (whose first line names that
run), with the netlist's source; each offset corner's mean and rms over its samples.
"""

import csv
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
    name = report.get("name", "?")
    lines = [f"Configuration {name}, made by {run}; verdict {report.get('verdict', '?')}; figures "
             f"{source(drawn_cells(report))}.", "",
             "| Row | Result (signoff's words) | State |", "|---|---|---|"]
    for it in items:
        text = str(it.get("text", "")).replace("|", "/")
        if text.startswith("there is no [[bench]]"):
            state = "not built yet"
        else:
            state = STATE.get(it.get("status"), str(it.get("status")))
        lines.append(f"| {it['name']} | {text} | {state} |")
    return "\n".join(lines)


def read_values(path):
    """{(row, where): (value, unit, netlist)} of a signoff values.csv; lines starting with # are
    comments. A file without the columns row, where, value, unit, netlist is an error."""
    with open(path, newline="") as f:
        rows = [line for line in f if not line.startswith("#")]
    out = {}
    reader = csv.DictReader(rows)
    if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
        raise ValueError(f"{path}: not a signoff values.csv")
    for r in reader:
        out[(r["row"], r["where"])] = (r["value"], r["unit"], r["netlist"])
    return out


def fmt(value):
    try:
        return f"{float(value):.4g}"
    except ValueError:
        return value


def drawn_cells(report):
    """the cells whose layout (a .gds among the report's inputs) the run extracted"""
    return sorted(os.path.splitext(os.path.basename(p))[0]
                  for p in report.get("inputs", {}) if p.endswith(".gds"))


def source(drawn):
    """what a configuration's figures come from, in the project's words"""
    if not drawn:
        return "schematic"
    return "extracted " + ", ".join(drawn) + "; other blocks schematic"


def side_by_side(schematic, runs):
    """each (configuration, drawn cells, values) of this run beside the schematic run's value of
    that row and corner ('-' where the schematic run has none), with the source of this run's
    figure and signoff's own word for the netlist"""
    lines = ["| Configuration | Row | Corner | Schematic run | This run | This run's source (signoff's word) |",
             "|---|---|---|---|---|---|"]
    for run in runs:
        name, drawn, values = run[:3]
        figures = run[3] if len(run) > 3 else {}
        for (row, where), (value, unit, netlist) in values.items():
            old = schematic.get((row, where))
            was = f"{fmt(old[0])} {old[1]}".strip() if old else "-"
            figure = figures.get(row, "")
            kind = FIGURE_SOURCES.get(figure) or SOURCES.get(figure.split(".")[0])
            said = f"{kind}; " if kind and kind.split(" ")[0] in ("model", "RTL", "routed") else ""
            lines.append(f"| {name} | {row} | {where} | {was} | {fmt(value)} {unit} | "
                         f"{said}{source(drawn)} ({netlist}) |")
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


def offset_line(name, stats):
    return (f"Offset bench of {name}, each corner's samples: " + "; ".join(
        f"{c} mean {m:+.2f} mV, rms {r:.2f} mV ({n} samples)" for c, (n, m, r) in stats.items()) + ".")


def splice(readme, body, begin=BEGIN, end=END):
    if readme.count(begin) != 1 or readme.count(end) != 1:
        raise ValueError(f"the file needs one {begin} and one {end} marker")
    return re.sub(re.escape(begin) + ".*?" + re.escape(end), lambda m: f"{begin}\n{body}\n{end}",
                  readme, flags=re.S)


DS_BEGIN, DS_END = "<!-- rows:begin -->", "<!-- rows:end -->"
# what each bench's figures are simulated on
SOURCES = {
    "model": "model (parameters from block runs: comparator and switches extracted, arrays and drivers schematic)",
    "sndr": "model (parameters from block runs: comparator and switches extracted, arrays and drivers schematic)",
    "logic": "RTL around the model (Icarus)",
    "reset": "RTL (Icarus)",
    "flow": "routed netlist (OpenROAD, OpenSTA)",
    "offset": "transistors: comparator and switches extracted, drivers schematic",
}
TRANSISTORS = "transistors: comparator and switches extracted, arrays and drivers schematic"
# the comparator's own figures, which the model bench passes on from the block decks it runs
BLOCKS = "transistors (block decks run by the model bench): comparator and switches extracted, drivers schematic"
FIGURE_SOURCES = {"model.sigma_lsb": BLOCKS, "model.kick_lsb": BLOCKS, "model.mem_shift_abs_mv": BLOCKS,
                  "model.drift_abs_mv": BLOCKS, "model.wrong_decisions": BLOCKS,
                  "static.model_diff_lsb": "model against transistors"}
RESULT = re.compile(r"^(-?[\d.]+(?:e[-+]?\d+)?) ?([A-Za-z]*) \((at most|at least) (-?[\d.]+(?:e[-+]?\d+)?)\) at (\S+?)[;,]?(?: |$)")


def row_figure(text):
    """(value, unit, 'at most' or 'at least', limit, corner) from signoff's words for a row, or None."""
    m = RESULT.match(text)
    if not m:
        return None
    return float(m[1]), m[2], m[3], float(m[4]), m[5]


def datasheet_rows(report, figures, run):
    """The datasheet's table: each row of a configuration with its worst figure, limit, margin,
    corner and source; figures maps a row to its BENCH.NAME figure."""
    try:
        items = report["checks"]["spec"]["items"]
    except (KeyError, TypeError) as e:
        raise ValueError("the report has no spec items") from e
    lines = []
    for it in items:
        name = it["name"]
        if name == "corners":
            continue
        got = row_figure(str(it.get("text", "")))
        bench = figures.get(name, "").split(".")[0]
        where = FIGURE_SOURCES.get(figures.get(name, ""), SOURCES.get(bench, TRANSISTORS))
        state = STATE.get(it.get("status"), str(it.get("status")))
        if got is None:
            lines.append(f"| {name} | - | {str(it.get('text', '')).replace('|', '/')} | - | - | {where} | {state} |")
            continue
        value, unit, sense, limit, corner = got
        margin = limit - value if sense == "at most" else value - limit
        u = f" {unit}" if unit else ""
        lines.append(f"| {name} | {sense} {limit:g}{u} | {value:.4g}{u} | {corner} | {margin:+.3g}{u} | {where} | {state} |")
    head = [f"Configuration {report.get('name', '?')}, {run}; verdict {report.get('verdict', '?')}.", "",
            "| Row | Limit | Worst figure | At | Margin | Simulated on | State |", "|---|---|---|---|---|---|---|"]
    return "\n".join(head + lines)


def config_figures(path):
    """{row: figure} of a configuration and the files it includes (TOML, read by tomllib)."""
    import tomllib
    found, todo = {}, [path]
    while todo:
        with open(todo.pop(), "rb") as f:
            conf = tomllib.load(f)
        for row in conf.get("spec", []):
            found[row["name"]] = row.get("figure", "")
        if "include" in conf:
            todo.append(conf["include"])
    return found


def datasheet_main(argv):
    path, run, reports = argv[0], argv[1], argv[2:]
    try:
        parts = []
        for report_path in reports:
            with open(report_path) as f:
                report = json.load(f)
            conf = report.get("config") or f"signoff/{report.get('name', '?')}.toml"
            parts.append(datasheet_rows(report, config_figures(conf), run))
        with open(path) as f:
            text = f.read()
        out = splice(text, "\n\n".join(parts), DS_BEGIN, DS_END)
    except (OSError, ValueError, KeyError) as e:
        print(f"results: {e}", file=sys.stderr)
        return 1
    with open(path, "w") as f:
        f.write(out)
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--datasheet"]:
        return datasheet_main(argv[1:]) if len(argv) >= 4 else 2
    if len(argv) < 4:
        print(__doc__.splitlines()[-1], file=sys.stderr)
        return 2
    readme_path, run, schematic_path = argv[:3]
    try:
        with open(schematic_path) as f:
            first = f.readline().strip()
        schematic = read_values(schematic_path)
        tables, runs, offsets = [], [], []
        for report_path in argv[3:]:
            with open(report_path) as f:
                report = json.load(f)
            folder = os.path.dirname(report_path)
            name = report.get("name", "?")
            tables.append(table(report, run))
            runs.append((name, drawn_cells(report),
                         read_values(os.path.join(folder, "spec", "values.csv")),
                         config_figures(f"signoff/{name}.toml")))
            offsets.append(offset_line(name, offset_stats(folder)))
        with open(readme_path) as f:
            readme = f.read()
        body = "\n\n".join(tables + [
            f"Each row at each corner, this run beside the schematic run ({first.lstrip('# ')}):",
            side_by_side(schematic, runs)] + offsets)
        out = splice(readme, body)
    except (OSError, ValueError) as e:
        print(f"results: {e}", file=sys.stderr)
        return 1
    with open(readme_path, "w") as f:
        f.write(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
