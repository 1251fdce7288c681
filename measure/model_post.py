"""The real-number model's bench: its parameters from the slice runs, and its
output rows turned into transition levels, codes and wake-up cycles.

Rows (model/bukflash_model_tb.sv): a header "n t_ns vin pd m4 d", then one
row a rising clock edge n: the edge's time, the differential input at that
edge, PD, MODE4, and D[3:0] as a number read 0.1 ns before the edge ("x"
when unknown). The code of a row is D[3:1] in 3-bit mode, where D0 must be
0, and D[3:0] in 4-bit mode. As in measure/ramp_post.py, the sample of
edge n has its code on D just before edge n + LATENCY + 1.

Targets of the trip deck (benches/model/slice_trip.sp) are named by the
encoder's thermometer bit T[j], j = 1..15: T[2m] slice m, T[2m+1] the
interpolating latch between slices m and m+1, T[1] and T[15] the end
slices. Arrays over them have 15 entries, index j - 1.

Anything that cannot be read or does not hold what a figure needs raises
MeasureError.
"""
import math
import os
import re

import numpy as np

from measure.adcwave import MeasureError
from measure.transitions import (IDEAL, IDEAL4, LSB, LSB4, NCODES, NCODES4, ramp_transitions,
                                 worst_abs)
from measure.wake_post import settled_from

LATENCY = 2
HEADER = ["n", "t_ns", "vin", "pd", "m4", "d"]
SLICE_T = (2, 4, 6, 8, 10, 12, 14)           # slice m on T[2m]
INTERP_T = (3, 5, 7, 9, 11, 13)              # interpolating latch m on T[2m+1]
END_T = (1, 15)                              # end slices, -350 and +350 mV
PREAMP_T = SLICE_T + END_T
# A mismatch sample's rounds share one draw: each preamp's tap difference at
# the run's operating point (optap_tj, uV, printed to 1 uV), which no input
# level moves, agrees over every round of every phase within OPTAP_TOL, uV.
# The mean taps over a round (tap_tj) are not held: the kickback of the
# round's decisions moves them, by 21 uV in the +-80 mV search (slice_trip,
# MODE4 high, tt, extracted slices, nominal; 9-10 uV within a phase of the
# +-20 mV search), while one draw to the next moved the worst mean tap by
# 87-360 uV (three seeds).
OPTAP_TOL = 3.0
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


