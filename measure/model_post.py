"""The real-number model's bench: its parameters from the slice runs, and its
output rows turned into transition levels, codes and wake-up cycles.

Rows (model/bukflash_model_tb.sv): a header "n t_ns vin pd d", then one row a
rising clock edge n: the edge's time, the differential input at that edge,
PD, and D read 0.1 ns before the edge ("x" when unknown). As in
measure/ramp_post.py, the sample of edge n has its code on D just before
edge n + LATENCY + 1.

Anything that cannot be read or does not hold what a figure needs raises
MeasureError.
"""
import math
import os
import re

import numpy as np

from measure.adcwave import MeasureError
from measure.transitions import LSB, ramp_transitions, worst_abs
from measure.wake_post import settled_from

LATENCY = 2
HEADER = ["n", "t_ns", "vin", "pd", "d"]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


# ---------------------------------------------------------------- ngspice logs
def figures(text):
    """The "name = number" lines of a log, in order, as (name, float)."""
    out = []
    for line in text.splitlines():
        m = FIGURE.match(line.strip())
        if not m:
            continue
        try:
            v = float(m.group(2))
        except ValueError:
            raise MeasureError(f"not a number: {line.strip()[:60]}")
        if not math.isfinite(v):
            raise MeasureError(f"not finite: {line.strip()[:60]}")
        out.append((m.group(1), v))
    return out


def last(figs, name):
    vals = [v for n, v in figs if n == name]
    if not vals:
        raise MeasureError(f"no figure {name}")
    return vals[-1]


# ---------------------------------------------------------------- parameters
def ladder_taps(d1, d2, d3):
    """Slice j's tap difference V(Tj) - V(T(8-j)), j = 1..7, from ladder_dc's
    d1 = V(T5)-V(T3), d2 = V(T6)-V(T2), d3 = V(T7)-V(T1)."""
    for d, k in ((d1, 1), (d2, 2), (d3, 3)):
        if not (0.5 * k * LSB < d < 1.5 * k * LSB):
            raise MeasureError(f"ladder tap difference d{k} = {d} V is not near {k * LSB} V")
    return np.array([-d3, -d2, -d1, 0.0, d1, d2, d3])


def pole_pair(f3, lag_deg):
    """Natural frequency and Q of an all-pole second-order response
    H = 1 / (1 - x^2 + j x / Q), x = f / f0, whose -3 dB frequency is f3
    with a phase lag of lag_deg there. |H| = 1/sqrt(2) and the lag phi give
    1 - x^2 = sqrt(2) cos(phi) and x / Q = sqrt(2) sin(phi). A lag of 45
    degrees or less is a single pole: returned as Q = 0 (f0 = f3)."""
    if not (f3 > 0 and 0 < lag_deg < 180):
        raise MeasureError(f"pole pair: f3 = {f3}, lag = {lag_deg} deg")
    phi = math.radians(lag_deg)
    x2 = 1.0 - math.sqrt(2.0) * math.cos(phi)
    if x2 <= 1e-4:
        return f3, 0.0
    x = math.sqrt(x2)
    return f3 / x, x / (math.sqrt(2.0) * math.sin(phi))


def peaking_db(q):
    """Peaking of the all-pole pair above its low-frequency gain (0 for Q <= 1/sqrt(2))."""
    if q <= 1 / math.sqrt(2):
        return 0.0
    return -20.0 * math.log10(math.sqrt(1.0 - 1.0 / (4.0 * q * q)) / q)


def regeneration_tau(tdec5, tdec05):
    """Latch regeneration time constant from its decision times at 5 mV and
    0.5 mV of overdrive: t = t5 + tau ln(5 mV / v)."""
    if not (0 < tdec5 <= tdec05):
        raise MeasureError(f"decision times 5 mV {tdec5} and 0.5 mV {tdec05} are not in order")
    return (tdec05 - tdec5) / math.log(10.0)


def sigma(values):
    v = np.asarray(values, float)
    if v.size < 3:
        raise MeasureError("sigma: fewer than three draws")
    return float(np.std(v, ddof=1))


