"""The encoder's OpenROAD flow (flow/enc_flow.sh): figures from the flow's own reports.

Reads, from one run of the stock flow under build/flow:

- 6_corners.rpt (written by flow/corner_report.tcl in the flow's final step,
  on the routed and extracted design with the SDC's 5% derate): for each
  corner a summary line "corner NAME setup_slack_ns X" and "... hold_slack_ns
  X" (OpenSTA's worst slack at that corner, every check, recovery and removal
  included), then the worst path of each path group as report_checks prints
  it, ending in "S slack (MET)" or "S slack (VIOLATED)"; then "corner NAME
  t_setup_slack_ns X" and the worst setup path from the T inputs to their
  registers (the input delay is the slices' decision, flow/encoder.sdc),
  which may be no better than the corner's worst setup. The worst of those
  path slacks must agree with the summary line within the paths' rounding
  (they print two decimals), and the file must end with the line "end".
- 5_route_drc.rpt, the detailed router's DRC report: one entry a violation
  ("violation type: ...", then srcs and bbox lines); empty when clean.
- 5_2_route.json, the route step's metrics: its DRC count must equal the
  report's; antenna violations (nets and pins) from its check_antennas.
- drt_antennas.log, check_antennas' report file: it must exist, and it must
  be empty where the metrics count no antenna violation.
- 6_report.json, the final step's metrics: standard cells and their area
  (fillers not counted), and the worst setup and hold slack over both
  corners, which must equal the worse of the two corners' figures.

Prints setup_slow_ns, hold_slow_ns, setup_fast_ns, hold_fast_ns,
t_setup_slow_ns, t_setup_fast_ns (the T paths' setup), drc_violations,
antenna_violations (violating pins), violations (the two summed), cells,
area_um2, wirelength_um. A missing file, key or section, a
line that does not read as its format, or two reports that disagree raises
FlowReportError and exits 1: no figure is printed from a partial reading.
"""
import argparse
import json
import math
import os
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold", "t_setup")
# report_checks prints slacks with two decimals: the worst path and the
# summary line (four decimals) agree within half of the last printed digit.
ROUNDING_NS = 0.0051
# The metrics JSON keeps more digits than the summary line's four.
METRIC_TOL_NS = 0.0005

SUMMARY_RE = re.compile(r"^corner (\S+) (setup|hold|t_setup)_slack_ns (\S+)$")
SECTION_RE = re.compile(r"^== corner (\S+) worst (setup|hold|t_setup) path$")
SLACK_RE = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_CORNER_RE = re.compile(r"^Corner: (\S+)\s*$")


class FlowReportError(Exception):
    """A flow report is missing, garbled or inconsistent with another one."""


def _read(path):
    if not os.path.isfile(path):
        raise FlowReportError(f"no report {path}")
    with open(path) as f:
        return f.read().splitlines()


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{where}: not a number: {text!r}")
    if not math.isfinite(value) or abs(value) > 1e6:
        # OpenSTA gives a huge slack (1e30) where no path was timed
        raise FlowReportError(f"{where}: no timed path ({text})")
    return value


def worst_path_slack(lines, where="paths"):
    """The smallest slack among report_checks paths; a slack line whose sign and
    MET/VIOLATED disagree, or a line naming a slack that does not read, fails."""
    slacks = []
    for lineno, line in enumerate(lines, start=1):
        if "slack" not in line:
            continue
        m = SLACK_RE.match(line)
        if not m:
            raise FlowReportError(f"{where}:{lineno}: unread slack line: {line.strip()[:70]}")
        value = float(m.group(1))
        if (m.group(2) == "MET") != (value >= 0):
            raise FlowReportError(f"{where}:{lineno}: slack {value} marked {m.group(2)}")
        slacks.append(value)
    if not slacks:
        raise FlowReportError(f"{where}: no path slack")
    return min(slacks)


def parse_corners(path, corners=CORNERS):
    """{corner: {"setup": ns, "hold": ns}} from 6_corners.rpt, each checked against its paths."""
    lines = _read(path)
    summary = {}
    sections = {}
    current = None
    ended = False
    for lineno, line in enumerate(lines, start=1):
        where = f"{path}:{lineno}"
        if ended:
            if line.strip():
                raise FlowReportError(f"{where}: text after 'end'")
            continue
        if line.strip() == "end":
            ended = True
            current = None
            continue
        m = SUMMARY_RE.match(line)
        if m:
            key = (m.group(1), m.group(2))
            if key in summary:
                raise FlowReportError(f"{where}: {key[1]} slack of corner {key[0]} given twice")
            summary[key] = _number(m.group(3), where)
            current = None
            continue
        m = SECTION_RE.match(line)
        if m:
            current = (m.group(1), m.group(2))
            if current in sections:
                raise FlowReportError(f"{where}: second {current[1]} section for corner {current[0]}")
            sections[current] = []
            continue
        if current is not None:
            pm = PATH_CORNER_RE.match(line)
            if pm and pm.group(1) != current[0]:
                raise FlowReportError(f"{where}: a path of corner {pm.group(1)} under corner {current[0]}")
            sections[current].append(line)
            continue
        if line.startswith("#") or not line.strip():
            continue
        raise FlowReportError(f"{where}: unread line: {line.strip()[:70]}")
    if not ended:
        raise FlowReportError(f"{path}: no 'end' line (report cut short)")
    result = {}
    for corner in corners:
        result[corner] = {}
        for check in CHECKS:
            key = (corner, check)
            if key not in summary:
                raise FlowReportError(f"{path}: no {check} slack for corner {corner}")
            if key not in sections:
                raise FlowReportError(f"{path}: no {check} paths for corner {corner}")
            worst = worst_path_slack(sections[key], f"{path} ({corner} {check})")
            if abs(worst - summary[key]) > ROUNDING_NS:
                raise FlowReportError(
                    f"{path}: {corner} {check}: worst path slack {worst} but summary {summary[key]}")
            result[corner][check] = summary[key]
        if result[corner]["t_setup"] < result[corner]["setup"] - ROUNDING_NS:
            raise FlowReportError(f"{path}: {corner}: T-path setup slack {result[corner]['t_setup']} "
                                  f"below the corner's worst setup slack {result[corner]['setup']}")
    return result


