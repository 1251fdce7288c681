#!/usr/bin/env python3
"""Command benches of the real-number model (model/bukflash_model.sv).

    python3 scripts/model_bench.py tt-ramp [--jobs N]    model_tt: prints dev_lsb
    python3 scripts/model_bench.py sine [--jobs N]       model_sine: prints enob, sinad_db
    python3 scripts/model_bench.py tt-ramp4 [--jobs N]   model_tt4: prints dev4_lsb4, tr4_err_lsb4
    python3 scripts/model_bench.py sine4 [--jobs N]      model_sine4: prints enob4, sinad4_db

Run by signoff with SIGNOFF_DIR (the run folder, where everything is
written), SIGNOFF_HEADER (models, corner, parameters) and SIGNOFF_NETLIST
(the slices extracted from the drawn layout; ladder, bias, clock driver,
interpolating latch and end slice from their schematics). Each ngspice deck
below is that header and netlist followed by a deck of the project's own,
in a folder of its own under SIGNOFF_DIR, one thread a run, at most --jobs
runs at once (default 1).

The model's parameters, all simulated here at the corner of the run:
  ladder_dc        benches/ladder_dc.sp: the ladder's DC tap differences
  slice_trip       benches/model/slice_trip.sp: the trip points (three rounds
                   of an eight-way search, resolution 0.08 mV: +-0.04 mV),
                   clock and decision delays, each preamp's gain, -3 dB
                   frequency, phase there, peaking. The 3-bit benches run it
                   with MODE4 low (the seven slices); the 4-bit ones with
                   MODE4 high, which adds the six interpolating latches, the
                   two end slices (searched, timed; the end preamps' gain,
                   band and .noise) and the CLK to CLKI4 delay
  comp_noise       benches/comp_noise.sp: the comparator noise (.noise estimate)
  bias_tran        benches/bias_tran.sp: VBN settling after PD release (tt-ramp
                   only; the others hold PD low from t = 0 and take VBN as
                   settled)
Each slice's cell (variant) is read from slice_trip's instance lines; the
noise of slice j is comp_noise's totK_mv for K = |j - 4|; an interpolating
latch's and an end slice's noise are made of comp_noise's preamp and w=2
latch figures and slice_trip's end-preamp .noise (measure/model_post.py).
tt-ramp adds adc_ramp (benches/adc_ramp.sp: the whole ADC on transistors on
the slow ramp), runs the model on the same ramp, and counts the model's
wake-up at adc_wake's four release phases; sine adds SEEDS mismatch samples
of slice_trip (seven slices each) for the thresholds' sigma, pooled over
every slice's draws (each variant's own printed for the record), and runs
the model on a coherent full-scale sine. tt-ramp4 and sine4 are the same in
4-bit mode: adc_ramp4 (benches/adc_ramp4.sp, measure/ramp4_post.py) and
SEEDS4 samples, whose draws give three sigmas (slices, the interpolating
latches' own offsets, end slices). Cost of sine (tt, extracted slices,
--jobs 1): fifteen seeds took 580 s of ngspice (the slice decks about 100 s,
each sample about 30 s on a loaded machine); five, about 4.5 min.

Any failed simulation, measure or compile, or a figure that cannot be
parsed, exits 1 with the reason on stderr.
"""
import argparse
import concurrent.futures as cf
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from measure import model_post as mp  # noqa: E402
from measure import ramp4_post  # noqa: E402
from measure import ramp_post  # noqa: E402
from measure import spectrum  # noqa: E402
from measure.adcwave import MeasureError, load  # noqa: E402
from measure.transitions import IDEAL, IDEAL4, LSB, LSB4, transition_errors_lsb, worst_abs  # noqa: E402

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""
# Nominal search: +-20 mV about each tap difference (nine levels 5 mV apart),
# three rounds (each round 1/7 of the last's step; resolution 0.12 mV:
# +-0.06 mV); a trip point outside its first round's levels is searched again
# over +-80 mV, three rounds (0.47 mV: +-0.23 mV), and then once more as at
# first about what that found, so that the delay runs' 0.5 mV of overdrive
# sit about a trip point known as finely as the first search's. A later
# round whose levels all decide one way is the latch's memory of the round
# before at that round's step (0.1 mV in the nominal search's third round):
# its trip point is taken at the edge of those levels, and a note names it.
NOMINAL = (0.020, 3)
WIDE = (0.080, 3)
# Mismatch samples (sine): +-40 mV about the nominal trip point, two rounds
# (resolution 1.6 mV, +-0.8 mV, against a sigma of about 6 mV). Five fixed
# seeds give 35 draws (seven slices each). The model draws every slice's
# offset from their pooled sigma: the variants' own sigmas differ less than
# 5-10 draws resolve (comp_offset, 30 samples a variant, extracted, tt:
# 5.2-7.2 mV, CI's run of ce6286f), and fifteen seeds, 30 draws a variant, took about 10 min a
# corner against about 4.5 for five. Each variant's own sigma is printed for
# the record (thr_sigma_CELL_mv, with its draws).
SEEDS = tuple(range(101, 106))
# model_sine4: three of the same seeds, each a draw of the seven slices, six
# interpolating latches and two end slices (three search phases a seed, three
# times a 3-bit sample's runs); see bench_sine4.
SEEDS4 = tuple(range(101, 104))
# model_sine4 also runs the model on DRAWS4 draws of its offsets (seeds
# 1 .. DRAWS4, about 8 s of Icarus each) and prints the worst and the median:
# enob4 is one draw, and the 4-bit record moves with the draw (model_sine4,
# tt, 50 draws of the same parameters: 3.64 to 3.96 bits, median 3.84).
DRAWS4 = 8
POOLED = "all"
MISMATCH = (0.040, 2)
# Wake-up (model_tt): PD released at benches/adc_wake.sp's four phases, ns
# after a rising clock edge (1 ns after; 1 ns before the next; 50 ps before;
# 50 ps after), +50 mV (code 4); model_wake_cycles is the worst, as adc_wake's.
WAKE_RELEASES = (1.0, 3.0, 3.95, 0.05)
# The sine (model_sine): N samples, M cycles (prime), full scale 0.4 V peak.
NSMP, MCYC, AMP, NSET_SINE = 1024, 491, 0.4, 8
TIMEOUT = 3600


