"""adc_mode post: clock cycles from each MODE4 change to the first correct code.

Reads mode.dat (time, v(clk), v(mode4), v(dl), v(d0..2): the macro's D0..D3).
A change is MODE4 crossing VDD/2 either way; its stretch runs to the next
change, or to the end of the run. The input is constant: the expected code
(D[3:0] read as four bits) is CODE4 after a rise (4-bit mode) and CODE3
after a fall (3-bit mode, MSB-aligned: D0 = 0). For each change, edge k
(k = 1, 2, ...) is the k-th rising clock edge after it; the code after
edge k is D read just before edge k+1; mode_cycles_i is the first k whose
code is the expected one and stays so at every later edge of the stretch.

Prints mode_cycles (the worst change), mode_cycles_i and mode_phase_i_ns for
each change.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.adcwave import BITS4, MeasureError, codes, crossings, post  # noqa: E402
from measure.wake_post import phase, settled_from  # noqa: E402

CODE4 = 9        # +75 mV: nine of the 15 thresholds j x 50 mV lie below it
CODE3 = 8        # its 3-bit code 4, MSB-aligned on D[3:1]
MIN_CHANGES = 6
NEEDED = ("time", "v(clk)", "v(mode4)") + BITS4


def changes(cols, vdd):
    """[(time, to_4bit, end of its stretch)] for every MODE4 edge, in order."""
    t = cols["time"]
    up = crossings(t, cols["v(mode4)"], vdd / 2, rising=True)
    dn = crossings(t, cols["v(mode4)"], vdd / 2, rising=False)
    ev = sorted([(float(x), True) for x in up] + [(float(x), False) for x in dn])
    out = []
    for i, (tc, rise) in enumerate(ev):
        end = ev[i + 1][0] if i + 1 < len(ev) else float(t[-1])
        out.append((tc, rise, end))
    return out


def mode_cycles(cols, vdd, t_chg, to4, t_end):
    edges = crossings(cols["time"], cols["v(clk)"], vdd / 2, rising=True)
    edges = edges[(edges > t_chg) & (edges < t_end)]
    if edges.size < 4:
        raise MeasureError(f"too few clock edges after the change at {t_chg * 1e9:.3f} ns")
    code = codes(cols, edges[1:] - 0.1e-9, vdd, BITS4)
    return settled_from(code, CODE4 if to4 else CODE3, f"MODE4 change at {t_chg * 1e9:.3f} ns")


def figures(cols, vdd):
    ch = changes(cols, vdd)
    if len(ch) < MIN_CHANGES:
        raise MeasureError(f"{len(ch)} MODE4 changes, the bench needs at least {MIN_CHANGES}")
    ks = [mode_cycles(cols, vdd, tc, to4, te) for tc, to4, te in ch]
    out = [("mode_cycles", max(ks))]
    out += [(f"mode_cycles_{i + 1}", k) for i, k in enumerate(ks)]
    out += [(f"mode_phase_{i + 1}_ns", f"{phase(cols, vdd, tc) * 1e9:.3f}") for i, (tc, _, _) in enumerate(ch)]
    return out


if __name__ == "__main__":
    post("mode_post", "mode.dat", NEEDED, figures)