SLICE_LINE = re.compile(r"^xs([1-7])\s+(.*\S)\s*$", re.I)


def slice_cells(deck_text):
    """The cell of each slice j = 1..7 in a deck: the last word of its
    instance line "xsj ... CELL". A negative slice takes the positive
    variant (RP and RN exchanged), so slices j and 8 - j must name one cell."""
    cells = {}
    for line in deck_text.splitlines():
        m = SLICE_LINE.match(line.strip())
        if not m:
            continue
        j = int(m.group(1))
        if j in cells:
            raise MeasureError(f"slice {j} is instantiated twice")
        cells[j] = m.group(2).split()[-1]
    missing = [j for j in range(1, 8) if j not in cells]
    if missing:
        raise MeasureError(f"no instance line for slices {missing}")
    for j in range(1, 4):
        if cells[j] != cells[8 - j]:
            raise MeasureError(f"slices {j} and {8 - j} are {cells[j]} and {cells[8 - j]}: not one variant")
    return [cells[j] for j in range(1, 8)]


def slice_noise(figs):
    """Each slice's input-referred noise, V rms, j = 1..7, from comp_noise's
    totK_mv (slice k = K, preamp and latch term): slice j takes K = |j - 4|.
    comp_noise's vn_mv is the worst of the four totals; a log in which it is
    not (a total lost or garbled) fails."""
    tot = np.array([last(figs, f"tot{k}_mv") for k in range(4)])
    if np.any(tot <= 0):
        raise MeasureError(f"comp_noise: a slice's total noise is not positive: {tot.tolist()}")
    worst = last(figs, "vn_mv")
    if abs(worst - np.max(tot)) > 1e-4 * np.max(tot):
        raise MeasureError(f"comp_noise: vn_mv {worst} is not the worst of tot0..3_mv {tot.tolist()}")
    return np.array([tot[abs(j - 4)] for j in range(1, 8)]) * 1e-3


def variant_sigmas(draws, cells, same=None):
    """Sigma of each variant over its own slices' draws. draws: one row a
    mismatch sample, one column a slice j = 1..7 (V); cells: each slice's
    cell; same: {cell: cell whose devices it shares} (variants that differ
    only in what does not mismatch pool their draws). Returns ({cell: (sigma,
    number of draws)}, sigma of each slice: its variant's)."""
    d = np.asarray(draws, float)
    if d.ndim != 2 or d.shape[1] != 7 or len(cells) != 7:
        raise MeasureError(f"variant sigmas: draws of shape {d.shape} and {len(cells)} cells, expected 7 slices")
    if not np.all(np.isfinite(d)):
        raise MeasureError("variant sigmas: a draw is not finite")
    same = same or {}
    group = [same.get(c, c) for c in cells]
    out = {}
    for c in dict.fromkeys(cells):
        g = same.get(c, c)
        cols = [j for j in range(7) if group[j] == g]
        v = d[:, cols].ravel()
        out[c] = (sigma(v), v.size)
    return out, np.array([out[c][0] for c in cells])


def write_params(path, p, comment):
    """bukflash_params.svh from a dict of figures (units as the model says);
    noise (vn) and mismatch sigma (vos_sigma) one a slice, as the rest."""
    for key in ("tap", "vos", "gain", "f0", "qp", "tdec5_ns", "tau_ns", "vn", "vos_sigma"):
        if np.ndim(p[key]) != 1 or len(p[key]) != 7:
            raise MeasureError(f"parameters: {key} is not one value a slice")
    lines = [f"// {c}" for c in comment]
    lines.append(f"`define BK_FCLK {p['fclk']:.6e}")
    lines.append(f"`define BK_TCLK {p['tclk_ns']:.6f}")
    lines.append(f"`define BK_TBIAS {p['tbias_ns']:.6f}")
    for j in range(1, 8):
        lines.append(f"`define BK_TAP{j} {p['tap'][j - 1]:.6e}")
        lines.append(f"`define BK_VOS{j} {p['vos'][j - 1]:.6e}")
        lines.append(f"`define BK_GAIN{j} {p['gain'][j - 1]:.6f}")
        lines.append(f"`define BK_F0{j} {p['f0'][j - 1]:.6e}")
        lines.append(f"`define BK_QP{j} {max(p['qp'][j - 1], 0.02):.6f}")
        lines.append(f"`define BK_TDEC5{j} {p['tdec5_ns'][j - 1]:.6f}")
        lines.append(f"`define BK_TAU{j} {p['tau_ns'][j - 1]:.6f}")
        lines.append(f"`define BK_VN{j} {p['vn'][j - 1]:.6e}")
        lines.append(f"`define BK_VOS_SIGMA{j} {p['vos_sigma'][j - 1]:.6e}")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