class BenchError(Exception):
    pass


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set")
    return v


def deck_body(path):
    """A deck of the project's, without its title line (the composed deck has its own)."""
    with open(os.path.join(ROOT, path)) as f:
        lines = f.read().splitlines()
    return "\n".join(lines[1:]) + "\n"


def run_deck(name, body, params=(), header=None):
    """Compose header + netlist + params + body in SIGNOFF_DIR/name, run ngspice,
    return (log text, folder). Fails on a non-zero exit, an error or a failed measure."""
    d = os.path.join(env("SIGNOFF_DIR"), name)
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write(SPICEINIT.format(root=ROOT))
    text = [f"* {name}: composed by scripts/model_bench.py",
            f".include {header or env('SIGNOFF_HEADER')}",
            f".include {env('SIGNOFF_NETLIST')}"]
    text += [f".param {k}={v!r}" if isinstance(v, float) else f".param {k}={v}" for k, v in params]
    with open(os.path.join(d, "run.sp"), "w") as f:
        f.write("\n".join(text) + "\n" + body)
    t0 = time.time()
    with open(os.path.join(d, "run.log"), "w") as log:
        try:
            rc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=TIMEOUT).returncode
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice timed out")
    with open(os.path.join(d, "run.log")) as f:
        out = f.read()
    bad = [l for l in out.splitlines() if re.search(r"\bfailed\b|^\s*error\b|\berror:", l, re.I)]
    if rc != 0 or bad:
        raise BenchError(f"{name}: ngspice exit {rc}; " + "; ".join(bad[:3]))
    print(f"note: {name} ran {time.time() - t0:.0f} s", file=sys.stderr)
    return out, d


# ---------------------------------------------------------------- slice runs
def trip_run(name, centres, half, nround, full, m4, header=None):
    """slice_trip about the given centres (V, targets T[1..15]); returns its
    figures (measure/model_post.py, trip_deck)."""
    w = half / 4.0
    params = [("nround", nround), ("full", 1 if full else 0), ("m4", 1 if m4 else 0)]
    params += [(f"lo{j}", float(centres[j - 1] - half)) for j in range(1, 16)]
    params += [(f"w{j}", float(w)) for j in range(1, 16)]
    out, _ = run_deck(name, deck_body("benches/model/slice_trip.sp"), params, header)
    return mp.trip_deck(mp.figures(out), nround, m4, full)