def parse_drc(path):
    """Number of violations in the detailed router's DRC report (0 for an empty file)."""
    lines = _read(path)
    count = 0
    open_entry = False
    for lineno, line in enumerate(lines, start=1):
        where = f"{path}:{lineno}"
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:"):
            if open_entry:
                raise FlowReportError(f"{where}: violation without its bbox line before it")
            if not text[len("violation type:"):].strip():
                raise FlowReportError(f"{where}: violation with no type")
            count += 1
            open_entry = True
        elif text.startswith("srcs:") and open_entry:
            continue
        elif text.startswith("bbox = ") and " on Layer " in text and open_entry:
            open_entry = False
        else:
            raise FlowReportError(f"{where}: unread line: {text[:70]}")
    if open_entry:
        raise FlowReportError(f"{path}: last violation has no bbox line")
    return count


def _metric(metrics, key, path):
    if key not in metrics:
        raise FlowReportError(f"{path}: no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{path}: metric {key} is not a number: {value!r}")
    return value


def _load_json(path):
    if not os.path.isfile(path):
        raise FlowReportError(f"no metrics file {path}")
    try:
        with open(path) as f:
            data = json.load(f)
    except ValueError as e:
        raise FlowReportError(f"{path}: not JSON: {e}")
    if not isinstance(data, dict):
        raise FlowReportError(f"{path}: not a table of metrics")
    return data


def _count(metrics, key, path):
    value = _metric(metrics, key, path)
    if value < 0 or value != int(value):
        raise FlowReportError(f"{path}: metric {key} = {value} is not a count")
    return int(value)


def figures(corners_rpt, drc_rpt, antenna_log, route_json, final_json):
    """All printed figures, in order, as (name, value)."""
    slack = parse_corners(corners_rpt)
    drc = parse_drc(drc_rpt)

    route = _load_json(route_json)
    drc_metric = _count(route, "detailedroute__route__drc_errors", route_json)
    if drc_metric != drc:
        raise FlowReportError(f"{drc_rpt} holds {drc} violations, {route_json} counts {drc_metric}")
    ant_nets = _count(route, "detailedroute__antenna__violating__nets", route_json)
    ant_pins = _count(route, "detailedroute__antenna__violating__pins", route_json)
    wirelength = _metric(route, "detailedroute__route__wirelength", route_json)
    if wirelength <= 0:
        raise FlowReportError(f"{route_json}: wirelength {wirelength}: nothing routed")

    ant_lines = [l for l in _read(antenna_log) if l.strip()]
    if ant_lines and ant_nets == 0 and ant_pins == 0:
        raise FlowReportError(f"{antenna_log} is not empty but {route_json} counts no antenna violation")
    if (ant_nets > 0) != (ant_pins > 0):
        raise FlowReportError(f"{route_json}: {ant_nets} violating nets but {ant_pins} violating pins")

    final = _load_json(final_json)
    cells = _count(final, "finish__design__instance__count__stdcell", final_json)
    area = _metric(final, "finish__design__instance__area__stdcell", final_json)
    if cells <= 0 or area <= 0:
        raise FlowReportError(f"{final_json}: {cells} cells, {area} um2")
    for check, key in (("setup", "finish__timing__setup__ws"), ("hold", "finish__timing__hold__ws")):
        ws = _metric(final, key, final_json)
        worst = min(slack[c][check] for c in CORNERS)
        if abs(ws - worst) > METRIC_TOL_NS:
            raise FlowReportError(f"{final_json}: {key} = {ws}, corners' worst {check} slack {worst}")

    return [
        ("setup_slow_ns", slack["slow"]["setup"]),
        ("hold_slow_ns", slack["slow"]["hold"]),
        ("setup_fast_ns", slack["fast"]["setup"]),
        ("hold_fast_ns", slack["fast"]["hold"]),
        ("t_setup_slow_ns", slack["slow"]["t_setup"]),
        ("t_setup_fast_ns", slack["fast"]["t_setup"]),
        ("drc_violations", drc),
        ("antenna_violations", ant_pins),
        ("violations", drc + ant_pins),
        ("cells", cells),
        ("area_um2", area),
        ("wirelength_um", wirelength),
    ]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", required=True, help="6_corners.rpt")
    ap.add_argument("--drc", required=True, help="5_route_drc.rpt")
    ap.add_argument("--antenna", required=True, help="drt_antennas.log")
    ap.add_argument("--route-metrics", required=True, help="5_2_route.json")
    ap.add_argument("--final-metrics", required=True, help="6_report.json")
    args = ap.parse_args(argv)
    try:
        out = figures(args.corners, args.drc, args.antenna, args.route_metrics, args.final_metrics)
    except FlowReportError as e:
        print(f"flow_report: {e}", file=sys.stderr)
        return 1
    for name, value in out:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
