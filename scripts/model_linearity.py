#!/usr/bin/env python3
"""The long linearity record of the real-number model (make model-linearity; not CI).

    python3 scripts/model_linearity.py RUN_DIR OUT_DIR [--draws 200] [--jobs 2]

RUN_DIR is a model_sine run folder (signoff sim ... model_sine): its
model/bukflash_params.svh holds the parameters that the slice runs of that
corner gave, the mismatch sigma of each slice's threshold included (its
variant's, from that variant's own draws). Each draw d =
1 .. DRAWS compiles the model with OFFSET_SEED = NOISE_SEED = d and runs a
fine ramp, -440 to +440 mV over NRAMP samples (0.5 mV, 0.005 LSB, a sample),
at a 20 ps step (the ramp moves 0.5 mV a cycle, so the preamp's settling does
not show). Per draw: the seven transition levels (measure/transitions.py's
count of codes), INL_j = their error against ideal in LSB, DNL_k = the width
of code k (1..6) less 1 LSB, and the code histogram. Writes OUT_DIR/
linearity.csv (one row a draw), OUT_DIR/histogram.csv (draw 1's counts) and
OUT_DIR/summary.txt, and prints the summary. A draw whose ramp misses a code
is recorded as a missing code (its INL and DNL left out of the figures).
"""
import argparse
import concurrent.futures as cf
import os
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from measure import model_post as mp  # noqa: E402
from measure.adcwave import MeasureError  # noqa: E402
from measure.transitions import IDEAL, LSB, ramp_transitions  # noqa: E402

NSET, NRAMP, NTAIL = 8, 1760, 4
VD0, VD1 = -0.44, 0.44
TSTEP = 0.02


def one_draw(params_dir, work, d):
    vvp = os.path.join(work, f"m{d}.vvp")
    rows = os.path.join(work, f"rows{d}.txt")
    c = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-I", params_dir, "-o", vvp,
                        "-P", f"bukflash_model_tb.OFFSET_SEED={d}", "-P", f"bukflash_model_tb.NOISE_SEED={d}",
                        "-P", f"bukflash_model_tb.TSTEP={TSTEP}", "-s", "bukflash_model_tb",
                        os.path.join(ROOT, "model/bukflash_model.sv"), os.path.join(ROOT, "rtl/encoder.sv"),
                        os.path.join(ROOT, "model/bukflash_model_tb.sv")], capture_output=True, text=True)
    if c.returncode != 0:
        raise MeasureError(f"draw {d}: compile failed: {c.stderr[:300]}")
    r = subprocess.run(["vvp", "-n", vvp, f"+out={rows}", "+mode=ramp", f"+vd0={VD0}", f"+vd1={VD1}",
                        f"+nset={NSET}", f"+nramp={NRAMP}", f"+ntail={NTAIL}"], capture_output=True, text=True)
    if r.returncode != 0 or "model_rows = " not in r.stdout:
        raise MeasureError(f"draw {d}: model run failed")
    vin, code = mp.sampled_codes(mp.read_rows(rows), NSET, NRAMP)
    os.remove(rows)
    os.remove(vvp)
    hist = np.bincount(code, minlength=8)
    try:
        lev = ramp_transitions(vin, code)
    except MeasureError:
        return d, None, hist
    return d, lev, hist


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("run_dir")
    ap.add_argument("out_dir")
    ap.add_argument("--draws", type=int, default=200)
    ap.add_argument("--jobs", type=int, default=2, choices=[1, 2])
    a = ap.parse_args()
    params_dir = os.path.join(a.run_dir, "model")
    svh = os.path.join(params_dir, "bukflash_params.svh")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"model_linearity: missing tool {tool}", file=sys.stderr)
            return 1
    if not os.path.isfile(svh):
        print(f"model_linearity: no {svh}: run model_sine first", file=sys.stderr)
        return 1
    with open(svh) as f:
        sig = [l.split() for l in f if l.startswith("`define BK_VOS_SIGMA")]
    try:
        sig = {w[1]: float(w[2]) for w in sig}
    except (IndexError, ValueError):
        sig = {}
    if sorted(sig) != [f"BK_VOS_SIGMA{j}" for j in range(1, 8)] or min(sig.values()) <= 0:
        print("model_linearity: the parameters carry no mismatch sigma for each of the seven slices",
              file=sys.stderr)
        return 1
    os.makedirs(a.out_dir, exist_ok=True)
    results = []
    with tempfile.TemporaryDirectory(dir=a.out_dir) as work:
        try:
            with cf.ThreadPoolExecutor(max_workers=a.jobs) as pool:
                results = list(pool.map(lambda d: one_draw(params_dir, work, d), range(1, a.draws + 1)))
        except MeasureError as e:
            print(f"model_linearity: {e}", file=sys.stderr)
            return 1
    good = [(d, lev) for d, lev, _ in results if lev is not None]
    missing = [d for d, lev, _ in results if lev is None]
    if len(good) < 2:
        print("model_linearity: fewer than two draws with every code", file=sys.stderr)
        return 1
    inl = np.array([(lev - IDEAL) / LSB for _, lev in good])                 # draws x 7
    dnl = np.array([np.diff(lev) / LSB - 1.0 for _, lev in good])            # draws x 6
    with open(os.path.join(a.out_dir, "linearity.csv"), "w") as f:
        f.write("draw," + ",".join(f"inl{j}_lsb" for j in range(1, 8)) + ","
                + ",".join(f"dnl{k}_lsb" for k in range(1, 7)) + "\n")
        for (d, _), i, n in zip(good, inl, dnl):
            f.write(f"{d}," + ",".join(f"{x:.4f}" for x in i) + "," + ",".join(f"{x:.4f}" for x in n) + "\n")
        for d in missing:
            f.write(f"{d}," + ",".join(["missing"] * 13) + "\n")
    with open(os.path.join(a.out_dir, "histogram.csv"), "w") as f:
        f.write("code,count\n" + "".join(f"{c},{n}\n" for c, n in enumerate(results[0][2])))
    worst_inl = np.max(np.abs(inl), axis=1)
    worst_dnl = np.max(np.abs(dnl), axis=1)
    lines = [
        f"model linearity: {a.draws} draws, fine ramp {NRAMP} samples ({(VD1 - VD0) / NRAMP * 1e3:.2f} mV a sample),",
        f"parameters from {svh}",
        f"draws = {a.draws}",
        f"missing_code_draws = {len(missing)}",
        f"inl_worst_lsb = {np.max(worst_inl):.4f}",
        f"inl_median_worst_lsb = {np.median(worst_inl):.4f}",
        f"dnl_worst_lsb = {np.max(worst_dnl):.4f}",
        f"dnl_median_worst_lsb = {np.median(worst_dnl):.4f}",
        f"yield_inl_035 = {np.mean(worst_inl <= 0.35):.4f}",
        f"inl_sigma_lsb = {np.std(inl, ddof=1):.4f}",
    ]
    lines += [f"inl{j + 1}_mean_lsb = {np.mean(inl[:, j]):.4f}" for j in range(7)]
    lines += [f"dnl{k + 1}_sigma_lsb = {np.std(dnl[:, k], ddof=1):.4f}" for k in range(6)]
    with open(os.path.join(a.out_dir, "summary.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