def search(name, centres, first, second, full, m4, header=None):
    """slice_trip's search about centres with the settings first (half
    width, rounds); a target outside the first round's levels sends the
    search wide (second, without the delay and AC runs) and then once more
    with first about the wide search's trip points."""
    r = trip_run(name, centres, *first, full, m4, header)
    if r["outside"]:
        print(f"note: {name}: targets T{r['outside']} outside +-{first[0] * 1e3:.0f} mV, "
              f"searched again over +-{second[0] * 1e3:.0f} mV", file=sys.stderr)
        w = trip_run(name + "_wide", centres, *second, False, m4, header)
        if w["outside"]:
            raise BenchError(f"{name}: targets T{w['outside']} trip outside "
                             f"+-{second[0] * 1e3:.0f} mV of their thresholds")
        again = np.where(np.isfinite(w["trip"]), w["trip"], np.asarray(centres, float))
        r = trip_run(name + "_again", again, *first, full, m4, header)
        if r["outside"]:
            raise BenchError(f"{name}: targets T{r['outside']} outside +-{first[0] * 1e3:.0f} mV "
                             f"of the wide search's trip points")
    if r["edge_last"]:
        print(f"note: {name}: targets T{r['edge_last']} decided one way at every level of the last round "
              f"(the latch's memory at that round's step); trip taken at the levels' edge", file=sys.stderr)
    return r


def mismatch_header(seed):
    """A copy of SIGNOFF_HEADER with mismatch on and .option seed = seed."""
    with open(env("SIGNOFF_HEADER")) as f:
        h = f.read()
    h2, n1 = re.subn(r"(?m)^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", h)
    h2, n2 = re.subn(r"(?m)^\.option seed=\d+\s*$", f".option seed={seed}", h2)
    if n1 != 1 or n2 != 1:
        raise BenchError("SIGNOFF_HEADER has no MC_MM_SWITCH=0 or .option seed line to change")
    path = os.path.join(env("SIGNOFF_DIR"), f"header_mm{seed}.spice")
    with open(path, "w") as f:
        f.write(h2)
    return path


S = [j - 1 for j in mp.SLICE_T]          # the slices' places in a 15-target array
I = [j - 1 for j in mp.INTERP_T]
E = [j - 1 for j in mp.END_T]


def slice_params(pool, bias=True, m4=False):
    """Run the slice decks; return the figures. Without bias (model_sine, whose
    PD stays low from t = 0) bias_tran is not run and the model takes VBN as
    settled from t = 0 (tbias_ns 0). With m4 slice_trip runs in 4-bit mode
    (MODE4 high) and the interpolating latches' and end slices' figures are
    added under "mode4"."""
    lad = pool.submit(run_deck, "ladder_dc", deck_body("benches/ladder_dc.sp"))
    noi = pool.submit(run_deck, "comp_noise", deck_body("benches/comp_noise.sp"))
    bia = pool.submit(run_deck, "bias_tran", deck_body("benches/bias_tran.sp")) if bias else None
    lf = mp.figures(lad.result()[0])
    # ladder_dc prints tap_errk_lsb = (dk - k x 100 mV) / 100 mV for the pair k
    d = [LSB * (k + mp.last(lf, f"tap_err{k}_lsb")) for k in (1, 2, 3)]
    tap = mp.ladder_taps(*d)
    centres = mp.search_centres(tap, d[2])
    trip = pool.submit(search, "slice_trip", centres, NOMINAL, WIDE, True, m4).result()
    nf = mp.figures(noi.result()[0])
    cells = mp.slice_cells(deck_body("benches/model/slice_trip.sp"))
    tbias = mp.last(mp.figures(bia.result()[0]), "vbn_t98_ns") if bias else 0.0
    gain, f3db, lag = trip["gain"][S], trip["f3db"][S], trip["lag3_deg"][S]
    f0, qp = zip(*[mp.pole_pair(f, g) for f, g in zip(f3db, lag)])
    tdec5 = trip["tdec5_ps"][S] / 1e3
    tau = np.array([mp.regeneration_tau(a, b) for a, b in zip(trip["tdec5_ps"][S], trip["tdec05_ps"][S])]) / 1e3
    p = {
        "fclk": float(env("SIGNOFF_FCLK")),
        "tap": tap, "trip": trip["trip"][S], "vos": trip["trip"][S] - tap, "trip_taps": trip["taps"][S],
        "gain": gain, "f3db": f3db, "lag3_deg": lag, "peak_db": trip["peak_db"][S],
        "f0": np.array(f0), "qp": np.array(qp),
        "tdec5_ns": tdec5, "tau_ns": tau, "tclk_ns": trip["tclk_ps"] / 1e3,
        "cells": cells, "vn": mp.slice_noise(nf), "tbias_ns": tbias, "bias_run": bias,
        "vos_sigma": np.zeros(7), "centres": centres,
        # every target's nominal trip point (its search centre where not searched: 3-bit mode)
        "trip15": np.where(np.isfinite(trip["trip"]), trip["trip"], centres),
    }
    if m4:
        vn_pre, sa = mp.preamp_noise(nf)
        ef0, eqp = zip(*[mp.pole_pair(f, g) for f, g in zip(trip["f3db"][E], trip["lag3_deg"][E])])
        p["mode4"] = {
            "tclk4_ns": trip["tclk4_ps"] / 1e3,
            "i_trip": trip["trip"][I],
            "i_vos": mp.interp_offsets(trip["trip"], trip["gain"]),
            "i_tdec5_ns": trip["tdec5_ps"][I] / 1e3,
            "i_tau_ns": np.array([mp.regeneration_tau(a, b)
                                  for a, b in zip(trip["tdec5_ps"][I], trip["tdec05_ps"][I])]) / 1e3,
            "i_vn": mp.interp_noise(vn_pre, gain, sa),
            "i_vos_sigma": np.zeros(6),
            "e_tap": trip["taps"][E], "e_trip": trip["trip"][E], "e_vos": trip["trip"][E] - trip["taps"][E],
            "e_gain": trip["gain"][E], "e_f3db": trip["f3db"][E], "e_lag3_deg": trip["lag3_deg"][E],
            "e_peak_db": trip["peak_db"][E], "e_f0": np.array(ef0), "e_qp": np.array(eqp),
            "e_tdec5_ns": trip["tdec5_ps"][E] / 1e3,
            "e_tau_ns": np.array([mp.regeneration_tau(a, b)
                                  for a, b in zip(trip["tdec5_ps"][E], trip["tdec05_ps"][E])]) / 1e3,
            "e_vnpre": trip["vnpre_mv"][E] * 1e-3,
            "e_vn": np.array([mp.end_noise(v * 1e-3, g, sa) for v, g in zip(trip["vnpre_mv"][E], trip["gain"][E])]),
            "e_vos_sigma": np.zeros(2),
            "sa_vn2": sa, "vn_pre": vn_pre,
        }
    return p


