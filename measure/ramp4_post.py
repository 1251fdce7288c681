"""adc_ramp4 post: 4-bit transition levels of the whole ADC on a slow ramp.

Reads ramp4.dat from the run folder (time, v(vinps), v(vinns), v(clk),
v(dl), v(d0..2): the macro's D0..D3, MODE4 high). The sample of rising
clock edge n is the source's differential voltage at that edge; its code is
D[3:0] read just before edge n+3 (two cycles of latency). Only the NRAMP
samples of the ramp itself are used. Prints tr4_err_lsb4 (worst magnitude,
in LSB4 = 50 mV) and the signed error of each transition, tr1_lsb4 ..
tr15_lsb4.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.adcwave import BITS4, clocked_codes, post, sample  # noqa: E402
from measure.transitions import (IDEAL4, LSB4, NCODES4, ramp_transitions,  # noqa: E402
                                 transition_errors_lsb, worst_abs)

LATENCY = 2
NEEDED = ("time", "v(vinps)", "v(vinns)", "v(clk)") + BITS4
NSET = 4        # cycles at the bottom before the ramp starts (benches/adc_ramp4.sp)
NRAMP = 200     # cycles of ramp


def samples(cols, vdd, nset=NSET, nramp=NRAMP):
    """The ramp's samples: the differential input at each clock edge, and its 4-bit code."""
    edges, n, code = clocked_codes(cols, vdd, nset, nramp, LATENCY, BITS4)
    vin = sample(cols["time"], cols["v(vinps)"] - cols["v(vinns)"], edges[n])
    return vin, code


def analyse(cols, vdd, nset=NSET, nramp=NRAMP):
    vin, code = samples(cols, vdd, nset, nramp)
    errs = transition_errors_lsb(ramp_transitions(vin, code, NCODES4), IDEAL4, LSB4)
    return worst_abs(errs), errs


def figures(cols, vdd):
    worst, errs = analyse(cols, vdd)
    return ([("tr4_err_lsb4", f"{worst:.4f}")]
            + [(f"tr{j}_lsb4", f"{e:.4f}") for j, e in enumerate(errs, start=1)])


if __name__ == "__main__":
    post("ramp4_post", "ramp4.dat", NEEDED, figures)
