"""Code transitions of a ramp, and sine code errors.

Conventions (architecture.md): LSB = 100 mV differential; the ideal
transition from code j to j+1 (j = 0..6) lies at (j - 3) x 100 mV; the
ideal code of an input v is the number of thresholds k x 100 mV, k = -3..+3,
below v. In 4-bit mode LSB4 = 50 mV and the transition from code j to j+1
(j = 0..14) lies at (j - 7) x 50 mV.
"""
import numpy as np

from measure.adcwave import MeasureError

LSB = 0.1
NCODES = 8
IDEAL = np.array([(j - 3) * LSB for j in range(NCODES - 1)])
# 4-bit mode: LSB4 = 50 mV, transitions at j x 50 mV, j = -7..+7.
LSB4 = 0.05
NCODES4 = 16
IDEAL4 = np.array([(j - 7) * LSB4 for j in range(NCODES4 - 1)])


def ideal_code(v, ideal=IDEAL):
    """Number of thresholds (-0.3 .. +0.3 V, or IDEAL4's) below each input."""
    v = np.asarray(v, float)
    return np.sum(v[:, None] > ideal[None, :], axis=1)


def ramp_transitions(vin, code, ncodes=NCODES):
    """Transition levels of a rising ramp, by the count of samples at each code.

    vin: the input at each sample, rising by an even step; code: the code of
    each sample. T_j = vin[0] - step/2 + step x (samples with code <= j): a
    flicker at a transition moves the level by the flicker's width, not by its
    position. Every code must be hit, the ramp must rise evenly, and the
    ramp must start below the first and end above the last transition. A
    code that falls by more than one step (a sparkle, or bits read in the
    wrong order) fails: it is no transition level.
    """
    vin = np.asarray(vin, float)
    code = np.asarray(code, int)
    if vin.size != code.size or vin.size < 20:
        raise MeasureError("ramp: too few samples or unequal lengths")
    steps = np.diff(vin)
    step = float(np.median(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > 0.05 * step:
        raise MeasureError("ramp: the input does not rise in even steps")
    missing = [j for j in range(ncodes) if not np.any(code == j)]
    if missing:
        raise MeasureError(f"ramp: codes never seen: {missing}")
    if code[0] != 0 or code[-1] != ncodes - 1:
        raise MeasureError(f"ramp: starts at code {code[0]} and ends at {code[-1]}, not 0 and {ncodes - 1}")
    if np.any(np.diff(code) < -1):
        i = int(np.nonzero(np.diff(code) < -1)[0][0])
        raise MeasureError(f"ramp: code falls from {code[i]} to {code[i + 1]} at sample {i + 1}: "
                           "a sparkle or a wrong bit order, not a transition")
    counts = np.array([np.sum(code <= j) for j in range(ncodes - 1)])
    return vin[0] - step / 2 + step * counts


def transition_errors_lsb(levels, ideal=IDEAL, lsb=LSB):
    """Signed error of each transition level against ideal, in LSB (LSB4
    with ideal=IDEAL4, lsb=LSB4)."""
    levels = np.asarray(levels, float)
    if levels.size != ideal.size:
        raise MeasureError(f"expected {ideal.size} transition levels, got {levels.size}")
    return (levels - ideal) / lsb


def worst_abs(errors):
    """The error of largest magnitude, returned as a magnitude."""
    errors = np.asarray(errors, float)
    if errors.size == 0:
        raise MeasureError("no errors to judge")
    return float(np.max(np.abs(errors)))


def big_errors(vin, code, limit=1, ideal=IDEAL):
    """Count of codes more than `limit` codes away from the ideal code of their input."""
    vin = np.asarray(vin, float)
    code = np.asarray(code, int)
    if vin.size != code.size or vin.size == 0:
        raise MeasureError("sine: no samples or unequal lengths")
    return int(np.sum(np.abs(code - ideal_code(vin, ideal)) > limit))