def print_params(p):
    for j in range(1, 8):
        print(f"tap{j}_mv = {p['tap'][j - 1] * 1e3:.4f}")
        print(f"vos{j}_mv = {p['vos'][j - 1] * 1e3:.4f}")
        print(f"gain{j}_vv = {p['gain'][j - 1]:.4f}")
        print(f"f3db{j}_mhz = {p['f3db'][j - 1] / 1e6:.2f}")
        print(f"lag3_{j}_deg = {p['lag3_deg'][j - 1]:.2f}")
        print(f"f0{j}_mhz = {p['f0'][j - 1] / 1e6:.2f}")
        print(f"qp{j} = {p['qp'][j - 1]:.4f}")
        print(f"peak{j}_db = {p['peak_db'][j - 1]:.4f}")
        print(f"tdec5_{j}_ps = {p['tdec5_ns'][j - 1] * 1e3:.1f}")
        print(f"tau{j}_ps = {p['tau_ns'][j - 1] * 1e3:.2f}")
        print(f"vn{j}_mv = {p['vn'][j - 1] * 1e3:.4f}")
        print(f"vos_sigma{j}_used_mv = {p['vos_sigma'][j - 1] * 1e3:.4f}")
    print(f"vn_mv = {np.max(p['vn']) * 1e3:.4f}")
    print(f"tclk_ps = {p['tclk_ns'] * 1e3:.1f}")
    if p["bias_run"]:
        print(f"tbias_ns = {p['tbias_ns']:.3f}")
    m4 = p.get("mode4")
    if m4 is None:
        return
    print(f"tclk4_ps = {m4['tclk4_ns'] * 1e3:.1f}")
    for m in range(1, 7):
        print(f"i{m}_trip_mv = {m4['i_trip'][m - 1] * 1e3:.4f}")
        print(f"i{m}_vos_mv = {m4['i_vos'][m - 1] * 1e3:.4f}")
        print(f"i{m}_tdec5_ps = {m4['i_tdec5_ns'][m - 1] * 1e3:.1f}")
        print(f"i{m}_tau_ps = {m4['i_tau_ns'][m - 1] * 1e3:.2f}")
        print(f"i{m}_vn_mv = {m4['i_vn'][m - 1] * 1e3:.4f}")
        print(f"i{m}_vos_sigma_used_mv = {m4['i_vos_sigma'][m - 1] * 1e3:.4f}")
    for i, e in enumerate(("el", "eh")):
        print(f"{e}_tap_mv = {m4['e_tap'][i] * 1e3:.4f}")
        print(f"{e}_trip_mv = {m4['e_trip'][i] * 1e3:.4f}")
        print(f"{e}_vos_mv = {m4['e_vos'][i] * 1e3:.4f}")
        print(f"{e}_gain_vv = {m4['e_gain'][i]:.4f}")
        print(f"{e}_f3db_mhz = {m4['e_f3db'][i] / 1e6:.2f}")
        print(f"{e}_lag3_deg = {m4['e_lag3_deg'][i]:.2f}")
        print(f"{e}_f0_mhz = {m4['e_f0'][i] / 1e6:.2f}")
        print(f"{e}_qp = {m4['e_qp'][i]:.4f}")
        print(f"{e}_peak_db = {m4['e_peak_db'][i]:.4f}")
        print(f"{e}_tdec5_ps = {m4['e_tdec5_ns'][i] * 1e3:.1f}")
        print(f"{e}_tau_ps = {m4['e_tau_ns'][i] * 1e3:.2f}")
        print(f"{e}_vnpre_mv = {m4['e_vnpre'][i] * 1e3:.4f}")
        print(f"{e}_vn_mv = {m4['e_vn'][i] * 1e3:.4f}")
        print(f"{e}_vos_sigma_used_mv = {m4['e_vos_sigma'][i] * 1e3:.4f}")
    print(f"sa_vn2_mv = {m4['sa_vn2'] * 1e3:.4f}")


