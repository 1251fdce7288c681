"""adc_sine post: codes more than 1 LSB from ideal on a near-Nyquist sine.

Reads sine.dat (time, v(vinps), v(vinns), v(clk), v(d0..2)). The sample of
rising clock edge n has its code on D just before edge n+3 (two cycles of
latency). The ADC samples a little after the clock pin's edge (clock driver
less the preamplifier's delay): that aperture delay is found as the shift,
within -1..+1 ns in 5 ps steps, that brings the fewest codes away from the
ideal code of the source's differential voltage (ties: the smaller rms code
error, then the shift nearest zero); it is printed, not judged. Prints
big_errors and aperture_ps.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.adcwave import BITS3, clocked_codes, post, sample  # noqa: E402
from measure.transitions import IDEAL, big_errors, ideal_code  # noqa: E402

LATENCY = 2
NEEDED = ("time", "v(vinps)", "v(vinns)", "v(clk)", "v(d0)", "v(d1)", "v(d2)")
NSET = 16
NSMP = 64
SHIFTS = np.arange(-200, 201) * 5e-12


def analyse(cols, vdd, nset=NSET, nsmp=NSMP, names=BITS3, ideal=IDEAL):
    """big_errors and the aperture shift; names and ideal as the mode's
    (BITS4 and IDEAL4 for the 4-bit mode, whose LSB is LSB4)."""
    t = cols["time"]
    edges, n, code = clocked_codes(cols, vdd, nset, nsmp, LATENCY, names)
    vd = cols["v(vinps)"] - cols["v(vinns)"]
    best = None
    for s in SHIFTS:
        vin = sample(t, vd, edges[n] + s)
        err = code - ideal_code(vin, ideal)
        key = (int(np.sum(err != 0)), float(np.sqrt(np.mean(err ** 2))), abs(s))
        if best is None or key < best[0]:
            best = (key, s, vin)
    _, shift, vin = best
    return big_errors(vin, code, 1, ideal), shift


def figures(cols, vdd):
    n, shift = analyse(cols, vdd)
    return [("big_errors", n), ("aperture_ps", f"{shift * 1e12:.0f}")]


if __name__ == "__main__":
    post("sine_post", "sine.dat", NEEDED, figures)
