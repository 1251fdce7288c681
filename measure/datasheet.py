"""Data for the datasheet's plots, read from signoff's run folders.

A run root is a spec/ folder that `signoff run` or `signoff sim` leaves: one
folder a bench, in it one folder a corner (CORNER) or a mismatch sample
(CORNER_sample_N), holding the run's deck (run.sp), the cells it simulated
(cells.spice), its logs (run.log; post.log, a post's printed figures) and
the data files the deck wrote. Anything missing or garbled raises
MeasureError: no curve is drawn from a folder that could not be read.
"""
import csv
import os
import re

import numpy as np

from measure.adcwave import MeasureError, codes, crossings, load

SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<n>\d+)$")
KIT_CELL = re.compile(r"^(sky130_fd_sc_\w+?)__\w+$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ---------------------------------------------------------------- run folders
def find_run(roots, bench, corner):
    """The run folder of bench at corner: ROOT/BENCH/CORNER in the first root that has it."""
    for root in roots:
        d = os.path.join(root, bench, corner)
        if os.path.isdir(d):
            return d
    raise MeasureError(f"no run folder {bench}/{corner} under {', '.join(roots)}")


def find_samples(roots, bench, corner):
    """The mismatch samples' run folders ROOT/BENCH/CORNER_sample_N, by N, from the first root that has any."""
    for root in roots:
        d = os.path.join(root, bench)
        if not os.path.isdir(d):
            continue
        found = []
        for name in os.listdir(d):
            m = SAMPLE.match(name)
            if m and m.group("corner") == corner and os.path.isdir(os.path.join(d, name)):
                found.append((int(m.group("n")), os.path.join(d, name)))
        if found:
            return [p for _, p in sorted(found)]
    raise MeasureError(f"no sample folders {bench}/{corner}_sample_N under {', '.join(roots)}")


def run_param(run_dir, name):
    """A .param of the run's deck (run.sp, as signoff wrote it) from its `.param NAME=number`
    lines; signoff may write the corner's parameters twice, so every such line must agree."""
    path = os.path.join(run_dir, "run.sp")
    if not os.path.isfile(path):
        raise MeasureError(f"no deck {path}")
    pat = re.compile(rf"^\.param\s+{re.escape(name)}\s*=\s*({NUMBER})\s*$", re.I)
    with open(path) as f:
        hits = [m.group(1) for m in map(pat.match, f) if m]
    values = {float(h) for h in hits}
    if len(values) != 1:
        raise MeasureError(f"{path}: lines '.param {name}=number' give {sorted(values) or 'nothing'}, need one value")
    return values.pop()


def printed(run_dir, name):
    """A figure the run printed as `name = number`: the deck's in run.log, a
    post's in post.log. Exactly one such line in the two."""
    logs = [os.path.join(run_dir, n) for n in ("run.log", "post.log")]
    if not os.path.isfile(logs[0]):
        raise MeasureError(f"no log {logs[0]}")
    pat = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    hits = []
    for path in logs:
        if os.path.isfile(path):
            with open(path, errors="replace") as f:
                hits += [m.group(1) for m in map(pat.match, f) if m]
    if len(hits) != 1:
        raise MeasureError(f"{run_dir}: {len(hits)} lines '{name} = ...' in run.log and post.log, need one")
    if not re.fullmatch(NUMBER, hits[0]):
        raise MeasureError(f"{run_dir}: {name} is not a number: {hits[0]!r}")
    return float(hits[0])


def netlist_of_run(run_dir):
    """What the run simulated, from the cell headers of its cells.spice:
    'extracted slice; schematic ladder, bias'. A cell is extracted when its
    header says `* NAME, extracted by ...` (or, for a netlist of the
    project's own given as `extracted`, the line above its `* NAME` does); the kit's standard cells are
    counted by library ('15 sky130_fd_sc_hd cells'). A file that holds only
    signoff's title line means the deck used no cell."""
    path = os.path.join(run_dir, "cells.spice")
    if not os.path.isfile(path):
        raise MeasureError(f"no cells file {path}")
    extracted, schematic = [], []
    with open(path) as f:
        lines = f.read().splitlines()
    if len(lines) == 1 and re.match(r"^\* The cells of bench \S+$", lines[0].strip()):
        # signoff's file for a deck that instantiates no cell of the
        # configuration: the deck simulates only the project's files it
        # includes itself (sa_range's StrongARM and SR latch), schematics.
        return "schematic (the deck's own includes; no cell)"
    for i, line in enumerate(lines[:-1]):
        nxt = lines[i + 1].split()
        if not line.startswith("* ") or len(nxt) < 2 or nxt[0].lower() != ".subckt":
            continue
        head = line[2:].strip()
        # a netlist given as the cell's `extracted` comes as "* NAME, extracted
        # by the project", then "* NAME", then its .subckt
        above = lines[i - 1][2:].strip() if i > 0 and lines[i - 1].startswith("* ") else ""
        m = re.match(r"^(\S+), extracted\b", head) or re.match(r"^(\S+), extracted\b", above)
        if m and m.group(1) == nxt[1]:
            extracted.append(m.group(1))
        elif head.split()[0] == nxt[1]:
            schematic.append(nxt[1])
    if not extracted and not schematic:
        raise MeasureError(f"{path}: no cell headers")
    kit = {}
    for name in list(schematic):
        m = KIT_CELL.match(name)
        if m:
            schematic.remove(name)
            kit[m.group(1)] = kit.get(m.group(1), 0) + 1
    parts = []
    if extracted:
        parts.append("extracted " + ", ".join(extracted))
    if schematic:
        parts.append("schematic " + ", ".join(schematic))
    parts += [f"{n} {lib} cell{'s' if n > 1 else ''}" for lib, n in sorted(kit.items())]
    return "; ".join(parts)


# ---------------------------------------------------------------- preamp AC
def load_ac(path, names=("gain0_db", "gain3_db")):
    """Frequency and each named gain curve (dB) from preamp_ac.dat."""
    cols = load(path, needed=("frequency",) + tuple(names))
    f = cols["frequency"]
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasureError(f"{path}: frequency is not positive and rising")
    return f, {n: cols[n] for n in names}


def f_3db(f, gain_db):
    """First frequency where the gain falls 3.01 dB (1/sqrt 2) below its value
    at the lowest frequency, by linear interpolation of the magnitude in
    frequency (as ngspice's `meas ... when g=a/sqrt(2) fall=1` reads it)."""
    f = np.asarray(f, float)
    mag = 10 ** (np.asarray(gain_db, float) / 20)
    level = mag[0] / np.sqrt(2)
    below = np.nonzero(mag < level)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("the gain never falls 3 dB inside the sweep")
    i = int(below[0])
    return float(f[i - 1] + (level - mag[i - 1]) / (mag[i] - mag[i - 1]) * (f[i] - f[i - 1]))


# ---------------------------------------------------------------- wake-up
def codes_after_edges(cols, vdd):
    """Rising clock edges and the code after each (D read just before the next edge)."""
    edges = crossings(cols["time"], cols["v(clk)"], vdd / 2, rising=True)
    if edges.size < 4:
        raise MeasureError(f"only {edges.size} clock edges")
    return edges[:-1], codes(cols, edges[1:] - 0.1e-9, vdd)


# ---------------------------------------------------------------- statistics
def mean_sigma(values):
    """Mean and sample standard deviation (n - 1); needs at least two finite values."""
    v = np.asarray(values, float)
    if v.size < 2 or not np.all(np.isfinite(v)):
        raise MeasureError(f"need at least two finite values, got {v.size}")
    return float(np.mean(v)), float(np.std(v, ddof=1))


# ---------------------------------------------------------------- model spectrum
def load_spectrum(path, fs=None):
    """freq_hz and dbfs from model_spectrum.csv: a header freq_hz,dbfs, then one
    row a bin, from 0 Hz rising in even steps (to fs/2 when fs is given)."""
    if not os.path.isfile(path):
        raise MeasureError(f"no spectrum file {path}")
    with open(path, newline="") as fh:
        rows = list(csv.reader(fh))
    if not rows or [c.strip().lower() for c in rows[0]] != ["freq_hz", "dbfs"]:
        raise MeasureError(f"{path}: header is not freq_hz,dbfs")
    try:
        data = np.array([[float(c) for c in r] for r in rows[1:] if r], float)
    except ValueError as e:
        raise MeasureError(f"{path}: not a number ({e})")
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 8:
        raise MeasureError(f"{path}: need at least 8 rows of two columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    f, db = data[:, 0], data[:, 1]
    step = np.diff(f)
    if f[0] != 0 or np.any(step <= 0) or np.max(np.abs(step - step.mean())) > 1e-6 * step.mean():
        raise MeasureError(f"{path}: bins do not start at 0 Hz and rise in even steps")
    if fs is not None and abs(f[-1] - fs / 2) > 0.5 * step.mean():
        raise MeasureError(f"{path}: last bin {f[-1]:.6g} Hz is not fs/2 = {fs / 2:.6g} Hz")
    return f, db
