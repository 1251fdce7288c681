"""adc_wake post: clock cycles from power-down release to the first correct code.

Reads wake.dat (time, v(clk), v(pd), v(d0..2), v(xadc.vbn)). The release is PD
falling through VDD/2. Edge k (k = 1, 2, ...) is the k-th rising clock edge
after it; the code after edge k is D read just before edge k+1. cycles is the
first k whose code is the expected one (4 for +50 mV) and stays so at every
later edge of the run. Also prints vbn_settle_ns: from the release until VBN
last leaves a band of 2% around its final value (mean of the last 10 ns).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.adcwave import codes, crossings, MeasureError, post  # noqa: E402

EXPECTED = 4
NEEDED = ("time", "v(clk)", "v(pd)", "v(d0)", "v(d1)", "v(d2)", "v(xadc.vbn)")


def wake_cycles(cols, vdd, expected=EXPECTED):
    t = cols["time"]
    rel = crossings(t, cols["v(pd)"], vdd / 2, rising=False)
    if rel.size != 1:
        raise MeasureError(f"expected one PD release, found {rel.size}")
    edges = crossings(t, cols["v(clk)"], vdd / 2, rising=True)
    edges = edges[edges > rel[0]]
    if edges.size < 4:
        raise MeasureError("too few clock edges after the release")
    code = codes(cols, edges[1:] - 0.1e-9, vdd)      # code after edge k = read before edge k+1
    ok = code == expected
    if not ok[-1]:
        raise MeasureError(f"never settles on code {expected}: last codes {code[-4:].tolist()}")
    first_bad_from_end = np.nonzero(~ok)[0]
    k = 1 if first_bad_from_end.size == 0 else int(first_bad_from_end[-1]) + 2
    return k, rel[0]


def settle_time(t, v, t0, band=0.02, tail=10e-9):
    final = float(np.mean(v[t >= t[-1] - tail]))
    if final <= 0:
        raise MeasureError("the settled value is not positive")
    outside = np.nonzero((np.abs(v - final) > band * final) & (t >= t0))[0]
    if outside.size == 0:
        return 0.0
    i = int(outside[-1])
    if i + 1 >= t.size or t[i + 1] > t[-1] - tail:
        raise MeasureError("does not settle before the end of the run")
    return float(t[i + 1] - t0)


def figures(cols, vdd):
    k, t0 = wake_cycles(cols, vdd)
    ts = settle_time(cols["time"], cols["v(xadc.vbn)"], t0)
    return [("cycles", k), ("vbn_settle_ns", f"{ts * 1e9:.2f}")]


if __name__ == "__main__":
    post("wake_post", "wake.dat", NEEDED, figures)
