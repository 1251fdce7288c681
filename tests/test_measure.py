"""Short tests of measure/: known answers, both orders where a worst is picked,
and missing or garbled input, which must fail."""
import os

import numpy as np
import pytest

from measure import adcwave, ramp_post, sine_post, transitions, wake_post
from measure.adcwave import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
FCLK = 250e6
T = 1 / FCLK


# ---------------------------------------------------------------- synthetic waves
def clock(t, t0=0.5e-9, edge=70e-12):
    """0/VDD clock with linear edges, rising at t0 + n T."""
    ph = np.mod(t - t0, T)
    v = np.where(ph < edge, ph / edge, np.where(ph < T / 2, 1.0,
                 np.where(ph < T / 2 + edge, 1 - (ph - T / 2) / edge, 0.0)))
    return VDD * np.where(t < t0, 0.0, v)


def bits_after(t, edges, values, delay=300e-12):
    """A logic wave that takes values[i] (0/1) delay after edges[i], 50 ps edges."""
    idx = np.searchsorted(edges + delay, t, side="right") - 1
    cur = np.where(idx >= 0, np.asarray(values)[np.clip(idx, 0, None)], 0)
    # soften each step into a 50 ps ramp (5 points of 10 ps)
    kernel = 5
    out = np.convolve(np.pad(cur.astype(float), (kernel // 2, kernel // 2), mode="edge"),
                      np.ones(kernel) / kernel, "valid")
    return VDD * out


def adc_cols(vin_of_t, ncycles, latency=2, code_fn=None, tstep=10e-12):
    """Waveforms of an ideal ADC: D after edge n+latency holds the code of edge n."""
    t = np.arange(0, 0.5e-9 + ncycles * T, tstep)
    clk = clock(t)
    edges = 0.5e-9 + 35e-12 + np.arange(ncycles) * T
    vin = vin_of_t(edges)
    code = transitions.ideal_code(vin) if code_fn is None else code_fn(vin)
    shown = np.concatenate([np.zeros(latency, int), code[:-latency]])
    vd = vin_of_t(t)
    cols = {"time": t, "v(clk)": clk, "v(vinps)": 1.1 + vd / 2, "v(vinns)": 1.1 - vd / 2}
    for b in range(3):
        cols[f"v(d{b})"] = bits_after(t, edges, (shown >> b) & 1)
    return cols, edges


# ---------------------------------------------------------------- reading files
def test_load_good_file():
    cols = adcwave.load(os.path.join(CASES, "wave_good.dat"), needed=("time", "v(a)"))
    assert cols["v(a)"][1] == pytest.approx(0.9)
    assert cols["v(b)"][2] == 0.0


@pytest.mark.parametrize("name", ["wave_garbled.dat", "wave_short_row.dat", "no_such_file.dat"])
def test_load_bad_files_fail(name):
    with pytest.raises(MeasureError):
        adcwave.load(os.path.join(CASES, name))


def test_load_missing_column_fails():
    with pytest.raises(MeasureError):
        adcwave.load(os.path.join(CASES, "wave_good.dat"), needed=("v(d0)",))


def test_env_missing_or_garbled(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasureError):
        adcwave.env_float("SIGNOFF_VDD")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8V")
    with pytest.raises(MeasureError):
        adcwave.env_float("SIGNOFF_VDD")


def test_crossings_rising_and_falling_differ():
    t = np.arange(0, 20e-9, 10e-12)
    c = clock(t)
    up = adcwave.crossings(t, c, VDD / 2, rising=True)
    dn = adcwave.crossings(t, c, VDD / 2, rising=False)
    assert up[0] == pytest.approx(0.535e-9, abs=1e-12)
    assert dn[0] == pytest.approx(0.5e-9 + 2e-9 + 35e-12, abs=1e-12)
    assert np.diff(up) == pytest.approx(np.full(up.size - 1, T), abs=1e-12)


def test_unknown_logic_level_fails():
    with pytest.raises(MeasureError):
        adcwave.logic([0.0, 0.9, 1.8], VDD)
    assert adcwave.logic([0.1, 1.7], VDD).tolist() == [0, 1]


# ---------------------------------------------------------------- transitions
def ramp_codes(levels, vin):
    return np.sum(vin[:, None] > np.asarray(levels)[None, :], axis=1)


def test_ramp_transitions_known_levels():
    true_err = np.array([0.02, -0.15, 0.0, 0.08, -0.05, 0.12, -0.01])
    levels = transitions.IDEAL + true_err * transitions.LSB
    vin = np.arange(-0.44, 0.44, 0.0021)
    got = transitions.transition_errors_lsb(transitions.ramp_transitions(vin, ramp_codes(levels, vin)))
    assert got == pytest.approx(true_err, abs=0.0105)      # half a step
    assert transitions.worst_abs(got) == pytest.approx(0.15, abs=0.011)


def test_ramp_missing_code_fails():
    levels = transitions.IDEAL.copy()
    levels[3] = levels[4]          # code 4 is never produced
    vin = np.arange(-0.44, 0.44, 0.0021)
    with pytest.raises(MeasureError):
        transitions.ramp_transitions(vin, ramp_codes(levels, vin))


def test_ramp_uneven_input_fails():
    vin = np.concatenate([np.arange(-0.44, 0, 0.0021), np.arange(0, 0.44, 0.004)])
    with pytest.raises(MeasureError):
        transitions.ramp_transitions(vin, ramp_codes(transitions.IDEAL, vin))


@pytest.mark.parametrize("errs,worst", [([0.1, -0.3, 0.2], 0.3), ([-0.3, 0.1, 0.2], 0.3),
                                        ([0.3, -0.1], 0.3), ([-0.1, 0.3], 0.3)])
def test_worst_abs_both_orders(errs, worst):
    assert transitions.worst_abs(errs) == pytest.approx(worst)


def test_big_errors_counts_only_beyond_one_lsb():
    vin = np.array([-0.35, -0.05, 0.05, 0.25, 0.35])
    ideal = transitions.ideal_code(vin)
    assert ideal.tolist() == [0, 3, 4, 6, 7]
    assert transitions.big_errors(vin, ideal) == 0
    assert transitions.big_errors(vin, ideal + np.array([0, 1, -1, 0, 0])) == 0
    assert transitions.big_errors(vin, ideal + np.array([0, 2, 0, -2, 0])) == 2


# ---------------------------------------------------------------- whole-ADC posts
def test_ramp_post_known_levels_and_bit_order():
    true_err = np.array([0.0, 0.2, 0.0, -0.1, 0.0, 0.0, 0.05])
    levels = transitions.IDEAL + true_err * transitions.LSB
    nset, nramp = ramp_post.NSET, ramp_post.NRAMP
    t0, t1 = 0.5e-9 + nset * T, 0.5e-9 + (nset + nramp) * T

    def vin(tt):
        return np.interp(tt, [0, t0, t1], [-0.44, -0.44, 0.44])
    cols, _ = adc_cols(vin, nset + nramp + 4, code_fn=lambda v: ramp_codes(levels, v))
    worst, errs = ramp_post.analyse(cols, VDD)
    half_step = 0.5 * 0.88 / nramp / transitions.LSB          # 0.016 LSB
    assert errs == pytest.approx(true_err, abs=half_step + 0.001)
    assert worst == pytest.approx(0.2, abs=half_step + 0.001)
    # D0 and D2 swapped must not read as the same converter
    swapped = dict(cols)
    swapped["v(d0)"], swapped["v(d2)"] = cols["v(d2)"], cols["v(d0)"]
    with pytest.raises(MeasureError):
        ramp_post.analyse(swapped, VDD)


def test_sine_post_ideal_and_one_error():
    fin = 31 / 64 * FCLK
    delay = 150e-12

    def vin(tt):
        return 0.4 * np.sin(2 * np.pi * fin * tt)
    ncyc = 16 + 64 + 3

    # an ADC that samples 150 ps after the pin's clock edge
    t_e = 0.5e-9 + 35e-12 + np.arange(ncyc) * T
    exact = transitions.ideal_code(vin(t_e + delay))
    cols, _ = adc_cols(vin, ncyc, code_fn=lambda v: exact)
    n, shift = sine_post.analyse(cols, VDD)
    assert n == 0
    assert shift == pytest.approx(delay, abs=40e-12)
    bad = exact.copy()
    bad[30] = (bad[30] + 3) % 8
    cols, _ = adc_cols(vin, ncyc, code_fn=lambda v: bad)
    n, _ = sine_post.analyse(cols, VDD)
    assert n == 1


# ---------------------------------------------------------------- wake-up
def wake_cols(segments, ncyc_pd=3, tstep=10e-12, vbn_tau=None):
    """Waveforms of a wake-up run with one PD release a segment.

    segments: [(offset, seq)], offset the release's time after a rising edge
    (s), seq the codes after edges 1, 2, ... of that release (then 4 to the
    end of its stretch, 12 edges in all). D changes 300 ps after each rising
    edge; the stretch ends (PD rises) 1 ns before its 13th edge; PD stays high
    ncyc_pd cycles before the next release. VBN: 0 in PD, after a release
    0.7 V x (1 - exp(-t / vbn_tau[i])). Returns cols and the release times."""
    per = 12 + ncyc_pd
    ncyc = 2 + per * len(segments) + 1
    t = np.arange(0, 0.5e-9 + ncyc * T, tstep)
    edges = 0.5e-9 + 35e-12 + np.arange(ncyc) * T
    shown = np.zeros(ncyc, int)
    pd = np.full(t.shape, VDD)
    vbn = np.zeros_like(t)
    rels = []
    for i, (off, seq) in enumerate(segments):
        n0 = 2 + i * per                   # the rising edge the release follows
        t_rel = edges[n0] + off
        first = n0 + 1                     # edge 1 of this release
        t_end = edges[first + 12] - 1e-9
        k_codes = (list(seq) + [4] * 12)[:12]
        shown[first:first + 12] = k_codes
        pd[(t >= t_rel) & (t < t_end)] = 0.0
        if vbn_tau is not None:
            on = (t >= t_rel) & (t < t_end)
            vbn[on] = 0.7 * (1 - np.exp(-(t[on] - t_rel) / vbn_tau[i]))
        rels.append(t_rel)
    cols = {"time": t, "v(clk)": clock(t), "v(pd)": pd, "v(xadc.vbn)": vbn}
    for b in range(3):
        cols[f"v(d{b})"] = bits_after(t, edges, (shown >> b) & 1)
    return cols, rels


@pytest.mark.parametrize("seq,expect", [([0, 0, 0, 4, 4, 4, 4, 4], 4),
                                        ([4, 0, 4, 4, 4, 4, 4, 4], 3),
                                        ([0, 4, 4, 4, 4, 4, 3, 4], 8),
                                        ([4, 4, 4, 4], 1)])
def test_wake_cycles(seq, expect):
    """Known answer, exact: reading D at the wrong edge, or counting the edge
    before the release, is off by one."""
    cols, rels = wake_cols([(T / 2, seq)])
    st = wake_post.stretches(cols, VDD)
    assert len(st) == 1
    assert wake_post.wake_cycles(cols, VDD, *st[0]) == expect


@pytest.mark.parametrize("off", [50e-12, 1e-9, 2.05e-9, T - 50e-12])
def test_wake_cycles_every_phase(off):
    """The count starts at the first rising edge after the release, whatever
    the phase, and the phase is read back."""
    cols, rels = wake_cols([(off, [0, 0, 4])])
    (t_rel, t_end), = wake_post.stretches(cols, VDD)
    assert wake_post.wake_cycles(cols, VDD, t_rel, t_end) == 3
    # the clock's 50% crossing is 35 ps after the edge's start
    assert wake_post.phase(cols, VDD, t_rel) == pytest.approx(off, abs=2e-12)


def multi(order):
    segs = {3: [0, 0, 4], 4: [0, 0, 0, 4], 6: [0, 0, 0, 3, 0, 4], 5: [0, 0, 0, 0, 4]}
    offs = [1e-9, 3e-9, T - 50e-12, 50e-12]
    return wake_cols([(o, segs[k]) for o, k in zip(offs, order)],
                     vbn_tau=[2e-9, 3e-9, 5e-9, 4e-9])


@pytest.mark.parametrize("order", [(6, 3, 4, 5), (3, 4, 5, 6), (5, 4, 3, 6), (4, 6, 3, 5)])
def test_wake_figures_worst_of_releases(order):
    """cycles is the worst release's count wherever it stands; each release's
    count and phase are printed in order."""
    cols, rels = multi(order)
    fig = dict(wake_post.figures(cols, VDD))
    assert fig["cycles"] == 6
    assert [fig[f"cycles_{i}"] for i in range(1, 5)] == list(order)
    assert [float(fig[f"phase_{i}_ns"]) for i in range(1, 5)] == pytest.approx(
        [1.0, 3.0, 3.95, 0.05], abs=0.005)
    # VBN: the slowest release (tau 5 ns) settles into 2% in 5 ln 50 = 19.6 ns
    assert float(fig["vbn_settle_ns"]) == pytest.approx(5 * np.log(50), abs=0.1)
    assert float(fig["vbn_pd_mv"]) == pytest.approx(0.0, abs=1e-6)


def test_wake_vbn_pd_level_is_the_highest():
    cols, rels = multi((3, 4, 5, 6))
    t = cols["time"]
    cols["v(xadc.vbn)"] = np.where((t > rels[2] - 1e-9) & (t < rels[2]), 0.05, cols["v(xadc.vbn)"])
    fig = dict(wake_post.figures(cols, VDD))
    assert float(fig["vbn_pd_mv"]) == pytest.approx(50.0, abs=0.01)


def test_wake_too_few_releases_fails():
    cols, _ = wake_cols([(1e-9, [0, 4]), (1e-9, [0, 4]), (1e-9, [0, 4])], vbn_tau=[2e-9] * 3)
    with pytest.raises(MeasureError):
        wake_post.figures(cols, VDD)


def test_wake_never_settles_fails():
    cols, _ = wake_cols([(1e-9, [0] * 11 + [3])])
    (t_rel, t_end), = wake_post.stretches(cols, VDD)
    with pytest.raises(MeasureError):
        wake_post.wake_cycles(cols, VDD, t_rel, t_end)


def test_wake_unknown_level_fails():
    cols, _ = wake_cols([(1e-9, [0, 4])])
    cols["v(d1)"] = np.full_like(cols["time"], 0.9)
    (t_rel, t_end), = wake_post.stretches(cols, VDD)
    with pytest.raises(MeasureError):
        wake_post.wake_cycles(cols, VDD, t_rel, t_end)


def test_settle_time_known():
    t = np.arange(0, 100e-9, 0.1e-9)
    v = 0.7 * (1 - np.exp(-np.clip(t - 10e-9, 0, None) / 5e-9))
    ts = wake_post.settle_time(t, v, 10e-9)
    assert ts == pytest.approx(5e-9 * np.log(50), abs=0.2e-9)      # 2% band: 19.6 ns
    # the same, judged on a stretch that ends before a later disturbance
    v2 = np.where(t > 80e-9, 0.0, v)
    assert wake_post.settle_time(t, v2, 10e-9, 79e-9) == pytest.approx(ts, abs=1e-12)


def test_settle_time_not_settled_fails():
    t = np.arange(0, 60e-9, 0.1e-9)
    v = 0.7 * (1 - np.exp(-t / 40e-9))
    with pytest.raises(MeasureError):
        wake_post.settle_time(t, v, 0.0)


@pytest.mark.parametrize("name", ["wake_garbled.dat", "wake_one_release.dat", "wake_no_vbn.dat"])
def test_wake_post_bad_input_fails(tmp_path, name):
    """The post, run on a garbled file, on too few releases, or on a file
    without VBN, exits non-zero and prints no figure."""
    import shutil
    import subprocess
    import sys
    shutil.copy(os.path.join(CASES, name), tmp_path / "wake.dat")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    r = subprocess.run([sys.executable, os.path.join(root, "measure", "wake_post.py")], env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert " = " not in r.stdout


@pytest.mark.parametrize("script", ["ramp_post.py", "sine_post.py", "wake_post.py"])
def test_post_without_its_waveform_fails(tmp_path, script):
    """A post run in a folder with no waveform exits non-zero and prints no figure."""
    import subprocess
    import sys
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    r = subprocess.run([sys.executable, os.path.join(root, "measure", script)], env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert " = " not in r.stdout


# ---------------------------------------------------------------- 4-bit mode
def adc4_cols(vin_of_t, ncycles, code_fn, latency=2, tstep=10e-12):
    """adc_cols with four bits: DL (the macro's D0) and the bench's D0..D2."""
    t = np.arange(0, 0.5e-9 + ncycles * T, tstep)
    edges = 0.5e-9 + 35e-12 + np.arange(ncycles) * T
    code = code_fn(vin_of_t(edges))
    shown = np.concatenate([np.zeros(latency, int), code[:-latency]])
    vd = vin_of_t(t)
    cols = {"time": t, "v(clk)": clock(t), "v(vinps)": 1.1 + vd / 2, "v(vinns)": 1.1 - vd / 2}
    for b, name in enumerate(adcwave.BITS4):
        cols[name] = bits_after(t, edges, (shown >> b) & 1)
    return cols


def test_ramp4_post_known_levels_and_bit_order():
    from measure import ramp4_post
    true_err = np.zeros(15)
    true_err[[0, 7, 14]] = [0.3, -0.2, -0.45]
    levels = transitions.IDEAL4 + true_err * transitions.LSB4
    nset, nramp = ramp4_post.NSET, ramp4_post.NRAMP
    t0, t1 = 0.5e-9 + nset * T, 0.5e-9 + (nset + nramp) * T

    def vin(tt):
        return np.interp(tt, [0, t0, t1], [-0.44, -0.44, 0.44])
    cols = adc4_cols(vin, nset + nramp + 4, lambda v: ramp_codes(levels, v))
    worst, errs = ramp4_post.analyse(cols, VDD)
    half_step = 0.5 * 0.88 / nramp / transitions.LSB4           # 0.044 LSB4
    assert errs == pytest.approx(true_err, abs=half_step + 0.001)
    assert worst == pytest.approx(0.45, abs=half_step + 0.001)
    # read with DL and D2 swapped: not the same converter
    swapped = dict(cols)
    swapped["v(dl)"], swapped["v(d2)"] = cols["v(d2)"], cols["v(dl)"]
    with pytest.raises(MeasureError):
        ramp4_post.analyse(swapped, VDD)
    # the 4-bit LSB is a needed column: a run without it fails on load
    assert "v(dl)" in ramp4_post.NEEDED
    with pytest.raises(MeasureError):
        adcwave.load(os.path.join(CASES, "wave_good.dat"), needed=ramp4_post.NEEDED)


def test_sine4_post_ideal_and_one_error():
    from measure import sine4_post
    fin = 31 / 64 * FCLK
    delay = 150e-12

    def vin(tt):
        return 0.4 * np.sin(2 * np.pi * fin * tt)
    ncyc = 16 + 64 + 3
    t_e = 0.5e-9 + 35e-12 + np.arange(ncyc) * T
    exact = transitions.ideal_code(vin(t_e + delay), transitions.IDEAL4)
    assert exact.max() == 15 and exact.min() == 0
    n, shift = sine4_post.analyse(adc4_cols(vin, ncyc, lambda v: exact), VDD)
    assert n == 0
    assert shift == pytest.approx(delay, abs=40e-12)
    bad = exact.copy()
    bad[30] = (bad[30] + 2) % 16          # 2 LSB4 off: a big error
    bad[40] = (bad[40] + 1) % 16 if bad[40] < 15 else 14   # 1 LSB4 off: not one
    n, _ = sine4_post.analyse(adc4_cols(vin, ncyc, lambda v: bad), VDD)
    assert n == 1
    # MSB-aligned: the bench's D0..D2 of an ideal 4-bit run are an ideal 3-bit code
    n3, _ = sine_post.analyse(adc4_cols(vin, ncyc, lambda v: exact), VDD)
    assert n3 == 0
    # bits read in the wrong order: many big errors
    n_rev, _ = sine_post.analyse(adc4_cols(vin, ncyc, lambda v: exact), VDD,
                                 names=tuple(reversed(adcwave.BITS4)), ideal=transitions.IDEAL4)
    assert n_rev > 5


def mode_cols(changes_at, delays, ncycles=60, tstep=10e-12):
    """MODE4 toggling at changes_at (first a rise); after change i the code
    turns to the new mode's at the delays[i]-th rising edge after it."""
    from measure import mode_post
    t = np.arange(0, 0.5e-9 + ncycles * T, tstep)
    edges = 0.5e-9 + 35e-12 + np.arange(ncycles) * T
    m4 = np.zeros_like(t)
    code_at_edge = np.full(ncycles, mode_post.CODE3)
    for i, tc in enumerate(changes_at):
        level = 1.0 if i % 2 == 0 else 0.0
        m4 = np.where(t >= tc, level, m4)
        after = np.nonzero(edges > tc)[0]
        k = after[delays[i] - 1]              # the code after this edge is the new one
        code_at_edge[k:] = mode_post.CODE4 if level else mode_post.CODE3
    cols = {"time": t, "v(clk)": clock(t), "v(mode4)": VDD * m4}
    for b, name in enumerate(adcwave.BITS4):
        cols[name] = bits_after(t, edges, (code_at_edge >> b) & 1)
    return cols


@pytest.mark.parametrize("delays,worst", [([4, 3, 4, 2, 3, 4], 4), ([2, 5, 3, 3, 3, 3], 5),
                                          ([3, 3, 3, 3, 3, 6], 6)])
def test_mode_post_counts_and_worst(delays, worst):
    from measure import mode_post
    chg = [8.485e-9 + 28e-9 * i for i in range(6)]
    figs = dict(mode_post.figures(mode_cols(chg, delays), VDD))
    assert figs["mode_cycles"] == worst
    assert [figs[f"mode_cycles_{i + 1}"] for i in range(6)] == delays


def test_mode_post_too_few_changes_and_missing_column():
    from measure import mode_post
    cols = mode_cols([8.485e-9 + 28e-9 * i for i in range(4)], [3, 3, 3, 3])
    with pytest.raises(MeasureError):
        mode_post.figures(cols, VDD)
    with pytest.raises(MeasureError):
        adcwave.load(os.path.join(CASES, "wave_good.dat"), needed=mode_post.NEEDED)
