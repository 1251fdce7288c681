"""Code transitions of a ramp, comparator trip points, and sine code errors.

Conventions (architecture.md): LSB = 100 mV differential; the ideal
transition from code j to j+1 (j = 0..6) lies at (j - 3) x 100 mV; the
ideal code of an input v is the number of thresholds k x 100 mV, k = -3..+3,
below v.
"""
import numpy as np

from measure.adcwave import MeasureError

LSB = 0.1
NCODES = 8
IDEAL = np.array([(j - 3) * LSB for j in range(NCODES - 1)])


def ideal_code(v):
    """Number of thresholds (-0.3 .. +0.3 V) below each input."""
    v = np.asarray(v, float)
    return np.sum(v[:, None] > IDEAL[None, :], axis=1)


def ramp_transitions(vin, code):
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
    missing = [j for j in range(NCODES) if not np.any(code == j)]
    if missing:
        raise MeasureError(f"ramp: codes never seen: {missing}")
    if code[0] != 0 or code[-1] != NCODES - 1:
        raise MeasureError(f"ramp: starts at code {code[0]} and ends at {code[-1]}, not 0 and 7")
    if np.any(np.diff(code) < -1):
        i = int(np.nonzero(np.diff(code) < -1)[0][0])
        raise MeasureError(f"ramp: code falls from {code[i]} to {code[i + 1]} at sample {i + 1}: "
                           "a sparkle or a wrong bit order, not a transition")
    counts = np.array([np.sum(code <= j) for j in range(NCODES - 1)])
    return vin[0] - step / 2 + step * counts


def transition_errors_lsb(levels):
    """Signed error of each transition level against ideal, in LSB."""
    levels = np.asarray(levels, float)
    if levels.size != NCODES - 1:
        raise MeasureError(f"expected {NCODES - 1} transition levels, got {levels.size}")
    return (levels - IDEAL) / LSB


def worst_abs(errors):
    """The error of largest magnitude, returned as a magnitude."""
    errors = np.asarray(errors, float)
    if errors.size == 0:
        raise MeasureError("no errors to judge")
    return float(np.max(np.abs(errors)))


def trip_points(vin, q):
    """Trip points of a comparator on an up-then-down ramp.

    vin: input at each decision (rising to its peak, then falling); q: the
    decision (0/1). Returns (up, down): on the rising half, the input midway
    between the last 0 and the first 1 after which q stays 1; on the falling
    half, midway between the last 1 and the first 0 after which q stays 0.
    Each half must start on the far side of its trip point.
    """
    vin = np.asarray(vin, float)
    q = np.asarray(q, int)
    if vin.size != q.size or vin.size < 10:
        raise MeasureError("trip: too few samples or unequal lengths")
    peak = int(np.argmax(vin))
    if peak < 4 or peak > vin.size - 5:
        raise MeasureError("trip: the ramp has no rising and falling half")
    up_v, up_q = vin[: peak + 1], q[: peak + 1]
    dn_v, dn_q = vin[peak:], q[peak:]
    if np.any(np.diff(up_v) <= 0) or np.any(np.diff(dn_v) >= 0):
        raise MeasureError("trip: ramp halves are not monotonic")
    if up_q[0] != 0 or up_q[-1] != 1 or dn_q[0] != 1 or dn_q[-1] != 0:
        raise MeasureError("trip: the comparator does not trip inside the ramp")
    i = int(np.nonzero(up_q == 0)[0][-1])   # last 0 on the way up
    up = 0.5 * (up_v[i] + up_v[i + 1])
    j = int(np.nonzero(dn_q == 1)[0][-1])   # last 1 on the way down
    down = 0.5 * (dn_v[j] + dn_v[j + 1])
    return up, down


def offset(vin, q, threshold):
    """Signed offset of a comparator: mean of its two trip points less its threshold.

    Positive when the comparator trips above its threshold. Signed, one value
    a run: a magnitude would fold the distribution (design review R4).
    """
    up, down = trip_points(vin, q)
    return 0.5 * (up + down) - threshold


def big_errors(vin, code, limit=1):
    """Count of codes more than `limit` codes away from the ideal code of their input."""
    vin = np.asarray(vin, float)
    code = np.asarray(code, int)
    if vin.size != code.size or vin.size == 0:
        raise MeasureError("sine: no samples or unequal lengths")
    return int(np.sum(np.abs(code - ideal_code(vin)) > limit))
