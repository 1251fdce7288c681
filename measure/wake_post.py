"""adc_wake post: clock cycles from each power-down release to the first correct code.

Reads wake.dat (time, v(clk), v(pd), v(d0..2), v(xadc.vbn)), in which PD is
released several times (at least MIN_RELEASES), each time at another phase of
the clock, and asserted again between releases. A release is PD falling
through VDD/2; its stretch runs to PD's next rise, or to the end of the run.

For each release: edge k (k = 1, 2, ...) is the k-th rising clock edge after
it; the code after edge k is D read just before edge k+1. cycles_i is the
first k whose code is the expected one (4 for +50 mV) and stays so at every
later edge of the stretch. phase_i_ns is the release's time after the last
rising clock edge before it. vbn_settle_i: from the release until VBN last
leaves a band of 2% around its settled value (time average over the
stretch's last 10 ns). vbn_pd_mv: VBN 0.2 ns before the release, its power-down level.

Prints cycles (the worst release), cycles_i and phase_i_ns for each release,
vbn_settle_ns (the worst) and vbn_pd_mv (the highest).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.adcwave import codes, crossings, MeasureError, post, sample  # noqa: E402

EXPECTED = 4
MIN_RELEASES = 4
NEEDED = ("time", "v(clk)", "v(pd)", "v(d0)", "v(d1)", "v(d2)", "v(xadc.vbn)")


def stretches(cols, vdd):
    """[(release time, end of its stretch)] for every PD release, in order."""
    t = cols["time"]
    rel = crossings(t, cols["v(pd)"], vdd / 2, rising=False)
    asr = crossings(t, cols["v(pd)"], vdd / 2, rising=True)
    out = []
    for r in rel:
        later = asr[asr > r]
        out.append((float(r), float(later[0]) if later.size else float(t[-1])))
    return out


def wake_cycles(cols, vdd, t_rel, t_end, expected=EXPECTED):
    """Cycles from the release at t_rel to the first code that holds to t_end."""
    edges = crossings(cols["time"], cols["v(clk)"], vdd / 2, rising=True)
    edges = edges[(edges > t_rel) & (edges < t_end)]
    if edges.size < 4:
        raise MeasureError(f"too few clock edges after the release at {t_rel * 1e9:.3f} ns")
    code = codes(cols, edges[1:] - 0.1e-9, vdd)      # code after edge k = read before edge k+1
    return settled_from(code, expected, f"release at {t_rel * 1e9:.3f} ns")


def settled_from(code, expected, what):
    """code[k - 1] is the code after edge k (k = 1, 2, ...): the first k from
    which every code is the expected one. The last code must be it."""
    code = np.asarray(code)
    ok = code == expected
    if not ok[-1]:
        raise MeasureError(f"{what} never settles on code {expected}: last codes {code[-4:].tolist()}")
    bad = np.nonzero(~ok)[0]
    return 1 if bad.size == 0 else int(bad[-1]) + 2


def phase(cols, vdd, t_rel):
    """Time of the release after the last rising clock edge before it."""
    edges = crossings(cols["time"], cols["v(clk)"], vdd / 2, rising=True)
    before = edges[edges <= t_rel]
    if before.size == 0:
        raise MeasureError(f"no clock edge before the release at {t_rel * 1e9:.3f} ns")
    return t_rel - float(before[-1])


def settle_time(t, v, t0, t_end=None, band=0.02, tail=10e-9):
    """From t0 until v last leaves a band around its mean over [t_end - tail, t_end]."""
    if t_end is None:
        t_end = t[-1]
    if t_end - t0 <= 2 * tail:
        raise MeasureError("the stretch is too short to find a settled value")
    w = (t >= t_end - tail) & (t <= t_end)
    if np.count_nonzero(w) < 2:
        raise MeasureError("too few points to find a settled value")
    tw, vw = t[w], v[w]                                  # time average: steps are uneven
    final = float(np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw)) / (tw[-1] - tw[0]))
    if final <= 0:
        raise MeasureError("the settled value is not positive")
    inside = (t >= t0) & (t <= t_end)
    outside = np.nonzero((np.abs(v - final) > band * final) & inside)[0]
    if outside.size == 0:
        return 0.0
    i = int(outside[-1])
    if i + 1 >= t.size or t[i + 1] > t_end - tail:
        raise MeasureError("does not settle before the end of its stretch")
    return float(t[i + 1] - t0)


def figures(cols, vdd):
    st = stretches(cols, vdd)
    if len(st) < MIN_RELEASES:
        raise MeasureError(f"{len(st)} PD releases, the bench needs at least {MIN_RELEASES}")
    t = cols["time"]
    vbn = cols["v(xadc.vbn)"]
    ks, phs, tss, vpd = [], [], [], []
    for t_rel, t_end in st:
        ks.append(wake_cycles(cols, vdd, t_rel, t_end))
        phs.append(phase(cols, vdd, t_rel))
        tss.append(settle_time(t, vbn, t_rel, t_end))
        vpd.append(float(sample(t, vbn, [t_rel - 0.2e-9])[0]))
    out = [("cycles", max(ks))]
    out += [(f"cycles_{i + 1}", k) for i, k in enumerate(ks)]
    out += [(f"phase_{i + 1}_ns", f"{p * 1e9:.3f}") for i, p in enumerate(phs)]
    out += [("vbn_settle_ns", f"{max(tss) * 1e9:.2f}"), ("vbn_pd_mv", f"{max(vpd) * 1e3:.2f}")]
    return out


if __name__ == "__main__":
    post("wake_post", "wake.dat", NEEDED, figures)