# ---------------------------------------------------------------- model rows
def read_rows(path):
    """{n, t_ns, vin, pd, d} arrays from the model's rows; d = -1 where unknown."""
    if not os.path.isfile(path):
        raise MeasureError(f"no model output {path}")
    with open(path) as f:
        header = f.readline().split()
        if header != HEADER:
            raise MeasureError(f"{path}: header {header}, expected {HEADER}")
        rows = []
        for lineno, line in enumerate(f, start=2):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != 5:
                raise MeasureError(f"{path}:{lineno}: {len(parts)} columns")
            try:
                n, t, v, pd = int(parts[0]), float(parts[1]), float(parts[2]), int(parts[3])
                d = -1 if parts[4] == "x" else int(parts[4])
            except ValueError:
                raise MeasureError(f"{path}:{lineno}: not a number: {line.strip()[:60]}")
            if not (math.isfinite(t) and math.isfinite(v)) or d > 7 or d < -1:
                raise MeasureError(f"{path}:{lineno}: bad value: {line.strip()[:60]}")
            rows.append((n, t, v, pd, d))
    if len(rows) < 2:
        raise MeasureError(f"{path}: no rows")
    a = np.array(rows, float)
    if np.any(a[:, 0] != np.arange(a.shape[0])):
        raise MeasureError(f"{path}: edges are not numbered 0, 1, 2 ...")
    return {"n": a[:, 0].astype(int), "t_ns": a[:, 1], "vin": a[:, 2],
            "pd": a[:, 3].astype(int), "d": a[:, 4].astype(int)}


def sampled_codes(rows, first, count, latency=LATENCY):
    """Inputs and codes of samples first .. first+count-1 (code: D before edge n+latency+1)."""
    need = first + count + latency + 1
    if rows["n"].size < need:
        raise MeasureError(f"model output has {rows['n'].size} edges, needs {need}")
    n = np.arange(first, first + count)
    code = rows["d"][n + latency + 1]
    if np.any(code < 0):
        raise MeasureError("model output: unknown code inside the record")
    return rows["vin"][n], code


def ramp_levels(rows, nset, nramp):
    vin, code = sampled_codes(rows, nset, nramp)
    return ramp_transitions(vin, code)


def dev_lsb(model_levels, transistor_levels):
    """Worst |model - transistor| transition level, in LSB."""
    a = np.asarray(model_levels, float)
    b = np.asarray(transistor_levels, float)
    if a.size != 7 or b.size != 7:
        raise MeasureError(f"dev: {a.size} and {b.size} transition levels, expected 7 each")
    return worst_abs((a - b) / LSB)


def wake_cycles(rows, expected):
    """Rising edges from the PD release to the first code that holds to the end:
    edge k is the k-th rising edge after the release; the code after edge k
    is D read before edge k+1 (measure/wake_post.py's count)."""
    pd = rows["pd"]
    rel = np.nonzero((pd[:-1] == 1) & (pd[1:] == 0))[0]
    if rel.size != 1:
        raise MeasureError(f"wake: {rel.size} PD releases, expected 1")
    first = int(rel[0]) + 1                   # edge 1 after the release
    d = rows["d"][first + 1:]                 # code after edge k, k = 1, 2 ...
    if d.size < 4:
        raise MeasureError(f"wake: only {d.size} edges after the release")
    return settled_from(d, expected, "wake: the model")