# ---------------------------------------------------------------- the model
def run_model(p, bench, args, tag, offset_seed=1, noise_seed=1, tstep=0.005, noise_scale=1.0):
    """Write bukflash_params.svh, compile the model with the encoder's RTL, run
    the testbench with args; return the rows file."""
    d = os.path.join(env("SIGNOFF_DIR"), "model")
    os.makedirs(d, exist_ok=True)
    mp.write_params(os.path.join(d, "bukflash_params.svh"), p, [
        f"GENERATED by scripts/model_bench.py, bench {bench}, corner {os.environ.get('SIGNOFF_CORNER', '?')},",
        "from the ladder_dc, slice_trip (" + ("4-bit mode, MODE4 high" if "mode4" in p else "3-bit mode, MODE4 low")
        + ") and comp_noise runs in this run folder"
        + (" and bias_tran's" if p["bias_run"] else "; bias_tran not run: BK_TBIAS 0, VBN settled from t = 0"),
        "(slices extracted from the drawn layout). Do not edit."])
    vvp = os.path.join(d, f"model_{tag}.vvp")
    cmd = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", d, "-o", vvp,
           "-P", f"bukflash_model_tb.OFFSET_SEED={offset_seed}",
           "-P", f"bukflash_model_tb.NOISE_SEED={noise_seed}",
           "-P", f"bukflash_model_tb.NOISE_SCALE={noise_scale}",
           "-P", f"bukflash_model_tb.TSTEP={tstep}",
           "-s", "bukflash_model_tb",
           os.path.join(ROOT, "model/bukflash_model.sv"), os.path.join(ROOT, "rtl/encoder.sv"),
           os.path.join(ROOT, "model/bukflash_model_tb.sv")]
    c = subprocess.run(cmd, capture_output=True, text=True)
    if c.returncode != 0:
        raise BenchError(f"model compile failed: {c.stderr.strip()[:400]}")
    rows = os.path.join(d, f"rows_{tag}.txt")
    r = subprocess.run(["vvp", "-n", vvp, f"+out={rows}"] + args, capture_output=True, text=True,
                       timeout=TIMEOUT)
    if r.returncode != 0 or "model_rows = " not in r.stdout:
        raise BenchError(f"model run failed (vvp exit {r.returncode}): {(r.stdout + r.stderr).strip()[-400:]}")
    return rows


