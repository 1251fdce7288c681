"""The datasheet's plots and its table of sign-off rows, from signoff's run folders.

    python3 scripts/datasheet.py [--runs ROOT ...] [--reports FILE ...] [--out docs] [--only NAME,...]

--runs: spec/ folders that `signoff run` or `signoff sim` left (default
build/signoff/bukflash/spec). A bench's run folder is ROOT/BENCH/CORNER, a
mismatch sample's ROOT/BENCH/CORNER_sample_N; each is looked for in the
roots in the order given, so separate `signoff sim --out` runs can be named
one a bench. --reports: signoff's report.json files, or spec/values.csv
files, for docs/datasheet_table.md (default the report.json of bukflash,
slice and crossings under build/signoff/).

Writes into --out: preamp_ac.png, adc_ramp.png, comp_offset.png,
model_spectrum.png, adc_wake.png and datasheet_table.md; checks that
slice_layout.png (from `make layout-png`) is there. Every plot names its
run: bench, corner(s), netlist (from the run's cells.spice, or "model").
Any missing or garbled folder, file or column stops the script with a
one-line reason and exit status 1; nothing is drawn from nothing.
"""
import argparse
import os
import sys
import tomllib

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import ramp_post, wake_post  # noqa: E402
from measure.adcwave import MeasureError, load  # noqa: E402
from measure.datasheet import (codes_after_edges, f_3db, find_run, find_samples, load_ac,  # noqa: E402
                               load_spectrum, mean_sigma, netlist_of_run, printed, run_param)
from measure.sheet import read_reports, table_markdown  # noqa: E402
from measure.transitions import (IDEAL, LSB, ideal_code, ramp_transitions,  # noqa: E402
                                 transition_errors_lsb, worst_abs)

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
SIZE = (6.4, 4.0)      # inches at 100 dpi: 640 x 400 px
DPI = 100
PLOTS = ["preamp_ac", "adc_ramp", "comp_offset", "model_spectrum", "adc_wake", "layout", "table"]
MAX_BYTES = 100_000


def save(fig, out, name):
    path = os.path.join(out, name)
    fig.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(fig)
    size = os.path.getsize(path)
    if size >= MAX_BYTES:
        raise MeasureError(f"{path} is {size} bytes, over {MAX_BYTES}")
    return path


def caption(fig, *lines):
    """The run's caption under the plot, a line each (two at most), and the room it leaves."""
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=7, ha="left", va="bottom", color="0.25",
             linespacing=1.3)
    fig.tight_layout(rect=(0, 0.025 + 0.03 * len(lines), 1, 1))


def same_netlist(runs):
    """The netlist named by every run; runs on different netlists fail."""
    names = {netlist_of_run(d) for d in runs}
    if len(names) != 1:
        raise MeasureError(f"runs on different netlists: {sorted(names)}")
    return names.pop()


# ---------------------------------------------------------------- 1. preamp AC
def plot_preamp_ac(roots, out):
    """Differential gain of the slice with the lower bandwidth at each corner (the one
    bw_mhz reports), its -3 dB point marked; checked against the run's printed bw_mhz."""
    fig, ax = plt.subplots(figsize=SIZE)
    runs = []
    for corner in CORNERS:
        d = find_run(roots, "preamp_ac", corner)
        runs.append(d)
        f, curves = load_ac(os.path.join(d, "preamp_ac.dat"))
        bws = {k: f_3db(f, g) for k, g in curves.items()}
        worse = min(bws, key=bws.get)
        bw = bws[worse]
        said = printed(d, "bw_mhz") * 1e6
        if abs(bw - said) > 0.005 * said:
            raise MeasureError(f"{d}: -3 dB point {bw / 1e6:.1f} MHz from the curve, "
                               f"the run printed bw_mhz = {said / 1e6:.1f}")
        g = curves[worse]
        slice_k = "k = 0" if worse == "gain0_db" else "k = +3"
        line, = ax.semilogx(f, g, label=f"{corner}: {bw / 1e6:.0f} MHz ({slice_k})")
        ax.plot([bw], [g[0] - 20 * np.log10(np.sqrt(2))], "o", color=line.get_color(), ms=5)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("differential gain (dB)")
    ax.set_title("Preamplifier into its latch: differential gain, -3 dB points marked", fontsize=10)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8, loc="lower left")
    caption(fig, f"preamp_ac at {', '.join(CORNERS)}; {same_netlist(runs)}",
            "the slice with the lower bandwidth at each corner; 1 V differential AC through 50 ohm")
    return save(fig, out, "preamp_ac.png")


