"""Scratch configurations for the slice's short benches, and their runs.

Shared by scripts/capcorner.py and scripts/ranges.py. A scratch
configuration (kind models, under build/) takes its cells and benches from
signoff/bukflash.toml, the corners' bench parameters from the locked limits
(signoff/bukflash.limits.toml, corner tt), and a stretch row for every
figure wanted, so that signoff's spec/values.csv carries each figure and
measure.sheet reads it. Runs are `signoff sim CONFIG BENCH --corner C --out
DIR`, one ngspice thread each (signoff sets it), at most `jobs` at once. A
run that fails, or a figure that is missing, raises RunError.
"""
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.adcwave import MeasureError  # noqa: E402
from measure.datasheet import netlist_of_run  # noqa: E402
from measure.sheet import load_config, read_values  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/bukflash.toml"
LIMITS = "signoff/bukflash.limits.toml"
# The blocks that the slice benches (preamp_ac, comp_noise) take from their
# schematics beside the slice cells.
SUPPORT = ["ladder", "bias"]


class RunError(Exception):
    """A run failed, or did not print what was asked of it."""


def toml_value(v):
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, (int, float)):
        return repr(v)
    if isinstance(v, str):
        return '"' + v.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(v, (list, tuple)):
        return "[" + ", ".join(toml_value(x) for x in v) + "]"
    if isinstance(v, dict):
        return "{" + ", ".join(f"{k} = {toml_value(x)}" for k, x in v.items()) + "}"
    raise RunError(f"cannot write {v!r} as TOML")


def bench_params():
    """The benches' parameters (references, common mode, clock, source), from the locked tt corner."""
    corners = load_config(LIMITS)["corner"]
    if "tt" not in corners or "params" not in corners["tt"]:
        raise RunError(f"{LIMITS}: no tt corner with params")
    return corners["tt"]["params"]


def write_config(path, title, corners, cells, benches, figures, extracted=None):
    """A scratch configuration at `path`.

    corners: [{name, process, vdd, temp, res, cap}] (params added); cells:
    names from signoff/bukflash.toml; benches: names from it; figures:
    ["BENCH.NAME"], one stretch row each; extracted: {cell: netlist path}."""
    cfg = load_config(CONFIG)
    params = bench_params()
    out = [f"# {title}", "# Generated; not a sign-off configuration. Cells and benches from "
           f"{CONFIG}.", 'kind = "models"', 'kit = "sky130"', "", "[models]",
           'no_liberty = "the slice and its benches, transistor level, no Liberty view"', ""]
    for c in corners:
        out.append("[[corner]]")
        for k in ("name", "process", "vdd", "temp", "res", "cap"):
            if k in c:
                out.append(f"{k} = {toml_value(c[k])}")
        out += [f"params = {toml_value(params)}", ""]
    for name in cells:
        if name not in cfg["cell"]:
            raise RunError(f"{CONFIG}: no cell {name}")
        out.append("[[cell]]")
        for k, v in cfg["cell"][name].items():
            out.append(f"{k} = {toml_value(v)}")
        if extracted and name in extracted:
            out.append(f"extracted = {toml_value(extracted[name])}")
        out.append("")
    for name in benches:
        if name not in cfg["bench"]:
            raise RunError(f"{CONFIG}: no bench {name}")
        out.append("[[bench]]")
        for k, v in cfg["bench"][name].items():
            out.append(f"{k} = {toml_value(v)}")
        out.append("")
    for fig in figures:
        out += ["[[spec]]", f"name = {toml_value(fig.replace('.', '_'))}",
                f"figure = {toml_value(fig)}", "stretch = true", ""]
    # the kit's standard cells, as bukflash.toml includes them
    with open(os.path.join(ROOT, CONFIG), "rb") as f:
        spice = tomllib.load(f).get("spice", {})
    if spice:
        out.append("[spice]")
        for k, v in spice.items():
            out.append(f"{k} = {toml_value(v)}")
    os.makedirs(os.path.dirname(os.path.join(ROOT, path)), exist_ok=True)
    with open(os.path.join(ROOT, path), "w") as f:
        f.write("\n".join(out) + "\n")
    return path


def sim(config, bench, corner, out):
    """One `signoff sim` run; its log beside the run folder. Returns the run folder."""
    os.makedirs(os.path.dirname(os.path.join(ROOT, out)), exist_ok=True)
    log = os.path.join(ROOT, out + ".log")
    with open(log, "w") as f:
        r = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "--out", out],
                           cwd=ROOT, stdout=f, stderr=subprocess.STDOUT)
    if r.returncode != 0:
        raise RunError(f"signoff sim {config} {bench} --corner {corner} failed "
                       f"(exit {r.returncode}); log {log}")
    return out


def run_all(config, jobs_list, out_root, jobs=2):
    """Run [(bench, corner)] at most `jobs` at once; {(bench, corner): out folder}."""
    def one(bc):
        bench, corner = bc
        return bc, sim(config, bench, corner, os.path.join(out_root, f"{corner}_{bench}"))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, jobs_list))


def figures_of(out, bench, corner, names):
    """{name: value} of one run, from its spec/values.csv (rows BENCH_NAME), and the netlist."""
    values = read_values(os.path.join(ROOT, out, "spec", "values.csv"))
    got = {}
    for row, where, v, _unit, _net in values:
        if where != corner:
            raise RunError(f"{out}: row {row} at {where}, not {corner}")
        got[row] = v
    fig = {}
    for n in names:
        key = f"{bench}_{n}"
        if key not in got:
            raise RunError(f"{out}: no figure {bench}.{n} in spec/values.csv")
        fig[n] = got[key]
    try:
        net = netlist_of_run(os.path.join(ROOT, out, "spec", bench, corner))
    except MeasureError as e:
        raise RunError(str(e))
    return fig, net