def ramp_settings(deck, post):
    """nset, nramp, ntail, vd0, vd1 as the whole-ADC ramp deck sets them,
    checked against its post's NSET and NRAMP."""
    with open(os.path.join(ROOT, deck)) as f:
        text = f.read()
    got = {}
    for key in ("nset", "nramp", "ntail", "vd0", "vd1"):
        m = re.search(rf"(?m)^\.param\b.*\b{key}=([-0-9.eE+]+)", text)
        if not m:
            raise BenchError(f"{deck} sets no {key}")
        got[key] = float(m.group(1))
    if (got["nset"], got["nramp"]) != (post.NSET, post.NRAMP):
        raise BenchError(f"{deck} and {post.__name__} disagree on nset/nramp")
    return got


def ramp_args(rs, bits):
    return ["+mode=ramp", f"+vd0={rs['vd0']}", f"+vd1={rs['vd1']}", f"+nset={int(rs['nset'])}",
            f"+nramp={int(rs['nramp'])}", f"+ntail={int(rs['ntail'])}", f"+mode4={1 if bits == 4 else 0}"]


def sine_args(bits):
    return ["+mode=sine", f"+amp={AMP}", f"+mcyc={MCYC}", f"+nsmp={NSMP}", f"+nset={NSET_SINE}",
            f"+mode4={1 if bits == 4 else 0}"]


# ---------------------------------------------------------------- benches
def bench_tt_ramp(jobs):
    rs = ramp_settings("benches/adc_ramp.sp", ramp_post)
    with cf.ThreadPoolExecutor(max_workers=jobs) as pool:
        ramp = pool.submit(run_deck, "adc_ramp", deck_body("benches/adc_ramp.sp"))
        p = slice_params(pool)
        _, rdir = ramp.result()
    cols = load(os.path.join(rdir, "ramp.dat"), needed=ramp_post.NEEDED)
    tr_worst, tr_errs = ramp_post.analyse(cols, float(env("SIGNOFF_VDD")))
    tr_levels = IDEAL + np.asarray(tr_errs) * LSB
    args = ramp_args(rs, 3)
    rows = mp.read_rows(run_model(p, "model_tt", args, "ramp"))
    m_levels = mp.ramp_levels(rows, int(rs["nset"]), int(rs["nramp"]))
    m_errs = transition_errors_lsb(m_levels)
    # the same model without its comparator noise (ngspice's transient devices are silent)
    q_levels = mp.ramp_levels(mp.read_rows(run_model(p, "model_tt", args, "ramp_quiet", noise_scale=0.0)),
                              int(rs["nset"]), int(rs["nramp"]))
    wake = [mp.wake_cycles(mp.read_rows(run_model(p, "model_tt", ["+mode=wake", "+vd0=0.05", "+ncyc=20",
                                                                   f"+rel={r}"], f"wake{i + 1}")), 4)
            for i, r in enumerate(WAKE_RELEASES)]
    print(f"dev_lsb = {mp.dev_lsb(m_levels, tr_levels):.4f}")
    print(f"dev_quiet_lsb = {mp.dev_lsb(q_levels, tr_levels):.4f}")
    print(f"model_tr_err_lsb = {worst_abs(m_errs):.4f}")
    print(f"tr_err_lsb = {tr_worst:.4f}")
    for j in range(7):
        print(f"tr{j + 1}_model_lsb = {m_errs[j]:.4f}")
        print(f"tr{j + 1}_xtor_lsb = {tr_errs[j]:.4f}")
    print(f"model_wake_cycles = {max(wake)}")
    for i, (r, k) in enumerate(zip(WAKE_RELEASES, wake)):
        print(f"model_wake{i + 1}_cycles = {k}")
        print(f"model_wake{i + 1}_phase_ns = {r}")
    print_params(p)


