"""The datasheet's table of sign-off rows, from signoff's reports.

Sources: a run's report.json (signoff run) with the spec/values.csv beside
it in spec/, or a spec/values.csv alone (signoff sim). values.csv holds
every figure of every row at each corner (row, where, value, unit, netlist);
report.json holds the verdict of each binding row (checks.spec.items). The
limits and the benches come from the run's configuration (signoff/NAME.toml
and what it includes). The netlist of a row is read from its bench's run
folder (cells.spice: which cells were extracted), "model" for a model_*
bench (model_tt: the model against the whole ADC), the drawn layout for a
CELL.area figure, the command for a command bench with no cell; signoff's
own word from values.csv where there is no run folder. Anything missing or garbled raises
MeasureError.
"""
import csv
import json
import os
import tomllib

import numpy as np

from measure.adcwave import MeasureError
from measure.datasheet import SAMPLE, netlist_of_run

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS = {"pass": "met", "fail": "missed"}
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# ---------------------------------------------------------------- inputs
def load_config(path, _seen=None):
    """{'spec': {name: row}, 'bench': {name: bench}, 'cell': {name: cell},
    'corner': {name: corner}} of a configuration and the files it includes
    (paths from the project's root)."""
    seen = [] if _seen is None else _seen
    full = path if os.path.isabs(path) else os.path.join(ROOT, path)
    if full in seen:
        raise MeasureError(f"{path}: included twice")
    seen.append(full)
    try:
        with open(full, "rb") as f:
            doc = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise MeasureError(f"cannot read configuration {path}: {e}")
    out = {"spec": {}, "bench": {}, "cell": {}, "corner": {}}
    inc = doc.get("include", [])
    for p in [inc] if isinstance(inc, str) else inc:
        sub = load_config(p, seen)
        for k in out:
            out[k].update(sub[k])
    for k in out:
        for entry in doc.get(k, []):
            if "name" not in entry:
                raise MeasureError(f"{path}: a [[{k}]] without a name")
            out[k][entry["name"]] = entry
    return out


def read_values(path):
    """Rows of a spec/values.csv: [(row, where, value, unit, netlist)]."""
    if not os.path.isfile(path):
        raise MeasureError(f"no values file {path}")
    with open(path, newline="") as f:
        rows = list(csv.reader(f))
    if not rows or rows[0] != VALUES_HEADER:
        raise MeasureError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    out = []
    for i, r in enumerate(rows[1:], start=2):
        if not r:
            continue
        if len(r) != len(VALUES_HEADER):
            raise MeasureError(f"{path}:{i}: {len(r)} fields, need {len(VALUES_HEADER)}")
        try:
            v = float(r[2])
        except ValueError:
            raise MeasureError(f"{path}:{i}: value is not a number: {r[2]!r}")
        if not np.isfinite(v):
            raise MeasureError(f"{path}:{i}: value is not finite: {r[2]!r}")
        out.append((r[0], r[1], v, r[3], r[4]))
    return out


def read_report(path):
    """(name, verdict, {row: status}) from a report.json: the spec check's items."""
    try:
        with open(path) as f:
            rep = json.load(f)
    except OSError:
        raise MeasureError(f"no report {path}")
    except json.JSONDecodeError as e:
        raise MeasureError(f"{path}: not JSON ({e})")
    try:
        name, verdict = rep["name"], rep["verdict"]
        spec = rep["checks"]["spec"]
        # Items that are no rows: NAME/QUALIFIER (ROW/schematic) qualifies a row,
        # and an analog configuration's spec check lists its corners as an item.
        items = {it["name"]: it["status"] for it in spec["items"]
                 if "/" not in it["name"] and it["name"] != "corners"}
    except (KeyError, TypeError) as e:
        raise MeasureError(f"{path}: no {e} in the report's name, verdict or checks.spec.items")
    return name, verdict, items


# ---------------------------------------------------------------- one row
def worst(values, lo=None, hi=None):
    """Index of the worst value: the lowest against a lone min, the highest
    against a lone max, the least margin against both; None with no limit."""
    v = np.asarray(values, float)
    if v.size == 0:
        raise MeasureError("no values to judge")
    if lo is None and hi is None:
        return None
    margin = np.full(v.size, np.inf)
    if lo is not None:
        margin = np.minimum(margin, v - lo)
    if hi is not None:
        margin = np.minimum(margin, hi - v)
    return int(np.argmin(margin))


def limit_text(spec):
    lo, hi = spec.get("min"), spec.get("max")
    if lo is not None and hi is not None:
        text = f"= {lo:g}" if lo == hi else f"{lo:g} to {hi:g}"
    elif lo is not None:
        text = f">= {lo:g}"
    elif hi is not None:
        text = f"<= {hi:g}"
    else:
        text = "reported"
    if "statistic" in spec and text != "reported":
        text = f"{spec['statistic']} {text}"
    if spec.get("stretch") and text != "reported":
        text += " (stretch)"
    return text


def meets(value, spec):
    lo, hi = spec.get("min"), spec.get("max")
    return (lo is None or value >= lo) and (hi is None or value <= hi)


def is_typical(where):
    return where == "tt" or where.startswith("tt,")