# ---------------------------------------------------------------- 2. ramp transfer
def plot_adc_ramp(roots, out):
    d = find_run(roots, "adc_ramp", "tt")
    vdd = run_param(d, "vdd")
    cols = load(os.path.join(d, "ramp.dat"), needed=ramp_post.NEEDED)
    vin, code = ramp_post.samples(cols, vdd)
    levels = ramp_transitions(vin, code)
    worst = worst_abs(transition_errors_lsb(levels))
    said = printed(d, "tr_err_lsb")
    if abs(worst - said) > 1e-3:
        raise MeasureError(f"{d}: worst transition error {worst:.4f} LSB from ramp.dat, "
                           f"the run printed tr_err_lsb = {said}")
    fig, ax = plt.subplots(figsize=SIZE)
    v = np.linspace(vin.min(), vin.max(), 2001)
    ax.step(v * 1e3, ideal_code(v), where="post", color="0.6", lw=2, label="ideal")
    ax.plot(vin * 1e3, code, ".", ms=3, color="C0", label="code at each clock edge")
    ax.plot(levels * 1e3, np.arange(len(levels)) + 0.5, "|", ms=10, color="C3",
            label="transition levels")
    ax.set_xlabel("differential input (mV)")
    ax.set_ylabel("output code D[2:0]")
    ax.set_yticks(range(8))
    ax.set_xticks(np.append(IDEAL, [-0.4, 0.4]) * 1e3)
    ax.set_title(f"Code transfer, slow ramp: worst transition error {worst:.3f} LSB", fontsize=10)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8, loc="upper left")
    caption(fig, f"adc_ramp at tt, whole ADC; {netlist_of_run(d)}",
            f"{vin.size} samples, {(vin[1] - vin[0]) / LSB:.3f} LSB a step; each code read "
            f"{ramp_post.LATENCY} cycles after its clock edge")
    return save(fig, out, "adc_ramp.png")


# ---------------------------------------------------------------- 3. offset histogram
def plot_comp_offset(roots, out, nsamples):
    dirs = find_samples(roots, "comp_offset", "tt")
    if len(dirs) != nsamples:
        raise MeasureError(f"comp_offset at tt: {len(dirs)} sample folders, need {nsamples}")
    vos = np.array([printed(d, "vos_mv") for d in dirs])
    mean, sigma = mean_sigma(vos)
    fig, ax = plt.subplots(figsize=SIZE)
    lim = max(10.0, 2 * np.ceil(np.max(np.abs(vos)) / 2))
    ax.hist(vos, bins=np.arange(-lim, lim + 2, 2), color="C0", edgecolor="white")
    ax.axvline(mean, color="C3", lw=1, label=f"mean {mean:.2f} mV")
    for s in (-1, 1):
        ax.axvline(mean + s * sigma, color="C3", lw=1, ls="--",
                   label=f"mean $\\pm$ sigma ({sigma:.2f} mV)" if s > 0 else None)
    ax.set_xlabel("input offset, k = +3 slice (mV)")
    ax.set_ylabel("samples")
    ax.yaxis.set_major_locator(MaxNLocator(integer=True))
    ax.set_title(f"Comparator offset, untrimmed: mean {mean:.2f} mV, sigma {sigma:.2f} mV "
                 f"({vos.size} samples)", fontsize=10)
    ax.legend(fontsize=8)
    caption(fig, f"comp_offset at tt, {vos.size} fixed-seed mismatch samples; {same_netlist(dirs)}",
            f"vos_mv as each sample's run printed it; mean {mean:.2f} mV, sigma {sigma:.2f} mV (n - 1)")
    return save(fig, out, "comp_offset.png")


# ---------------------------------------------------------------- 4. model spectrum
def plot_model_spectrum(roots, out, fs):
    d = find_run(roots, "model_sine", "tt")
    f, db = load_spectrum(os.path.join(d, "model_spectrum.csv"), fs=fs)
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(f / 1e6, db, lw=0.8, color="C0")
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("output spectrum (dBFS)")
    ax.set_xlim(0, fs / 2e6)
    ax.set_title("Model output spectrum, 120 MHz full-scale input", fontsize=10)
    ax.grid(True, alpha=0.3)
    caption(fig, "model_sine at tt; real-number model",
            f"{f.size} bins from 0 to fs/2, fs = {fs / 1e6:.0f} MS/s")
    return save(fig, out, "model_spectrum.png")


