"""Short tests of measure/: known answers, both orders where a worst is picked,
and missing or garbled input, which must fail."""
import os

import numpy as np
import pytest

from measure import adcwave, offset_post, ramp_post, sine_post, transitions, wake_post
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


# ---------------------------------------------------------------- offset
def comparator(vin, vos, hyst):
    """Decisions of a comparator with offset vos and hysteresis +-hyst/2 (state kept)."""
    q, out = 0, []
    for v in vin:
        if q == 0 and v > vos + hyst / 2:
            q = 1
        elif q == 1 and v < vos - hyst / 2:
            q = 0
        out.append(q)
    return np.array(out)


def test_offset_keeps_sign_of_known_draws():
    rng = np.random.default_rng(7)
    true = rng.normal(0.0, 0.008, 30)
    up = np.arange(-0.049, 0.0495, 0.001)
    vin = np.concatenate([up, up[::-1][1:]]) + 0.3
    got = np.array([transitions.offset(vin, comparator(vin, 0.3 + v, 0.004), 0.3) for v in true])
    assert got == pytest.approx(true, abs=0.0006)
    assert np.std(got, ddof=1) == pytest.approx(np.std(true, ddof=1), rel=0.05)
    # a folded result (magnitudes) would have a mean near +0.8 sigma; the signed one stays near 0
    assert abs(np.mean(got) - np.mean(true)) < 0.0005
    assert np.sum(got < 0) == np.sum(true < 0)


def test_offset_no_trip_fails():
    up = np.arange(-0.049, 0.0495, 0.001)
    vin = np.concatenate([up, up[::-1][1:]])
    with pytest.raises(MeasureError):
        transitions.offset(vin, np.zeros(vin.size, int), 0.0)


def test_offset_post_end_to_end_sign():
    """The whole post on synthetic waves: vos of -7 mV stays -7, +5 mV stays +5."""
    ncyc = 200
    t = np.arange(0, 0.5e-9 + ncyc * T + 1e-9, 10e-12)
    edges = 0.5e-9 + 35e-12 + np.arange(ncyc + 1) * T
    ta, tb, tc = 0.5e-9 + 2 * T, 0.5e-9 + 101 * T, 0.5e-9 + 200 * T

    def tri(c, tt):
        return np.interp(tt, [0, ta, tb, tc], [c - 0.049, c - 0.049, c + 0.049, c - 0.049])
    cols = {"time": t, "v(clk)": clock(t)}
    thr3 = 0.2977
    for name, c, vos in (("3", 0.3, -0.007), ("0", 0.0, 0.005)):
        vd = tri(c, t)
        cols[f"v(ip{name}s)"] = 1.1 + vd / 2
        cols[f"v(in{name}s)"] = 1.1 - vd / 2
        thr = thr3 if name == "3" else 0.0
        q = comparator(tri(c, edges), thr + vos, 0.002)
        cols[f"v(q{name})"] = bits_after(t, edges, q, delay=500e-12)
    cols["v(t7)"] = np.full_like(t, 1.1 + thr3 / 2)
    cols["v(t1)"] = np.full_like(t, 1.1 - thr3 / 2)
    vos3, vos0 = offset_post.analyse(cols, VDD)
    assert vos3 == pytest.approx(-0.007, abs=0.0006)
    assert vos0 == pytest.approx(0.005, abs=0.0006)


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


@pytest.mark.parametrize("seq,expect", [([0, 0, 0, 4, 4, 4, 4, 4], 4),
                                        ([4, 0, 4, 4, 4, 4, 4, 4], 3),
                                        ([0, 4, 4, 4, 4, 4, 3, 4], 8)])
def test_wake_cycles(seq, expect):
    ncyc = 30
    t = np.arange(0, 0.5e-9 + ncyc * T, 10e-12)
    edges = 0.5e-9 + 35e-12 + np.arange(ncyc) * T
    rel_edge = 10                        # release between edges 9 and 10
    t_rel = edges[rel_edge] - T / 2
    shown = np.zeros(ncyc, int)
    k_codes = seq + [4] * (ncyc - rel_edge - len(seq))
    shown[rel_edge:] = k_codes[: ncyc - rel_edge]   # code after edge k = value taken at that edge
    cols = {"time": t, "v(clk)": clock(t), "v(pd)": np.where(t < t_rel, VDD, 0.0)}
    for b in range(3):
        cols[f"v(d{b})"] = bits_after(t, edges, (shown >> b) & 1)
    k, _ = wake_post.wake_cycles(cols, VDD)
    assert k == expect


def test_wake_never_settles_fails():
    ncyc = 20
    t = np.arange(0, 0.5e-9 + ncyc * T, 10e-12)
    edges = 0.5e-9 + 35e-12 + np.arange(ncyc) * T
    cols = {"time": t, "v(clk)": clock(t), "v(pd)": np.where(t < edges[5] - 2e-9, VDD, 0.0)}
    for b in range(3):
        cols[f"v(d{b})"] = np.zeros_like(t)
    with pytest.raises(MeasureError):
        wake_post.wake_cycles(cols, VDD)


def test_settle_time_known():
    t = np.arange(0, 100e-9, 0.1e-9)
    v = 0.7 * (1 - np.exp(-np.clip(t - 10e-9, 0, None) / 5e-9))
    ts = wake_post.settle_time(t, v, 10e-9)
    assert ts == pytest.approx(5e-9 * np.log(50), abs=0.2e-9)      # 2% band: 19.6 ns


@pytest.mark.parametrize("script", ["ramp_post.py", "sine_post.py", "wake_post.py", "offset_post.py"])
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