def bench_tt_ramp4(jobs):
    """model_tt4: the whole ADC on transistors on adc_ramp4's slow ramp in
    4-bit mode, and the model in 4-bit mode on the same ramp."""
    rs = ramp_settings("benches/adc_ramp4.sp", ramp4_post)
    with cf.ThreadPoolExecutor(max_workers=jobs) as pool:
        ramp = pool.submit(run_deck, "adc_ramp4", deck_body("benches/adc_ramp4.sp"))
        p = slice_params(pool, m4=True)
        _, rdir = ramp.result()
    cols = load(os.path.join(rdir, "ramp4.dat"), needed=ramp4_post.NEEDED)
    tr_worst, tr_errs = ramp4_post.analyse(cols, float(env("SIGNOFF_VDD")))
    tr_levels = IDEAL4 + np.asarray(tr_errs) * LSB4
    args = ramp_args(rs, 4)
    nset, nramp = int(rs["nset"]), int(rs["nramp"])
    m_levels = mp.ramp_levels(mp.read_rows(run_model(p, "model_tt4", args, "ramp4")), nset, nramp, bits=4)
    m_errs = transition_errors_lsb(m_levels, IDEAL4, LSB4)
    q_levels = mp.ramp_levels(mp.read_rows(run_model(p, "model_tt4", args, "ramp4_quiet", noise_scale=0.0)),
                              nset, nramp, bits=4)
    print(f"dev4_lsb4 = {mp.dev_lsb(m_levels, tr_levels, bits=4):.4f}")
    print(f"dev4_quiet_lsb4 = {mp.dev_lsb(q_levels, tr_levels, bits=4):.4f}")
    print(f"model_tr4_err_lsb4 = {worst_abs(m_errs):.4f}")
    print(f"tr4_err_lsb4 = {tr_worst:.4f}")
    print(f"ramp4_step_lsb4 = {(rs['vd1'] - rs['vd0']) / nramp / LSB4:.4f}")
    for j in range(15):
        print(f"tr{j + 1}_model_lsb4 = {m_errs[j]:.4f}")
        print(f"tr{j + 1}_xtor_lsb4 = {tr_errs[j]:.4f}")
    print_params(p)


def mismatch_samples(pool, p, seeds, m4):
    """slice_trip's search on each seed's mismatch draw, about the nominal trip
    points; one result (measure/model_post.py, trip_deck) a seed."""
    futs = [pool.submit(search, f"slice_mm{s}", p["trip15"], MISMATCH, WIDE, False, m4, mismatch_header(s))
            for s in seeds]
    return [f.result() for f in futs]


def model_sine_record(p, bench, bits, tag):
    """The model on the coherent full-scale sine: its codes, SINAD; writes
    the codes and the spectrum in the run folder."""
    rows = mp.read_rows(run_model(p, bench, sine_args(bits), tag))
    _, code = mp.sampled_codes(rows, NSET_SINE, NSMP, bits=bits)
    ncodes = 2 ** bits
    sinad = spectrum.sinad_db(code, MCYC, ncodes)
    d = env("SIGNOFF_DIR")
    pre = "model" if bits == 3 else "model4"
    with open(os.path.join(d, f"{pre}_codes.csv"), "w") as f:
        f.write("n,code\n" + "".join(f"{i},{c}\n" for i, c in enumerate(code)))
    with open(os.path.join(d, f"{pre}_spectrum.csv"), "w") as f:
        f.write("freq_hz,dbfs\n" + "".join(f"{fr:.1f},{db:.3f}\n"
                                           for fr, db in spectrum.spectrum_dbfs(code, MCYC, p["fclk"], ncodes)))
    return sinad


def bench_sine(jobs):
    with cf.ThreadPoolExecutor(max_workers=jobs) as pool:
        p = slice_params(pool, bias=False)
        mm = mismatch_samples(pool, p, SEEDS, False)
    dthr = np.array([m["trip"][S] - p["trip"] for m in mm])         # threshold moved by mismatch
    vos = np.array([m["trip"][S] - m["taps"][S] for m in mm])       # comparator alone, own taps
    by_cell, _ = mp.variant_sigmas(dthr, p["cells"])
    vos_cell, _ = mp.variant_sigmas(vos, p["cells"])
    _, p["vos_sigma"] = mp.variant_sigmas(dthr, p["cells"], {c: POOLED for c in p["cells"]})
    sinad = model_sine_record(p, "model_sine", 3, "sine")
    print(f"enob = {spectrum.enob(sinad):.4f}")
    print(f"sinad_db = {sinad:.3f}")
    print(f"fin_mhz = {MCYC * p['fclk'] / NSMP / 1e6:.3f}")
    for c, (sg, n) in by_cell.items():
        print(f"thr_sigma_{c}_mv = {sg * 1e3:.4f}")
        print(f"vos_mm_sigma_{c}_mv = {vos_cell[c][0] * 1e3:.4f}")
        print(f"mm_draws_{c} = {n}")
    print(f"thr_sigma_mv = {float(p['vos_sigma'][0]) * 1e3:.4f}")
    print(f"vos_mm_mean_mv = {float(np.mean(vos)) * 1e3:.4f}")
    print(f"mm_draws = {dthr.size}")
    print(f"mm_seeds = {len(SEEDS)}")
    print_params(p)