def trip_deck(figs, nround, m4, full):
    """The figures of one slice_trip run (benches/model/slice_trip.sp) as
    arrays over the targets T[1..15] (NaN where not searched: the latches and
    end slices in 3-bit mode). Phases: 1 (slices, and the end slices with
    m4), then with m4 2 and 3 (the interpolating latches), nround rounds
    each. Returns trip, taps (each preamp's mean V(RP) - V(RN), the last
    round's; its operating-point value must not change between rounds: one
    mismatch draw, OPTAP_TOL), outside (targets
    whose first round's count of 0 decisions was 0 or 9: the trip point lay
    outside the levels), edge_last (the same in the last round) and, with
    full, tclk_ps (tclk4_ps), tdec5_ps, tdec05_ps, gain, f3db, lag3_deg,
    peak_db (the preamps: slices and, with m4, end slices) and vnpre_mv (the
    end preamps' .noise estimate, m4). Anything missing or not in its place
    raises MeasureError."""
    if last(figs, "slice_trip_done") != 1:
        raise MeasureError("slice_trip did not finish")
    nph = 3 if m4 else 1
    searched = list(SLICE_T) + (list(END_T) + list(INTERP_T) if m4 else [])
    preamps = list(SLICE_T) + (list(END_T) if m4 else [])
    phases = [v for n, v in figs if n == "phase"]
    if phases != [float(p) for p in range(1, nph + 1)]:
        raise MeasureError(f"slice_trip: phases {phases}, expected 1..{nph}")
    rounds = [v for n, v in figs if n == "round"]
    if len(rounds) != nround * nph:
        raise MeasureError(f"slice_trip: {len(rounds)} rounds printed, {nround * nph} run")
    res = {"trip": np.full(15, np.nan), "taps": np.full(15, np.nan), "outside": [], "edge_last": []}
    for j in searched:
        z = [v for n, v in figs if n == f"zeros_t{j}"]
        if len(z) != nround:
            raise MeasureError(f"slice_trip: T{j} has {len(z)} counts, {nround} rounds run")
        if z[0] in (0, 9):
            res["outside"].append(j)
        if z[-1] in (0, 9):
            res["edge_last"].append(j)
        res["trip"][j - 1] = last(figs, f"trip_t{j}")
    for j in PREAMP_T:
        t = np.array([v for n, v in figs if n == f"tap_t{j}"])
        op = np.array([v for n, v in figs if n == f"optap_t{j}"])
        if t.size != nround * nph or op.size != nround * nph:
            raise MeasureError(f"slice_trip: tap of T{j} printed {t.size} times and its operating point "
                               f"{op.size}, {nround * nph} rounds run")
        if np.ptp(op) > OPTAP_TOL:
            raise MeasureError(f"slice_trip: the operating-point tap of T{j} spans {np.ptp(op):.0f} uV over "
                               f"the rounds: not one mismatch draw")
        res["taps"][j - 1] = t[-1]
    if not full:
        return res
    res["tclk_ps"] = last(figs, "tclk_ps")
    if m4:
        res["tclk4_ps"] = last(figs, "tclk4_ps")
    for key in ("tdec5_ps", "tdec05_ps"):
        res[key] = np.full(15, np.nan)
        for j in searched:
            res[key][j - 1] = last(figs, f"{key}_t{j}")
    for key in ("gain", "f3db", "lag3_deg", "peak_db"):
        res[key] = np.full(15, np.nan)
        for j in preamps:
            res[key][j - 1] = last(figs, f"{key}_t{j}")
    if m4:
        res["vnpre_mv"] = np.full(15, np.nan)
        for j in END_T:
            res["vnpre_mv"][j - 1] = last(figs, f"vnpre_t{j}_mv")
    return res


def search_centres(taps, d3):
    """Centres of the trip search for T[1..15], V: the slices at their tap
    differences (ladder_taps), each interpolating latch half way between its
    two slices', the end slices at -+7/6 of d3 = V(T7) - V(T1) (TH - TL spans
    seven of the ladder's eight segments, T7 - T1 six)."""
    taps = np.asarray(taps, float)
    if taps.shape != (7,):
        raise MeasureError("search centres: seven tap differences expected")
    c = np.zeros(15)
    for m in range(1, 8):
        c[2 * m - 1] = taps[m - 1]
    for m in range(1, 7):
        c[2 * m] = (taps[m - 1] + taps[m]) / 2.0
    c[0] = -d3 * 7.0 / 6.0
    c[14] = d3 * 7.0 / 6.0
    return c


def interp_offsets(trip, gain):
    """Each interpolating latch's own offset, input-referred, V: its trip
    point less the trip of its two preamps' sum. With y_m = G_m (v - t_m) the
    sum y_m + y_(m+1) crosses zero at (G_m t_m + G_(m+1) t_(m+1)) / (G_m +
    G_(m+1)). trip: the 15 targets' trip points; gain: the 15 targets'
    gains (the slices' are read)."""
    trip = np.asarray(trip, float)
    gain = np.asarray(gain, float)
    if trip.shape != (15,) or gain.shape != (15,):
        raise MeasureError("interp offsets: 15 targets expected")
    out = []
    for m in range(1, 7):
        ta, tb, ti = trip[2 * m - 1], trip[2 * m + 1], trip[2 * m]
        ga, gb = gain[2 * m - 1], gain[2 * m + 1]
        if not (np.isfinite([ta, tb, ti, ga, gb]).all() and ga > 0 and gb > 0):
            raise MeasureError(f"interp offsets: latch {m} lacks a trip point or a gain")
        if not (ta < ti < tb):
            raise MeasureError(f"interp offsets: latch {m} trips at {ti} V, outside its slices' "
                               f"{ta} .. {tb} V")
        out.append(ti - (ga * ta + gb * tb) / (ga + gb))
    return np.array(out)


