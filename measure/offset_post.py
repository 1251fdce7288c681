"""comp_offset post: signed offset of the k = +3 slice, and of k = 0 for the record.

Reads offset.dat (time, v(clk), the two slices' source voltages, v(q3),
v(q0), v(t7), v(t1)). The decision of rising clock edge n is Q read just
before edge n+1, against the source's differential voltage at edge n. Each
slice's threshold is its own tap difference (mean over the run; 0 for
k = 0, whose reference gates share T4). The first NSET decisions, on the
flat start of the ramp, are dropped. Prints vos_mv (k = +3, signed)
and vos0_mv (k = 0, signed).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.adcwave import crossings, logic, MeasureError, post, sample  # noqa: E402
from measure.transitions import offset  # noqa: E402

NSET = 3       # decisions before the ramp starts, dropped (benches/comp_offset.sp)
NEEDED = ("time", "v(clk)", "v(ip3s)", "v(in3s)", "v(ip0s)", "v(in0s)", "v(q3)", "v(q0)", "v(t7)", "v(t1)")


def slice_offset(cols, vdd, p, n, q, threshold):
    t = cols["time"]
    edges = crossings(t, cols["v(clk)"], vdd / 2, rising=True)
    if edges.size < 20:
        raise MeasureError(f"only {edges.size} clock edges")
    k = np.arange(NSET, edges.size - 1)
    vin = sample(t, cols[p] - cols[n], edges[k])
    dec = logic(sample(t, cols[q], edges[k + 1] - 0.1e-9), vdd, q)
    return offset(vin, dec, threshold)


def analyse(cols, vdd):
    thr3 = float(np.mean(cols["v(t7)"] - cols["v(t1)"]))
    vos3 = slice_offset(cols, vdd, "v(ip3s)", "v(in3s)", "v(q3)", thr3)
    vos0 = slice_offset(cols, vdd, "v(ip0s)", "v(in0s)", "v(q0)", 0.0)
    return vos3, vos0


def figures(cols, vdd):
    vos3, vos0 = analyse(cols, vdd)
    return [("vos_mv", f"{vos3 * 1e3:.3f}"), ("vos0_mv", f"{vos0 * 1e3:.3f}")]


if __name__ == "__main__":
    post("offset_post", "offset.dat", NEEDED, figures)
