"""Reading ngspice wrdata files and sampling logic waveforms at clock edges.

A bench writes its waveforms with `set wr_singlescale` and `set wr_vecnames`:
one header line of vector names, then one row a time point. Anything else
(a missing file, a missing column, a short or non-numeric row, an unknown
logic level at a sampling instant) raises MeasureError: a figure is never
built on a waveform that could not be read.
"""
import os
import sys

import numpy as np


class MeasureError(Exception):
    """A waveform could not be read or does not hold what a figure needs."""


def load(path, needed=()):
    """Return {name: array} from a wrdata file with a header of vector names."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as f:
        header = f.readline().split()
        rows = []
        for lineno, line in enumerate(f, start=2):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != len(header):
                raise MeasureError(f"{path}:{lineno}: {len(parts)} columns, header has {len(header)}")
            try:
                rows.append([float(p) for p in parts])
            except ValueError:
                raise MeasureError(f"{path}:{lineno}: not a number: {line.strip()[:60]}")
    if not header or len(rows) < 2:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    cols = {name.lower(): data[:, i] for i, name in enumerate(header)}
    missing = [n for n in needed if n.lower() not in cols]
    if missing:
        raise MeasureError(f"{path}: missing columns {missing}; has {list(cols)}")
    t = cols[header[0].lower()]
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return cols


def crossings(t, v, level, rising=True):
    """Times at which v crosses level upward (rising) or downward, by linear interpolation."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    above = v >= level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (level - v0) / (v1 - v0) * (t[idx + 1] - t[idx])


def sample(t, v, times):
    """Values of v at the given times (linear interpolation); times must lie inside t."""
    times = np.asarray(times, float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError("sampling time outside the waveform")
    return np.interp(times, t, v)


def logic(values, vdd, name="signal"):
    """0/1 from voltages; a level between 20% and 80% of vdd is unknown and raises."""
    values = np.asarray(values, float)
    bad = (values > 0.2 * vdd) & (values < 0.8 * vdd)
    if np.any(bad):
        i = int(np.nonzero(bad)[0][0])
        raise MeasureError(f"{name}: unknown logic level {values[i]:.3f} V at sample {i}")
    return (values >= 0.5 * vdd).astype(int)


BITS3 = ("v(d0)", "v(d1)", "v(d2)")
BITS4 = ("v(dl)", "v(d0)", "v(d1)", "v(d2)")


def codes(cols, times, vdd, names=BITS3):
    """The output code read at each of the given times, names LSB first:
    BITS3, the bench's D0..D2 (the macro's D[3:1], the 3-bit code), or BITS4,
    with DL (the macro's D0) below them, the 4-bit code."""
    t = cols[next(iter(cols))]
    code = 0
    for i, n in enumerate(names):
        code = code + (logic(sample(t, cols[n], times), vdd, n) << i)
    return code


def clocked_codes(cols, vdd, first, count, latency, names=BITS3):
    """Rising clock edges of v(clk), the indices n of `count` samples from edge
    `first` on, and the code of each: D read just before edge n + latency + 1."""
    t = cols["time"]
    edges = crossings(t, cols["v(clk)"], vdd / 2, rising=True)
    need = first + count + latency + 1
    if edges.size < need:
        raise MeasureError(f"only {edges.size} clock edges, need {need}")
    n = np.arange(first, first + count)
    return edges, n, codes(cols, edges[n + latency + 1] - 0.1e-9, vdd, names)


def env_float(name):
    """A number from the environment that signoff sets (SIGNOFF_VDD ...); missing or garbled raises."""
    raw = os.environ.get(name)
    if raw is None:
        raise MeasureError(f"{name} is not set")
    try:
        return float(raw)
    except ValueError:
        raise MeasureError(f"{name} is not a number: {raw!r}")


def run_dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d or not os.path.isdir(d):
        raise MeasureError("SIGNOFF_DIR is not set or not a folder")
    return d


def post(tag, filename, needed, figures):
    """Run a bench's post: read `filename` from the run folder, print the
    "name = value" lines that figures(cols, vdd) returns, and exit 1 with the
    reason on any MeasureError (a figure is never printed from a bad run)."""
    try:
        cols = load(os.path.join(run_dir(), filename), needed=needed)
        for name, value in figures(cols, env_float("SIGNOFF_VDD")):
            print(f"{name} = {value}")
    except MeasureError as e:
        print(f"{tag}: {e}", file=sys.stderr)
        sys.exit(1)