def interp_own_sigma(thr_sigma, slice_sigma, gain):
    """The sigma of the interpolating latches' own offsets that gives their
    trip points the sigma thr_sigma that the transistors' draws gave. In the
    model latch m trips at the gain-weighted mean of its two slices'
    thresholds, each drawn with its slice's sigma s, plus its own offset:
    thr_sigma^2 = mean over m of (G_m^2 s_m^2 + G_(m+1)^2 s_(m+1)^2) /
    (G_m + G_(m+1))^2 + own^2. Returns (own, the part inherited from the
    slices, rms over the six latches); own is 0 where the slices' part alone
    exceeds thr_sigma."""
    s = np.asarray(slice_sigma, float)
    g = np.asarray(gain, float)
    if s.shape != (7,) or g.shape != (7,) or not (thr_sigma >= 0) or np.any(g <= 0) or np.any(s < 0):
        raise MeasureError("interp sigma: seven slice sigmas and gains and a latch sigma expected")
    inh2 = np.mean(((g[:-1] * s[:-1]) ** 2 + (g[1:] * s[1:]) ** 2) / (g[:-1] + g[1:]) ** 2)
    return math.sqrt(max(0.0, thr_sigma ** 2 - inh2)), math.sqrt(inh2)


def preamp_noise(figs):
    """comp_noise's preamp-alone noise of each slice j = 1..7 (vnK_mv, K =
    |j - 4|), V rms, and its w=2 latch's noise at its own input (sa_vn2_mv),
    V rms: the interpolating and end latches have that latch's pair width."""
    vn = np.array([last(figs, f"vn{k}_mv") for k in range(4)])
    sa = last(figs, "sa_vn2_mv")
    if np.any(vn <= 0) or sa <= 0:
        raise MeasureError(f"comp_noise: a noise figure is not positive: {vn.tolist()}, {sa}")
    return np.array([vn[abs(j - 4)] for j in range(1, 8)]) * 1e-3, sa * 1e-3


def interp_noise(vn_pre, gain, sa):
    """Input-referred noise of each interpolating latch m, V rms (a .noise
    estimate): the two preamps' noise weighted by their gains, and the
    latch's own sa (at the pair's input; its two halves take the mean of
    the two outputs, so at the sum it is 2 sa):
    sqrt((G_m vn_m)^2 + (G_(m+1) vn_(m+1))^2 + (2 sa)^2) / (G_m + G_(m+1)).
    vn_pre, gain: one a slice, j = 1..7."""
    vn_pre = np.asarray(vn_pre, float)
    gain = np.asarray(gain, float)
    if vn_pre.shape != (7,) or gain.shape != (7,):
        raise MeasureError("interp noise: one figure a slice expected")
    ga, gb = gain[:-1], gain[1:]
    return np.sqrt((ga * vn_pre[:-1]) ** 2 + (gb * vn_pre[1:]) ** 2 + (2.0 * sa) ** 2) / (ga + gb)


def end_noise(vnpre, gain, sa):
    """Input-referred noise of an end slice, V rms (a .noise estimate): its
    preamp's and its latch's (both halves on the one preamp) over its gain."""
    if not (vnpre > 0 and gain > 0 and sa > 0):
        raise MeasureError(f"end noise: preamp {vnpre}, gain {gain}, latch {sa}")
    return math.sqrt(vnpre ** 2 + (sa / gain) ** 2)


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


