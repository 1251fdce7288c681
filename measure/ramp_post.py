"""adc_ramp post: transition levels of the whole ADC on a slow ramp.

Reads ramp.dat from the run folder (time, v(vinps), v(vinns), v(clk), v(d0..2)).
The sample of rising clock edge n is the source's differential voltage at
that edge; its code is D read just before edge n+3 (two cycles of latency).
Only the NRAMP samples of the ramp itself are used. Prints tr_err_lsb (worst
magnitude) and the signed error of each transition, tr1_lsb .. tr7_lsb.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.adcwave import clocked_codes, post, sample  # noqa: E402
from measure.transitions import ramp_transitions, transition_errors_lsb, worst_abs  # noqa: E402

LATENCY = 2
NEEDED = ("time", "v(vinps)", "v(vinns)", "v(clk)", "v(d0)", "v(d1)", "v(d2)")
NSET = 4        # cycles at the bottom before the ramp starts (benches/adc_ramp.sp)
NRAMP = 200     # cycles of ramp


def samples(cols, vdd, nset=NSET, nramp=NRAMP):
    """The ramp's samples: the differential input at each clock edge, and its code."""
    edges, n, code = clocked_codes(cols, vdd, nset, nramp, LATENCY)
    vin = sample(cols["time"], cols["v(vinps)"] - cols["v(vinns)"], edges[n])
    return vin, code


def analyse(cols, vdd, nset=NSET, nramp=NRAMP):
    vin, code = samples(cols, vdd, nset, nramp)
    errs = transition_errors_lsb(ramp_transitions(vin, code))
    return worst_abs(errs), errs


def figures(cols, vdd):
    worst, errs = analyse(cols, vdd)
    return [("tr_err_lsb", f"{worst:.4f}")] + [(f"tr{j}_lsb", f"{e:.4f}") for j, e in enumerate(errs, start=1)]


if __name__ == "__main__":
    post("ramp_post", "ramp.dat", NEEDED, figures)