# ---------------------------------------------------------------- 5. wake-up
def plot_adc_wake(roots, out):
    d = find_run(roots, "adc_wake", "tt")
    vdd = run_param(d, "vdd")
    cols = load(os.path.join(d, "wake.dat"), needed=wake_post.NEEDED)
    st = wake_post.stretches(cols, vdd)
    if len(st) < wake_post.MIN_RELEASES:
        raise MeasureError(f"{d}: {len(st)} PD releases, the bench makes {wake_post.MIN_RELEASES}")
    ks = [wake_post.wake_cycles(cols, vdd, a, b) for a, b in st]
    said = printed(d, "cycles")
    if max(ks) != said:
        raise MeasureError(f"{d}: {max(ks)} cycles from wake.dat, the run printed cycles = {said:g}")
    i = int(np.argmax(ks))
    t_rel, _ = st[i]
    period = 1 / run_param(d, "fclk")
    t0, t1 = t_rel - 3 * period, t_rel + (ks[i] + 4) * period
    t = cols["time"]
    w = (t >= t0) & (t <= t1)
    edges, code = codes_after_edges(cols, vdd)
    e = (edges >= t0) & (edges <= t1)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=[1, 1])
    a1.plot(t[w] * 1e9, cols["v(clk)"][w], lw=0.8, label="CLK")
    a1.plot(t[w] * 1e9, cols["v(pd)"][w], lw=1.5, label="PD")
    a1.set_ylabel("voltage (V)")
    a1.legend(fontsize=7, loc="center right")
    a2.step(edges[e] * 1e9, code[e], where="post", color="C2", label="code D[2:0] after each CLK edge")
    a2.axhline(wake_post.EXPECTED, color="0.6", ls="--", lw=1, label=f"expected code {wake_post.EXPECTED}")
    a2.axvline(t_rel * 1e9, color="C1", lw=1, label="PD release")
    a2.set_ylim(-0.5, 7.5)
    a2.set_yticks(range(0, 8))
    a2.set_ylabel("code")
    a2.set_xlabel("time (ns)")
    a2.legend(fontsize=7, loc="upper left")
    a1.set_title(f"Wake-up from power-down: release {i + 1} of {len(st)}, first right code "
                 f"after {ks[i]} cycles (worst)", fontsize=10)
    caption(fig, f"adc_wake at tt, whole ADC; {netlist_of_run(d)}",
            f"+50 mV input (code {wake_post.EXPECTED}); cycles to the first right code at the {len(st)} "
            f"releases: {', '.join(map(str, ks))}")
    return save(fig, out, "adc_wake.png")


# ---------------------------------------------------------------- 6. layout, table
def check_layout(out):
    path = os.path.join(out, "slice_layout.png")
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise MeasureError(f"no {path}: run `make layout-png`")
    return path


def write_table(reports, config, out, source):
    rows = read_reports(reports, config)
    path = os.path.join(out, "datasheet_table.md")
    with open(path, "w") as f:
        f.write(table_markdown(rows, source))
    return path


def corner_param(config, corner, name):
    """A corner's parameter from the configuration and the files it includes."""
    seen = []
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))   # includes name paths from the project's root

    def corners(path):
        if path in seen:
            raise MeasureError(f"{path}: included twice")
        seen.append(path)
        try:
            with open(path, "rb") as fh:
                doc = tomllib.load(fh)
        except (OSError, tomllib.TOMLDecodeError) as e:
            raise MeasureError(f"cannot read configuration {path}: {e}")
        found = list(doc.get("corner", []))
        inc = doc.get("include", [])
        for p in [inc] if isinstance(inc, str) else inc:
            found += corners(p if os.path.isabs(p) else os.path.join(root, p))
        return found

    for c in corners(config):
        if c.get("name") == corner:
            if name in c.get("params", {}):
                return float(c["params"][name])
            break
    raise MeasureError(f"{config}: no parameter {name} at corner {corner}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--runs", nargs="+", default=["build/signoff/bukflash/spec"])
    ap.add_argument("--reports", nargs="+",
                    default=[f"build/signoff/{n}/report.json" for n in ("bukflash", "slice", "crossings")])
    ap.add_argument("--config", default="signoff/bukflash.toml")
    ap.add_argument("--out", default="docs")
    ap.add_argument("--samples", type=int, default=30, help="comp_offset samples expected at tt")
    ap.add_argument("--only", default=",".join(PLOTS), help="some of " + ",".join(PLOTS))
    a = ap.parse_args(argv)
    try:
        only = a.only.split(",")
        unknown = [p for p in only if p not in PLOTS]
        if unknown:
            raise MeasureError(f"unknown --only {unknown}; choose from {PLOTS}")
        for r in a.runs:
            if not os.path.isdir(r):
                raise MeasureError(f"no run root {r}")
        os.makedirs(a.out, exist_ok=True)
        made = []
        if "preamp_ac" in only:
            made.append(plot_preamp_ac(a.runs, a.out))
        if "adc_ramp" in only:
            made.append(plot_adc_ramp(a.runs, a.out))
        if "comp_offset" in only:
            made.append(plot_comp_offset(a.runs, a.out, a.samples))
        if "model_spectrum" in only:
            made.append(plot_model_spectrum(a.runs, a.out, corner_param(a.config, "tt", "fclk")))
        if "adc_wake" in only:
            made.append(plot_adc_wake(a.runs, a.out))
        if "layout" in only:
            made.append(check_layout(a.out))
        if "table" in only:
            made.append(write_table(a.reports, a.config, a.out, ", ".join(a.reports)))
    except MeasureError as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    for m in made:
        print(f"datasheet: wrote {m}" if not m.endswith("slice_layout.png") else f"datasheet: found {m}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