MODE4_KEYS = {"i_vos": 6, "i_tdec5_ns": 6, "i_tau_ns": 6, "i_vn": 6, "i_vos_sigma": 6,
              "e_tap": 2, "e_vos": 2, "e_gain": 2, "e_f0": 2, "e_qp": 2, "e_tdec5_ns": 2,
              "e_tau_ns": 2, "e_vn": 2, "e_vos_sigma": 2}


def write_params(path, p, comment):
    """bukflash_params.svh from a dict of figures (units as the model says);
    noise (vn) and mismatch sigma (vos_sigma) one a slice, as the rest. With
    p["mode4"] (a dict: tclk4_ns, and MODE4_KEYS, one value an interpolating
    latch m = 1..6 or an end slice, -350 mV then +350 mV) the 4-bit mode's
    figures follow under BK_MODE4."""
    for key in ("tap", "vos", "gain", "f0", "qp", "tdec5_ns", "tau_ns", "vn", "vos_sigma"):
        if np.ndim(p[key]) != 1 or len(p[key]) != 7:
            raise MeasureError(f"parameters: {key} is not one value a slice")
    m4 = p.get("mode4")
    if m4 is not None:
        for key, n in MODE4_KEYS.items():
            if np.ndim(m4[key]) != 1 or len(m4[key]) != n or not np.all(np.isfinite(m4[key])):
                raise MeasureError(f"parameters: {key} is not {n} finite values")
        if not np.isfinite(m4["tclk4_ns"]):
            raise MeasureError("parameters: no CLK to CLKI4 delay")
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
    if m4 is not None:
        lines.append("`define BK_MODE4 1")
        lines.append(f"`define BK_TCLK4 {m4['tclk4_ns']:.6f}")
        for m in range(1, 7):
            lines.append(f"`define BK_I_VOS{m} {m4['i_vos'][m - 1]:.6e}")
            lines.append(f"`define BK_I_TDEC5{m} {m4['i_tdec5_ns'][m - 1]:.6f}")
            lines.append(f"`define BK_I_TAU{m} {m4['i_tau_ns'][m - 1]:.6f}")
            lines.append(f"`define BK_I_VN{m} {m4['i_vn'][m - 1]:.6e}")
            lines.append(f"`define BK_I_VOS_SIGMA{m} {m4['i_vos_sigma'][m - 1]:.6e}")
        for i, e in enumerate(("EL", "EH")):
            lines.append(f"`define BK_{e}_TAP {m4['e_tap'][i]:.6e}")
            lines.append(f"`define BK_{e}_VOS {m4['e_vos'][i]:.6e}")
            lines.append(f"`define BK_{e}_GAIN {m4['e_gain'][i]:.6f}")
            lines.append(f"`define BK_{e}_F0 {m4['e_f0'][i]:.6e}")
            lines.append(f"`define BK_{e}_QP {max(m4['e_qp'][i], 0.02):.6f}")
            lines.append(f"`define BK_{e}_TDEC5 {m4['e_tdec5_ns'][i]:.6f}")
            lines.append(f"`define BK_{e}_TAU {m4['e_tau_ns'][i]:.6f}")
            lines.append(f"`define BK_{e}_VN {m4['e_vn'][i]:.6e}")
            lines.append(f"`define BK_{e}_VOS_SIGMA {m4['e_vos_sigma'][i]:.6e}")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