def bench_sine4(jobs):
    """model_sine4: slice_trip in 4-bit mode, SEEDS4 mismatch samples of it
    (slices, interpolating latches and end slices), the model in 4-bit mode
    on the coherent full-scale sine."""
    with cf.ThreadPoolExecutor(max_workers=jobs) as pool:
        p = slice_params(pool, bias=False, m4=True)
        mm = mismatch_samples(pool, p, SEEDS4, True)
    m4 = p["mode4"]
    gain15 = np.full(15, np.nan)
    gain15[S] = p["gain"]
    # slices: the threshold's move, pooled over every slice (as model_sine)
    dthr = np.array([m["trip"][S] - p["trip"] for m in mm])
    _, p["vos_sigma"] = mp.variant_sigmas(dthr, p["cells"], {c: POOLED for c in p["cells"]})
    # interpolating latches: their trip points' moves; the model's latch m
    # inherits the gain-weighted mean of its two slices' draws, and its own
    # offset is drawn with the sigma that makes up the rest
    # (measure/model_post.py, interp_own_sigma). For the record, the sigma of
    # the residual (each draw's trip less its own slices' weighted trips),
    # which also carries the slices' main-latch offsets, which the latch does
    # not see.
    dti = np.array([m["trip"][I] - m4["i_trip"] for m in mm])
    i_own, i_inh = mp.interp_own_sigma(mp.sigma(dti.ravel()), p["vos_sigma"], p["gain"])
    m4["i_vos_sigma"] = np.full(6, i_own)
    dvi = np.array([mp.interp_offsets(m["trip"], gain15) - m4["i_vos"] for m in mm])
    # end slices: the threshold's move, pooled over both
    dve = np.array([m["trip"][E] - m4["e_trip"] for m in mm])
    m4["e_vos_sigma"] = np.full(2, mp.sigma(dve.ravel()))
    sinad = model_sine_record(p, "model_sine4", 4, "sine4")
    # for the record: the same sine on DRAWS4 draws of the model's offsets
    # (and noise), seeds 1 .. DRAWS4, the first being enob4's
    enobs = []
    for s in range(1, DRAWS4 + 1):
        rows = mp.read_rows(run_model(p, "model_sine4", sine_args(4), f"sine4_d{s}", offset_seed=s, noise_seed=s))
        enobs.append(spectrum.enob(spectrum.sinad_db(mp.sampled_codes(rows, NSET_SINE, NSMP, bits=4)[1], MCYC, 16)))
    if abs(enobs[0] - spectrum.enob(sinad)) > 1e-9:
        raise BenchError("the first draw's ENOB is not enob4's: the draws are not the seeds they name")
    print(f"enob4 = {spectrum.enob(sinad):.4f}")
    print(f"sinad4_db = {sinad:.3f}")
    print(f"enob4_worst_draw = {min(enobs):.4f}")
    print(f"enob4_median_draw = {float(np.median(enobs)):.4f}")
    print(f"enob4_draws = {DRAWS4}")
    print(f"fin_mhz = {MCYC * p['fclk'] / NSMP / 1e6:.3f}")
    print(f"thr_sigma_mv = {float(p['vos_sigma'][0]) * 1e3:.4f}")
    print(f"i_thr_sigma_mv = {mp.sigma(dti.ravel()) * 1e3:.4f}")
    print(f"i_inherited_sigma_mv = {i_inh * 1e3:.4f}")
    print(f"i_vos_sigma_mv = {i_own * 1e3:.4f}")
    print(f"i_residual_sigma_mv = {mp.sigma(dvi.ravel()) * 1e3:.4f}")
    print(f"e_thr_sigma_mv = {float(m4['e_vos_sigma'][0]) * 1e3:.4f}")
    print(f"mm_draws = {dthr.size}")
    print(f"i_mm_draws = {dvi.size}")
    print(f"e_mm_draws = {dve.size}")
    print(f"mm_seeds = {len(SEEDS4)}")
    print_params(p)


BENCHES = {"tt-ramp": bench_tt_ramp, "sine": bench_sine, "tt-ramp4": bench_tt_ramp4, "sine4": bench_sine4}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("bench", choices=list(BENCHES))
    ap.add_argument("--jobs", type=int, default=1, choices=[1, 2])
    a = ap.parse_args()
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"model_bench: missing tool {tool}", file=sys.stderr)
            return 1
    try:
        BENCHES[a.bench](a.jobs)
    except (BenchError, MeasureError, OSError, subprocess.SubprocessError) as e:
        print(f"model_bench: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
