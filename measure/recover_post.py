"""adc_recover post: wrong codes after full-scale overdrive.

Reads recover.dat (time, v(vinps), v(vinns), v(clk), v(d0..2)). The sample
of rising clock edge n is the source's differential voltage at that edge
(the bench moves its level half way between edges, so the level is flat
there); its code is D read just before edge n+3 (two cycles of latency).
Every sample is checked against the ideal code of its level; none may lie
within GUARD of a threshold, where the ideal code would be a matter of the
slice's offset, not of its recovery.

The pattern must hold, for every threshold k = -3..+3 and both directions,
a sample beyond full scale (|v| over 400 mV) followed by a sample within
NEAR of threshold k on its other side: "up" after a negative overdrive
(slice k must turn to 1), "down" after a positive one. A run whose pattern
misses a case fails: the figure would not say what its name says.

Prints wrong_codes (checked samples whose code is not the ideal code) and
samples (how many were checked).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.adcwave import MeasureError, clocked_codes, post, sample  # noqa: E402
from measure.transitions import IDEAL, LSB, ideal_code  # noqa: E402

LATENCY = 2
NEEDED = ("time", "v(vinps)", "v(vinns)", "v(clk)", "v(d0)", "v(d1)", "v(d2)")
NSET = 2          # cycles at -450 mV before the checked samples (benches/adc_recover.sp)
NSMP = 28         # checked samples: 7 thresholds x 2 directions x (overdrive, threshold)
FULL_SCALE = 4 * LSB   # the 0.8 Vppd full scale's peak, differential
NEAR = 0.05       # a threshold sample lies within this of its threshold
GUARD = 0.005     # and no sample within this of any threshold
KS = [int(round(v / LSB)) for v in IDEAL]


def cases(vin):
    """The (k, direction) cases in the sample sequence: an overdrive sample
    followed by a sample just past threshold k on its other side."""
    vin = np.asarray(vin, float)
    found = []
    for i in range(1, vin.size):
        before, v = vin[i - 1], vin[i]
        if abs(before) <= FULL_SCALE:
            continue
        k = int(np.argmin(np.abs(IDEAL - v)))
        past = v - IDEAL[k]
        if abs(past) > NEAR or np.sign(past) == np.sign(before):
            continue
        found.append((KS[k], "up" if before < 0 else "down"))
    return found


def check_pattern(vin):
    """Fail unless every threshold is met from both sides and no sample sits
    on a threshold."""
    vin = np.asarray(vin, float)
    if vin.size == 0:
        raise MeasureError("recover: no samples")
    close = np.min(np.abs(vin[:, None] - IDEAL[None, :]), axis=1)
    if np.any(close < GUARD):
        i = int(np.argmin(close))
        raise MeasureError(f"recover: sample {i} at {vin[i] * 1e3:.1f} mV lies within "
                           f"{GUARD * 1e3:g} mV of a threshold")
    have = set(cases(vin))
    missing = [(k, d) for k in KS for d in ("up", "down") if (k, d) not in have]
    if missing:
        text = ", ".join(f"k = {k:+d} {d}" for k, d in missing)
        raise MeasureError(f"recover: the pattern misses {text}")


def wrong_codes(vin, code):
    """Indices of the samples whose code is not the ideal code of their level."""
    vin = np.asarray(vin, float)
    code = np.asarray(code, int)
    if vin.size != code.size or vin.size == 0:
        raise MeasureError("recover: no samples or unequal lengths")
    return np.nonzero(code != ideal_code(vin))[0]


def analyse(cols, vdd, nset=NSET, nsmp=NSMP):
    edges, n, code = clocked_codes(cols, vdd, nset, nsmp, LATENCY)
    vin = sample(cols["time"], cols["v(vinps)"] - cols["v(vinns)"], edges[n])
    check_pattern(vin)
    return vin, code, wrong_codes(vin, code)


def figures(cols, vdd):
    vin, code, wrong = analyse(cols, vdd)
    for i in wrong:
        print(f"note: sample {i} at {vin[i] * 1e3:.1f} mV gave code {code[i]}, "
              f"ideal {ideal_code(vin[i:i + 1])[0]}", file=sys.stderr)
    return [("wrong_codes", int(wrong.size)), ("samples", int(vin.size))]


if __name__ == "__main__":
    post("recover_post", "recover.dat", NEEDED, figures)