def row_netlist(name, spec, config, run_roots, said):
    """What a row's figure ran on (see the module's docstring)."""
    bench = spec["figure"].split(".")[0]
    if bench == "model_tt":
        # model_tt runs the model and the whole ADC on the same ramp
        return "model against the whole ADC, extracted slice"
    if bench.startswith("model_"):
        return "model"
    if bench in config["cell"]:
        return f"drawn layout of {bench}"
    b = config["bench"].get(bench, {})
    if "command" in b and "cell" not in b:
        # a command bench with no cell simulates none: its cells.spice is empty
        return f"command bench ({b['command']})"
    for root in run_roots:
        d = os.path.join(root, bench)
        if os.path.isdir(d):
            runs = sorted(os.path.join(d, n) for n in os.listdir(d)
                          if os.path.isfile(os.path.join(d, n, "cells.spice")))
            if runs:
                sampled = SAMPLE.match(os.path.basename(runs[0])) is not None
                return netlist_of_run(runs[0]) + ("; mismatch samples" if sampled else "")
    if "command" in b:
        return f"command bench ({b['command']})"
    return said or "unknown"


def build_rows(source, values, items, config, run_roots):
    """One dict a row of the report: its values, else its verdict alone.
    items: {row: status} of a report.json, or None for a values.csv alone
    (the verdict is then worked out from the limits, and says so)."""
    from_values = items is None
    items = items or {}
    by_row = {}
    for row, where, v, unit, netlist in values:
        by_row.setdefault(row, []).append((where, v, unit, netlist))
    names = list(by_row) + [n for n in items if n not in by_row]
    out = []
    for name in names:
        spec = config["spec"].get(name)
        if spec is None:
            raise MeasureError(f"{source}: row {name} is not in its configuration")
        got = by_row.get(name, [])
        r = {"source": source, "row": name, "limit": limit_text(spec), "unit": spec.get("unit", ""),
             "about": spec.get("about", ""), "worst": None, "where": "", "typical": None, "range": None,
             "netlist": row_netlist(name, spec, config, run_roots, got[0][3] if got else "")}
        if got:
            vals = [g[1] for g in got]
            r["unit"] = got[0][2] or r["unit"]
            i = worst(vals, spec.get("min"), spec.get("max"))
            if i is not None:
                r["worst"], r["where"] = vals[i], got[i][0]
            tt = [k for k, g in enumerate(got) if is_typical(g[0])]
            if tt:
                j = worst([vals[k] for k in tt], spec.get("min"), spec.get("max"))
                r["typical"] = vals[tt[0 if j is None else j]]
            if i is None:
                r["range"] = (min(vals), max(vals), len(vals))
        if name in items:
            r["verdict"] = STATUS.get(items[name], items[name])
        elif not got:
            raise MeasureError(f"{source}: row {name} has neither a figure nor a verdict")
        elif spec.get("min") is None and spec.get("max") is None:
            r["verdict"] = "reported"
        else:
            ok = all(meets(g[1], spec) for g in got)
            r["verdict"] = ("met" if ok else "missed") + (", from values.csv" if from_values else "")
        if spec.get("stretch") and r["verdict"] != "reported":
            r["verdict"] = "stretch: " + r["verdict"]
        out.append(r)
    return out


def read_reports(paths, default_config):
    """Rows of every report: report.json (with spec/values.csv beside it) or a values.csv.

    A report.json names its configuration signoff/NAME.toml; a values.csv under
    build/signoff/NAME/spec/ does too; any other values.csv is read against
    default_config. PATH=CONFIG names the configuration outright. Reports of
    one configuration are joined (separate `signoff sim --out` runs of it)."""
    groups = {}
    for p in paths:
        p, _, given = p.partition("=")
        if p.endswith(".json"):
            name, _, items = read_report(p)
            run_root = os.path.join(os.path.dirname(p), "spec")
            values = read_values(os.path.join(run_root, "values.csv"))
            cfg = f"signoff/{name}.toml"
        elif p.endswith(".csv"):
            items, run_root = None, os.path.dirname(p)
            values = read_values(p)
            parts = os.path.normpath(p).split(os.sep)
            cfg = (f"signoff/{parts[-3]}.toml" if len(parts) >= 4 and parts[-4] == "signoff"
                   and parts[-2] == "spec" else default_config)
        else:
            raise MeasureError(f"{p}: neither a report.json nor a values.csv")
        g = groups.setdefault(given or cfg, {"values": [], "items": None, "roots": []})
        g["values"] += values
        g["roots"].append(run_root)
        if items is not None:
            g["items"] = {**(g["items"] or {}), **items}
    rows = []
    for cfg, g in groups.items():
        src = os.path.splitext(os.path.basename(cfg))[0]
        rows += build_rows(src, g["values"], g["items"], load_config(cfg), g["roots"])
    return rows


# ---------------------------------------------------------------- the table
def fmt(v):
    return "" if v is None else f"{v:.4g}"


def cell(text):
    return str(text).replace("|", "\\|")


def table_markdown(rows, source):
    lines = [f"<!-- Generated by scripts/datasheet.py from {source}; do not edit. -->",
             "",
             "| configuration | row | limit | worst (where) | typical (tt) | unit | netlist | verdict |",
             "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        if r["worst"] is not None:
            w = f"{fmt(r['worst'])} ({r['where']})"
        elif r["range"] is not None:
            lo, hi, n = r["range"]
            w = f"{fmt(lo)} to {fmt(hi)} ({n} runs)" if n > 1 else fmt(lo)
        else:
            w = ""
        lines.append("| " + " | ".join(cell(x) for x in (
            r["source"], f"{r['row']}: {r['about']}", r["limit"], w, fmt(r["typical"]), r["unit"],
            r["netlist"], r["verdict"])) + " |")
    return "\n".join(lines) + "\n"