# ---------------------------------------------------------------- model rows
def read_rows(path):
    """{n, t_ns, vin, pd, m4, d} arrays from the model's rows; d (D[3:0]) = -1
    where unknown."""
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
            if len(parts) != 6:
                raise MeasureError(f"{path}:{lineno}: {len(parts)} columns")
            try:
                n, t, v, pd, m4 = int(parts[0]), float(parts[1]), float(parts[2]), int(parts[3]), int(parts[4])
                d = -1 if parts[5] == "x" else int(parts[5])
            except ValueError:
                raise MeasureError(f"{path}:{lineno}: not a number: {line.strip()[:60]}")
            if (not (math.isfinite(t) and math.isfinite(v)) or d > 15 or d < -1 or pd not in (0, 1)
                    or m4 not in (0, 1)):
                raise MeasureError(f"{path}:{lineno}: bad value: {line.strip()[:60]}")
            rows.append((n, t, v, pd, m4, d))
    if len(rows) < 2:
        raise MeasureError(f"{path}: no rows")
    a = np.array(rows, float)
    if np.any(a[:, 0] != np.arange(a.shape[0])):
        raise MeasureError(f"{path}: edges are not numbered 0, 1, 2 ...")
    return {"n": a[:, 0].astype(int), "t_ns": a[:, 1], "vin": a[:, 2],
            "pd": a[:, 3].astype(int), "m4": a[:, 4].astype(int), "d": a[:, 5].astype(int)}


def mode_codes(rows, idx, bits=3):
    """The codes of rows idx: 3-bit, D[3:1] with D0 = 0 and MODE4 low;
    4-bit, D[3:0] with MODE4 high. -1 stays -1 (unknown)."""
    if bits not in (3, 4):
        raise MeasureError(f"{bits} bits: the model has a 3-bit and a 4-bit mode")
    d = rows["d"][idx]
    m4 = rows["m4"][idx]
    if np.any(m4 != (1 if bits == 4 else 0)):
        raise MeasureError(f"model output: MODE4 is not {'high' if bits == 4 else 'low'} for a {bits}-bit code")
    if bits == 4:
        return d
    if np.any((d >= 0) & (d % 2 != 0)):
        raise MeasureError("model output: D0 is 1 in 3-bit mode")
    return np.where(d >= 0, d // 2, -1)


def sampled_codes(rows, first, count, latency=LATENCY, bits=3):
    """Inputs and codes of samples first .. first+count-1 (code: D before edge n+latency+1)."""
    need = first + count + latency + 1
    if rows["n"].size < need:
        raise MeasureError(f"model output has {rows['n'].size} edges, needs {need}")
    n = np.arange(first, first + count)
    code = mode_codes(rows, n + latency + 1, bits)
    if np.any(code < 0):
        raise MeasureError("model output: unknown code inside the record")
    return rows["vin"][n], code


def ramp_levels(rows, nset, nramp, bits=3):
    vin, code = sampled_codes(rows, nset, nramp, bits=bits)
    return ramp_transitions(vin, code, NCODES4 if bits == 4 else NCODES)


def dev_lsb(model_levels, transistor_levels, bits=3):
    """Worst |model - transistor| transition level, in LSB (LSB4 = 50 mV with
    bits=4: 15 levels each)."""
    ideal, lsb = (IDEAL4, LSB4) if bits == 4 else (IDEAL, LSB)
    a = np.asarray(model_levels, float)
    b = np.asarray(transistor_levels, float)
    if a.size != ideal.size or b.size != ideal.size:
        raise MeasureError(f"dev: {a.size} and {b.size} transition levels, expected {ideal.size} each")
    return worst_abs((a - b) / lsb)


def wake_cycles(rows, expected, bits=3):
    """Rising edges from the PD release to the first code that holds to the end:
    edge k is the k-th rising edge after the release; the code after edge k
    is D read before edge k+1 (measure/wake_post.py's count)."""
    pd = rows["pd"]
    rel = np.nonzero((pd[:-1] == 1) & (pd[1:] == 0))[0]
    if rel.size != 1:
        raise MeasureError(f"wake: {rel.size} PD releases, expected 1")
    first = int(rel[0]) + 1                   # edge 1 after the release
    d = mode_codes(rows, np.arange(first + 1, pd.size), bits)   # code after edge k, k = 1, 2 ...
    if d.size < 4:
        raise MeasureError(f"wake: only {d.size} edges after the release")
    return settled_from(d, expected, "wake: the model")
