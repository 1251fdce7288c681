"""The extracted slice's wiring at the cap corners (design review E3).

    python3 scripts/capcorner.py [--cells slice,...] [--out build/capcorner]

Magic's extraction gives nominal wiring capacitance, and a corner's cap =
"low"/"high" moves only the kit's device models. For each slice cell, this
takes its extracted netlist (`signoff extract signoff/slice.toml CELL`,
build/extracted/CELL.spice), scales its wiring capacitors (the extraction's
C elements; the devices are X lines and stay as they are) by each factor of
RUNS, and runs the bench at its corner on it through signoff, in a scratch
configuration under --out that lists the scaled netlist as the cell's
`extracted`; then the same run with the factor 1 (the netlist as Magic
wrote it, through the same configuration). Prints a table (bench, corner,
factor, figure, unscaled figure) and writes it to OUT/capcorner.md.

A netlist with no capacitor, a capacitor value that does not read, a failed
run or a missing figure stops the script with the reason (exit 1).
"""
import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from slice_runs import ROOT, SUPPORT, RunError, figures_of, run_all, write_config  # noqa: E402

# (bench, corner, factor, figures): cap high moves field-oxide capacitance
# up by about 19%, cap low down by as much (the kit's corner models).
RUNS = [
    ("preamp_ac", "ss_hot", 1.19, ["bw_mhz", "gain_vv", "peak_db", "bw_ratio_max", "dly_dev_ps"]),
    ("comp_noise", "ff_hot", 0.81, ["vn_mv", "tot0_mv", "tot1_mv", "tot2_mv", "tot3_mv"]),
]
CORNERS = {
    "ss_hot": {"name": "ss_hot", "process": "ss", "vdd": 1.71, "temp": 85, "res": "high", "cap": "high"},
    "ff_hot": {"name": "ff_hot", "process": "ff", "vdd": 1.89, "temp": 85, "res": "low", "cap": "low"},
}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
VALUE_RE = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnua]?)$")


def cap_value(text):
    m = VALUE_RE.match(text.strip().lower())
    if not m:
        raise RunError(f"capacitor value does not read: {text!r}")
    return float(m.group(1)) * (SUFFIX[m.group(2)] if m.group(2) else 1.0)


def scale_caps(lines, factor, note):
    """The netlist's lines with every C element's value times factor; the
    header line (`* CELL, extracted by ...`) gets the note. Returns (lines,
    count, total F before)."""
    out, count, total = [], 0, 0.0
    for line in lines:
        parts = line.split()
        if parts and parts[0][0] in "cC":
            if len(parts) < 4:
                raise RunError(f"capacitor line does not read: {line.strip()}")
            v = cap_value(parts[3])
            count += 1
            total += v
            parts[3] = f"{v * factor:.6g}"
            line = " ".join(parts)
        out.append(line)
    if count == 0:
        raise RunError("no wiring capacitor in the netlist")
    if not out or not re.match(r"^\* \S+, extracted\b", out[0]):
        raise RunError(f"first line is not an extraction header: {out[0] if out else ''}")
    out[0] = out[0].rstrip() + note
    return out, count, total


def extract(cell):
    r = subprocess.run(["signoff", "extract", "signoff/slice.toml", cell], cwd=ROOT,
                       capture_output=True, text=True)
    path = os.path.join("build", "extracted", f"{cell}.spice")
    if r.returncode != 0 or not os.path.isfile(os.path.join(ROOT, path)):
        raise RunError(f"signoff extract signoff/slice.toml {cell} failed: {(r.stdout + r.stderr).strip()[-300:]}")
    return path


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", default="slice", help="the slice cells, comma-separated")
    ap.add_argument("--out", default="build/capcorner")
    ap.add_argument("--jobs", type=int, default=2)
    args = ap.parse_args(argv)
    cells = [c for c in args.cells.split(",") if c]
    try:
        sources = {c: extract(c) for c in cells}
        factors = sorted({f for _, _, f, _ in RUNS} | {1.0})
        configs = {}
        for f in factors:
            tag = f"x{f:.2f}"
            nets = {}
            for c, src in sources.items():
                with open(os.path.join(ROOT, src)) as fh:
                    lines = fh.read().splitlines()
                note = "" if f == 1.0 else f" (wiring capacitors {tag}, scripts/capcorner.py)"
                scaled, n, tot = scale_caps(lines, f, note)
                path = os.path.join(args.out, f"{c}_{tag}.spice")
                os.makedirs(os.path.join(ROOT, args.out), exist_ok=True)
                with open(os.path.join(ROOT, path), "w") as fh:
                    fh.write("\n".join(scaled) + "\n")
                nets[c] = path
                print(f"{c} {tag}: {n} wiring capacitors, {tot * 1e15:.1f} fF -> {tot * f * 1e15:.1f} fF")
            runs = [r for r in RUNS if r[2] == f or f == 1.0]
            configs[f] = write_config(
                os.path.join(args.out, f"capcorner_{tag}.toml"),
                f"capcorner {tag}: the slice cells' extracted netlists, wiring capacitors {tag}",
                [CORNERS[c] for c in sorted({r[1] for r in runs})], cells + SUPPORT,
                sorted({r[0] for r in runs}), [f"{b}.{n}" for b, _, _, ns in runs for n in ns],
                extracted=nets)
        jobs = []
        for bench, corner, f, names in RUNS:
            jobs += [(f, bench, corner), (1.0, bench, corner)]
        results = {}
        for f in factors:
            mine = [(b, c) for ff, b, c in jobs if ff == f]
            done = run_all(configs[f], mine, os.path.join(args.out, f"runs_x{f:.2f}"), args.jobs)
            for (b, c), out in done.items():
                results[(f, b, c)] = out
        table = ["| bench, corner | factor | figure | scaled | unscaled | netlist |",
                 "|---|---|---|---|---|---|"]
        for bench, corner, f, names in RUNS:
            got, net = figures_of(results[(f, bench, corner)], bench, corner, names)
            ref, _ = figures_of(results[(1.0, bench, corner)], bench, corner, names)
            for n in names:
                table.append(f"| {bench}, {corner} | x{f:.2f} | {n} | {got[n]:.4g} | {ref[n]:.4g} | "
                             f"{net} (slice wiring x{f:.2f} and x1.00) |")
    except (RunError, OSError) as e:
        print(f"capcorner: {e}", file=sys.stderr)
        return 1
    text = "\n".join(table) + "\n"
    with open(os.path.join(ROOT, args.out, "capcorner.md"), "w") as fh:
        fh.write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
