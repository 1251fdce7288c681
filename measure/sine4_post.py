"""adc_sine4 post: codes more than 1 LSB4 from ideal on a near-Nyquist sine, 4-bit mode.

Reads sine4.dat (time, v(vinps), v(vinns), v(clk), v(dl), v(d0..2): the
macro's D0..D3, MODE4 high) and judges it as measure/sine_post.py does the
3-bit run, against the 15 thresholds j x 50 mV. Prints big_errors4 and
aperture4_ps.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import sine_post  # noqa: E402
from measure.adcwave import BITS4, post  # noqa: E402
from measure.transitions import IDEAL4  # noqa: E402

NEEDED = ("time", "v(vinps)", "v(vinns)", "v(clk)") + BITS4


def analyse(cols, vdd):
    return sine_post.analyse(cols, vdd, names=BITS4, ideal=IDEAL4)


def figures(cols, vdd):
    n, shift = analyse(cols, vdd)
    return [("big_errors4", n), ("aperture4_ps", f"{shift * 1e12:.0f}")]


if __name__ == "__main__":
    post("sine4_post", "sine4.dat", NEEDED, figures)
