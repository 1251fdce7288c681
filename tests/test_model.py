"""Short tests of the model's measurement code (measure/spectrum.py,
measure/model_post.py) and of the model itself in Icarus: known answers,
both orders where a worst is picked, and missing or garbled input."""
import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from measure import model_post as mp
from measure import spectrum, transitions
from measure.adcwave import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
N, M = 1024, 491


# ---------------------------------------------------------------- ENOB, spectrum
def quantised_sine(amp, phase=0.1):
    n = np.arange(N)
    return transitions.ideal_code(amp * np.sin(2 * np.pi * M * n / N + phase))


def test_enob_ideal_3bit_full_scale():
    """An ideal 3-bit quantiser on a full-scale coherent sine: ENOB near the
    textbook 3 bits (2.95 with a 3-bit quantiser's coarse noise)."""
    e = spectrum.enob(spectrum.sinad_db(quantised_sine(0.4), M))
    assert e == pytest.approx(3.0, abs=0.1)


def test_enob_half_scale_loses_a_bit():
    """Half the amplitude: one bit less (catches a factor of 2 in power or amplitude)."""
    e = spectrum.enob(spectrum.sinad_db(quantised_sine(0.2), M))
    assert e == pytest.approx(1.92, abs=0.1)


def test_spectrum_rows_and_full_scale():
    rows = spectrum.spectrum_dbfs(quantised_sine(0.4), M, 250e6)
    assert len(rows) == N // 2 + 1
    assert rows[0][0] == 0 and rows[-1][0] == pytest.approx(125e6)
    f, db = zip(*rows)
    assert int(np.argmax(db[1:])) + 1 == M
    assert db[M] == pytest.approx(0.0, abs=0.5)          # full scale is 0 dBFS
    assert db[0] < -40                                   # no offset about mid-scale
    shifted = spectrum.spectrum_dbfs(np.minimum(quantised_sine(0.4) + 1, 7), M, 250e6)
    assert shifted[0][1] > -20                           # a code of offset shows in bin 0


def test_enob_one_wrong_code_costs():
    c = quantised_sine(0.4)
    good = spectrum.sinad_db(c, M)
    c[100] = (c[100] + 4) % 8
    assert spectrum.sinad_db(c, M) < good - 0.5


@pytest.mark.parametrize("codes,m", [(np.zeros(1000, int), M),         # wrong length
                                     (quantised_sine(0.4), 512),       # not coherent (shares a factor)
                                     (quantised_sine(0.4) + 0.5, M),   # not integers
                                     (quantised_sine(0.4) + 1, M)])    # code 8
def test_spectrum_bad_records_fail(codes, m):
    with pytest.raises(MeasureError):
        spectrum.sinad_db(codes, m) if len(codes) == N else spectrum._record(codes, N, m)


# ---------------------------------------------------------------- parameters
def test_pole_pair_known_answers():
    # two equal real poles at fp: f3 = fp sqrt(sqrt(2) - 1), lag 2 atan(sqrt(sqrt(2) - 1))
    fp = 1e9
    x = math.sqrt(math.sqrt(2) - 1)
    f0, q = mp.pole_pair(fp * x, math.degrees(2 * math.atan(x)))
    assert f0 == pytest.approx(fp, rel=1e-6) and q == pytest.approx(0.5, rel=1e-6)
    # Butterworth: f3 = f0, lag 90 degrees, Q = 1/sqrt(2), no peaking
    f0, q = mp.pole_pair(700e6, 90.0)
    assert f0 == pytest.approx(700e6) and q == pytest.approx(1 / math.sqrt(2))
    assert mp.peaking_db(q) == pytest.approx(0.0, abs=1e-9)
    # a single pole (45 degrees) is reported as Q = 0
    assert mp.pole_pair(500e6, 45.0) == (500e6, 0.0)
    assert mp.peaking_db(1.0) == pytest.approx(1.249, abs=0.01)


def test_ladder_taps_order_and_sign():
    t = mp.ladder_taps(0.099, 0.198, 0.297)
    assert t.tolist() == [-0.297, -0.198, -0.099, 0.0, 0.099, 0.198, 0.297]
    with pytest.raises(MeasureError):
        mp.ladder_taps(0.198, 0.099, 0.297)        # d1 and d2 swapped


def test_regeneration_tau():
    assert mp.regeneration_tau(0.30, 0.30 + 0.02 * math.log(10)) == pytest.approx(0.02)
    with pytest.raises(MeasureError):
        mp.regeneration_tau(0.35, 0.30)             # 0.5 mV faster than 5 mV: edges swapped


def test_figures_garbled_fails():
    with open(os.path.join(CASES, "trip_log_failed.txt")) as f:
        text = f.read()
    with pytest.raises(MeasureError):
        mp.figures(text)
    figs = mp.figures("a = 1\nb = 2.5\na = 3\n")
    assert mp.last(figs, "a") == 3
    with pytest.raises(MeasureError):
        mp.last(figs, "c")


# ---------------------------------------------------------------- variants: cells, noise, sigma
def test_slice_cells_of_the_trip_deck():
    with open(os.path.join(ROOT, "benches/model/slice_trip.sp")) as f:
        cells = mp.slice_cells(f.read())
    assert cells == ["slice", "slice_k2", "slice_k1", "slice_k0", "slice_k1", "slice_k2", "slice"]


def test_slice_cells_bad_decks_fail():
    with open(os.path.join(CASES, "slice_deck_unpaired.txt")) as f:
        text = f.read()
    with pytest.raises(MeasureError):
        mp.slice_cells(text)                               # slices 2 and 6 differ
    lines = [l for l in text.splitlines() if not l.lower().startswith("xs6")]
    with pytest.raises(MeasureError):
        mp.slice_cells("\n".join(lines))                  # slice 6 missing
    with pytest.raises(MeasureError):
        mp.slice_cells(text.replace("xs6", "xs2"))         # slice 2 twice


@pytest.mark.parametrize("tot", [[0.52, 0.57, 0.67, 0.62], [0.67, 0.62, 0.57, 0.52]])
def test_slice_noise_by_k(tot):
    """Slice j takes tot(|j - 4|); vn_mv is the worst, wherever it stands."""
    log = "".join(f"tot{k}_mv = {v}\n" for k, v in enumerate(tot)) + f"vn_mv = {max(tot)}\n"
    vn = mp.slice_noise(mp.figures(log))
    want = [tot[3], tot[2], tot[1], tot[0], tot[1], tot[2], tot[3]]
    assert vn == pytest.approx(np.array(want) * 1e-3, rel=1e-9)


@pytest.mark.parametrize("name", ["noise_log_no_tot2.txt", "noise_log_worst_wrong.txt"])
def test_slice_noise_bad_logs_fail(name):
    with open(os.path.join(CASES, name)) as f:
        text = f.read()
    with pytest.raises(MeasureError):
        mp.slice_noise(mp.figures(text))


CELLS = ["slice", "slice_k2", "slice_k1", "slice_k1", "slice_k1", "slice_k2", "slice"]


@pytest.mark.parametrize("s_out,s_k2,s_k01", [(8e-3, 4e-3, 2e-3), (2e-3, 4e-3, 8e-3)])
def test_variant_sigmas_known(s_out, s_k2, s_k01):
    """Draws of +-s on each variant's slices: each variant's sigma is its own
    (a factor of 2 apart, either order), and each slice carries its variant's."""
    rows = 10
    sign = np.where(np.arange(rows) % 2 == 0, 1.0, -1.0)[:, None]
    scale = np.array([s_out, s_k2, s_k01, s_k01, s_k01, s_k2, s_out])
    by_cell, per_slice = mp.variant_sigmas(sign * scale, CELLS)
    n = 2 * rows
    f = math.sqrt(n / (n - 1))                              # ddof = 1 on +-s
    assert by_cell["slice"][0] == pytest.approx(s_out * f) and by_cell["slice"][1] == n
    assert by_cell["slice_k2"][0] == pytest.approx(s_k2 * f) and by_cell["slice_k2"][1] == n
    k01 = 3 * rows
    assert by_cell["slice_k1"][0] == pytest.approx(s_k01 * math.sqrt(k01 / (k01 - 1)))
    assert by_cell["slice_k1"][1] == k01
    assert per_slice == pytest.approx(np.array([by_cell[c][0] for c in CELLS]))


def test_variant_sigmas_bad_input_fails():
    good = np.ones((5, 7)) * np.arange(5)[:, None] * 1e-3
    with pytest.raises(MeasureError):
        mp.variant_sigmas(good[:, :6], CELLS)               # a slice missing
    bad = good.copy()
    bad[2, 3] = np.nan
    with pytest.raises(MeasureError):
        mp.variant_sigmas(bad, CELLS)                       # a failed draw
    with pytest.raises(MeasureError):
        mp.variant_sigmas(good[:1], CELLS)                  # one sample: two draws of the outer variant


def test_write_params_one_a_slice(tmp_path):
    p = {"fclk": 250e6, "tclk_ns": 0.6, "tbias_ns": 10.0, "tap": np.linspace(-0.3, 0.3, 7),
         "vos": np.zeros(7), "gain": np.full(7, 6.0), "f0": np.full(7, 1e9), "qp": np.full(7, 0.5),
         "tdec5_ns": np.full(7, 0.3), "tau_ns": np.full(7, 0.02),
         "vn": np.array([7, 6, 5, 4, 5, 6, 7]) * 1e-4, "vos_sigma": np.array([8, 7, 6, 6, 6, 7, 8]) * 1e-3}
    path = str(tmp_path / "p.svh")
    mp.write_params(path, p, ["test"])
    with open(path) as f:
        defs = {w[1]: float(w[2]) for w in (l.split() for l in f) if w[0] == "`define"}
    assert defs["BK_VN1"] == pytest.approx(7e-4) and defs["BK_VN4"] == pytest.approx(4e-4)
    assert defs["BK_VOS_SIGMA7"] == pytest.approx(8e-3) and defs["BK_VOS_SIGMA3"] == pytest.approx(6e-3)
    p["vn"] = 0.7e-3                                        # one figure for all: refused
    with pytest.raises(MeasureError):
        mp.write_params(path, p, ["test"])


# ---------------------------------------------------------------- rows, dev, wake
@pytest.mark.parametrize("a,b,worst", [([0, 0, 0.02, 0, 0, 0, -0.05], [0, 0, 0, 0, 0, 0, 0], 0.5),
                                       ([0, 0, 0, 0, 0, 0, 0], [0, 0, 0.02, 0, 0, 0, -0.05], 0.5),
                                       ([-0.05, 0, 0, 0, 0, 0, 0.02], [0] * 7, 0.5),
                                       ([0.03, 0, 0, 0, 0, 0, -0.01], [0] * 7, 0.3)])
def test_dev_lsb_worst_both_orders(a, b, worst):
    assert mp.dev_lsb(np.array(a) + transitions.IDEAL, np.array(b) + transitions.IDEAL) == pytest.approx(worst)


def test_dev_lsb_needs_seven():
    with pytest.raises(MeasureError):
        mp.dev_lsb(transitions.IDEAL[:6], transitions.IDEAL)


@pytest.mark.parametrize("name", ["rows_garbled.txt", "rows_skipped_edge.txt", "no_such_rows.txt"])
def test_read_rows_bad_files_fail(name):
    with pytest.raises(MeasureError):
        mp.read_rows(os.path.join(CASES, name))


def synthetic_rows(codes_after, pd=None, bits=3):
    """Rows whose code before edge n is codes_after[n] (D = 2 x code in 3-bit
    mode, MSB-aligned; D = code in 4-bit mode)."""
    n = len(codes_after)
    c = np.asarray(codes_after)
    d = np.where(c >= 0, 2 * c, -1) if bits == 3 else c
    return {"n": np.arange(n), "t_ns": 0.535 + 4 * np.arange(n), "vin": np.arange(n) * 0.01,
            "pd": np.zeros(n, int) if pd is None else np.asarray(pd),
            "m4": np.full(n, 1 if bits == 4 else 0), "d": d}


def test_sampled_codes_latency():
    """Sample n's code is D before edge n + 3: reading one edge early or late differs."""
    d = np.array([-1, -1, -1, 0, 1, 2, 3, 4, 5, 6, 7, 7])
    vin, code = mp.sampled_codes(synthetic_rows(d), 0, 8)
    assert code.tolist() == [0, 1, 2, 3, 4, 5, 6, 7]
    assert vin[0] == 0.0 and vin[7] == pytest.approx(0.07)
    with pytest.raises(MeasureError):
        mp.sampled_codes(synthetic_rows(d), 0, 10)     # runs past the record


@pytest.mark.parametrize("seq,expect", [([0, 0, 0, 4, 4, 4, 4, 4], 4), ([4, 0, 4, 4, 4, 4, 4, 4], 3),
                                        ([4, 4, 4, 4, 4, 4], 1)])
def test_wake_cycles_known(seq, expect):
    # edges 0..2 in PD (D 0), release between edges 2 and 3: edge 3 is edge 1 after it
    d = [0, 0, 0, 0] + seq
    pd = [1, 1, 1] + [0] * (len(d) - 3)
    assert mp.wake_cycles(synthetic_rows(d, pd), 4) == expect


def test_wake_never_settles_fails():
    d = [0, 0, 0, 0, 0, 0, 0, 4, 3]
    with pytest.raises(MeasureError):
        mp.wake_cycles(synthetic_rows(d, [1, 1, 1] + [0] * 6), 4)


# ---------------------------------------------------------------- the model in Icarus
def run_model(tmp_path, params_dir, args):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is missing: the model test cannot run")
    vvp = str(tmp_path / "m.vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", params_dir, "-o", vvp,
                    "-s", "bukflash_model_tb", os.path.join(ROOT, "model/bukflash_model.sv"),
                    os.path.join(ROOT, "rtl/encoder.sv"), os.path.join(ROOT, "model/bukflash_model_tb.sv")],
                   check=True)
    out = str(tmp_path / "rows.txt")
    subprocess.run(["vvp", "-n", vvp, f"+out={out}"] + args, check=True, capture_output=True)
    return mp.read_rows(out)


def test_model_ramp_offset_moves_its_transition(tmp_path):
    """tests/cases/model: ideal taps, +25 mV offset on slice 3 alone. On
    a ramp of 3.14 mV a sample (finer than adc_ramp's 4.4) transition 3 (code 2
    to 3, -100 mV) moves by +0.25 LSB and the others stay, within half a step;
    a swapped threshold sign or tap order, or a wrong latency, lands elsewhere."""
    rows = run_model(tmp_path, CASES, ["+mode=ramp", "+vd0=-0.44", "+vd1=0.44", "+nset=12",
                                       "+nramp=280", "+ntail=4"])
    err = transitions.transition_errors_lsb(mp.ramp_levels(rows, 12, 280))
    want = np.array([0, 0, 0.25, 0, 0, 0, 0])
    assert err == pytest.approx(want, abs=0.0157 + 0.002)


def test_model_missing_params_fails(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is missing")
    r = subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(tmp_path / "m.vvp"),
                        "-s", "bukflash_model_tb", os.path.join(ROOT, "model/bukflash_model.sv"),
                        os.path.join(ROOT, "rtl/encoder.sv"), os.path.join(ROOT, "model/bukflash_model_tb.sv")],
                       capture_output=True)
    assert r.returncode != 0


def test_model_power_down_and_wake(tmp_path):
    """D is 0 while PD is high; after the release the bias settles in BK_TBIAS
    (10 ns) and the encoder adds its synchroniser and two cycles of latency."""
    rows = run_model(tmp_path, CASES, ["+mode=wake", "+vd0=0.05", "+ncyc=20"])
    inpd = (rows["pd"] == 1) & (rows["d"] >= 0)
    assert np.all(rows["d"][inpd] == 0)
    assert mp.wake_cycles(rows, 4) == 5


def params_with(tmp_path, name, changes):
    """A copy of tests/cases/model's parameters with some macros changed."""
    with open(os.path.join(CASES, "bukflash_params.svh")) as f:
        text = f.read()
    for key, val in changes.items():
        text, n = re.subn(rf"(?m)^`define {key} \S+$", f"`define {key} {val}", text)
        assert n == 1, key
    d = tmp_path / name
    d.mkdir()
    (d / "bukflash_params.svh").write_text(text)
    return str(d)


def test_model_sigma_is_per_slice(tmp_path):
    """A mismatch sigma on slice 5 alone moves transition 5 by its draw and no
    other (slice 3 keeps the case's +25 mV); twice the sigma moves it twice as
    far. 1 mV a sample (0.01 LSB); moves against the run without mismatch."""
    args = ["+mode=ramp", "+vd0=-0.44", "+vd1=0.44", "+nset=12", "+nramp=880", "+ntail=4"]
    errs = []
    for sg in (0.0, 0.04, 0.08):
        d = params_with(tmp_path, f"s{sg}", {"BK_VOS_SIGMA5": sg})
        rows = run_model(tmp_path, d, args)
        errs.append(transitions.transition_errors_lsb(mp.ramp_levels(rows, 12, 880)))
    move = [e - errs[0] for e in errs[1:]]
    for m in move:
        assert np.delete(m, 4) == pytest.approx(np.zeros(6), abs=1e-9)
    assert errs[0][2] - errs[0][0] == pytest.approx(0.25, abs=0.011)
    assert abs(move[0][4]) > 0.05                       # the fixed draw is not near zero
    assert move[1][4] == pytest.approx(2 * move[0][4], abs=0.021)


@pytest.mark.parametrize("rel,expect", [(1.0, 5), (3.0, 6), (3.95, 6), (0.05, 5)])
def test_model_wake_at_adc_wake_phases(tmp_path, rel, expect):
    """The release phase counts: with BK_TBIAS 10 ns, a release 1 ns or 50 ps
    after a rising edge is ready (10 ns on) before the third edge after that
    one (12 ns), a release 3 or 3.95 ns after it only before the fourth."""
    rows = run_model(tmp_path, CASES, ["+mode=wake", "+vd0=0.05", "+ncyc=20", f"+rel={rel}"])
    assert mp.wake_cycles(rows, 4) == expect


def test_model_wake_release_outside_a_period_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        run_model(tmp_path, CASES, ["+mode=wake", "+vd0=0.05", "+ncyc=20", "+rel=4.5"])


CELLS4 = ["slice", "slice_k2", "slice_k1", "slice_k0", "slice_k1", "slice_k2", "slice"]


@pytest.mark.parametrize("s_k1,s_k0", [(2e-3, 6e-3), (6e-3, 2e-3)])
def test_variant_sigmas_pooled(s_k1, s_k0):
    """slice_k0 shares slice_k1's devices: with `same` both take the pooled
    sigma of their three slices; without it each keeps its own."""
    rows = 10
    sign = np.where(np.arange(rows) % 2 == 0, 1.0, -1.0)[:, None]
    scale = np.array([4e-3, 4e-3, s_k1, s_k0, s_k1, 4e-3, 4e-3])
    d = sign * scale
    alone, _ = mp.variant_sigmas(d, CELLS4)
    assert alone["slice_k0"][1] == rows and alone["slice_k1"][1] == 2 * rows
    assert alone["slice_k0"][0] == pytest.approx(s_k0 * math.sqrt(rows / (rows - 1)))
    pooled, per_slice = mp.variant_sigmas(d, CELLS4, {"slice_k0": "slice_k1"})
    v = d[:, [2, 3, 4]].ravel()
    want = float(np.std(v, ddof=1))
    assert pooled["slice_k0"] == pooled["slice_k1"] == (pytest.approx(want), 3 * rows)
    assert per_slice[3] == pytest.approx(want) and per_slice[2] == pytest.approx(want)
    assert pooled["slice"][0] == pytest.approx(alone["slice"][0])


# ---------------------------------------------------------------- the 4-bit mode
CASES4 = os.path.join(CASES, "mode4")


def quantised_sine4(amp, phase=0.1):
    n = np.arange(N)
    return transitions.ideal_code(amp * np.sin(2 * np.pi * M * n / N + phase), transitions.IDEAL4)


def test_enob_ideal_4bit_full_scale():
    """An ideal 4-bit quantiser on a full-scale sine: ENOB near 4 (3.95 with
    its coarse noise); half scale loses one bit; read as 3-bit codes it fails."""
    c = quantised_sine4(0.4)
    assert c.max() == 15 and c.min() == 0
    assert spectrum.enob(spectrum.sinad_db(c, M, 16)) == pytest.approx(3.95, abs=0.06)
    assert spectrum.enob(spectrum.sinad_db(quantised_sine4(0.2), M, 16)) == pytest.approx(2.95, abs=0.1)
    with pytest.raises(MeasureError):
        spectrum.sinad_db(c, M)                             # codes above 7 in a 3-bit record
    with pytest.raises(MeasureError):
        spectrum.sinad_db(np.minimum(c + 1, 16), M, 16)      # code 16
    with pytest.raises(MeasureError):
        spectrum.sinad_db(c, M, 32)                         # no 5-bit mode
    rows = spectrum.spectrum_dbfs(c, M, 250e6, 16)
    assert rows[M][1] == pytest.approx(0.0, abs=0.5)        # full scale is 0 dBFS: 8 codes peak


def test_mode_codes_3bit_and_4bit():
    """3-bit mode: the code is D[3:1] (D = 2 x code); 4-bit mode: D itself."""
    r3 = synthetic_rows([0, 1, 5, 7, -1])
    assert mp.mode_codes(r3, np.arange(5)).tolist() == [0, 1, 5, 7, -1]
    r4 = synthetic_rows([0, 1, 9, 15], bits=4)
    assert mp.mode_codes(r4, np.arange(4), 4).tolist() == [0, 1, 9, 15]
    with pytest.raises(MeasureError):
        mp.mode_codes(r4, np.arange(4), 3)                  # MODE4 high read as 3-bit
    with pytest.raises(MeasureError):
        mp.mode_codes(r3, np.arange(4), 4)                  # MODE4 low read as 4-bit
    with pytest.raises(MeasureError):
        mp.mode_codes(r3, np.arange(4), 2)


@pytest.mark.parametrize("name", ["rows_d0_in_3bit.txt", "rows_code16.txt"])
def test_rows_bad_codes_fail(name):
    """D0 = 1 in 3-bit mode (a bit out of place), or D = 16."""
    with pytest.raises(MeasureError):
        rows = mp.read_rows(os.path.join(CASES, name))
        mp.sampled_codes(rows, 0, 2, bits=3 if "3bit" in name else 4)


@pytest.mark.parametrize("a,b,worst", [([0.04, -0.1], [0, 0], 2.0), ([0, 0], [0.04, -0.1], 2.0),
                                       ([-0.1, 0.04], [0, 0], 2.0), ([0.02, 0], [0, 0.01], 0.4)])
def test_dev_lsb4_worst_both_orders(a, b, worst):
    """In LSB4 (50 mV): 0.1 V is 2 LSB4, not 1 LSB (catches a factor of 2)."""
    ma = transitions.IDEAL4.copy()
    mb = transitions.IDEAL4.copy()
    ma[[0, 14]] += a
    mb[[0, 14]] += b
    assert mp.dev_lsb(ma, mb, bits=4) == pytest.approx(worst)
    with pytest.raises(MeasureError):
        mp.dev_lsb(transitions.IDEAL, transitions.IDEAL, bits=4)   # seven levels for 4 bits


def test_search_centres_places():
    taps = mp.ladder_taps(0.099, 0.198, 0.297)
    c = mp.search_centres(taps, 0.297)
    assert c[[1, 3, 5, 7, 9, 11, 13]] == pytest.approx(taps)          # slices on T[2m]
    assert c[2] == pytest.approx((-0.297 - 0.198) / 2)                  # latch 1 on T3
    assert c[12] == pytest.approx((0.198 + 0.297) / 2)                  # latch 6 on T13
    assert c[0] == pytest.approx(-0.3465) and c[14] == pytest.approx(0.3465)   # ends: 7/6 of d3
    with pytest.raises(MeasureError):
        mp.search_centres(taps[:6], 0.297)


@pytest.mark.parametrize("ga,gb", [(6.0, 12.0), (12.0, 6.0)])
def test_interp_offsets_known(ga, gb):
    """The sum of two preamps of gains ga, gb crosses zero at their gain-
    weighted mean: a latch tripping there has no offset of its own; one
    2 mV higher, +2 mV. Unequal gains in both orders."""
    trip = np.array([(j - 8) * 0.05 for j in range(1, 16)])
    gain = np.full(15, 6.0)
    gain[3], gain[5] = ga, gb                 # slices 2 and 3 (T4, T6)
    for m in range(1, 7):                     # every latch at its two slices' weighted mean
        a, b = 2 * m - 1, 2 * m + 1
        trip[2 * m] = (gain[a] * trip[a] + gain[b] * trip[b]) / (gain[a] + gain[b])
    assert trip[4] == pytest.approx(-0.2 + 0.1 * gb / (ga + gb))
    trip[4] += 0.002                          # latch 2 (T5) 2 mV above it
    vos = mp.interp_offsets(trip, gain)
    assert vos[1] == pytest.approx(0.002, abs=1e-12)
    assert np.delete(vos, 1) == pytest.approx(np.zeros(5), abs=1e-12)
    swapped = trip.copy()
    swapped[[4, 6]] = swapped[[6, 4]]         # latches 2 and 3 read in each other's place
    with pytest.raises(MeasureError):
        mp.interp_offsets(swapped, gain)
    nogain = gain.copy()
    nogain[5] = np.nan
    with pytest.raises(MeasureError):
        mp.interp_offsets(trip, nogain)


def test_interp_and_end_noise_known():
    """Two preamps of equal gain and noise v: v / sqrt(2); the latch's own sa
    alone: sa / G (its halves take the mean of the two outputs). An end
    slice: its preamp and sa / G in quadrature."""
    g = np.full(7, 6.0)
    vn = np.full(7, 0.7e-3)
    assert mp.interp_noise(vn, g, 0.0) == pytest.approx(np.full(6, 0.7e-3 / math.sqrt(2)))
    assert mp.interp_noise(np.zeros(7), g, 0.8e-3) == pytest.approx(np.full(6, 0.8e-3 / 6.0))
    g2 = g.copy()
    g2[1] = 12.0                              # slice 2 twice the gain: latches 1 and 2 weigh it 2:1
    v2 = np.zeros(7)
    v2[1] = 0.9e-3
    n = mp.interp_noise(v2, g2, 0.0)
    assert n[0] == pytest.approx(12 * 0.9e-3 / 18) and n[1] == pytest.approx(12 * 0.9e-3 / 18)
    assert n[2] == 0.0
    assert mp.end_noise(1.2e-3, 4.0, 0.8e-3) == pytest.approx(math.hypot(1.2e-3, 0.2e-3))
    with pytest.raises(MeasureError):
        mp.end_noise(1.2e-3, 0.0, 0.8e-3)
    with pytest.raises(MeasureError):
        mp.interp_noise(vn[:6], g, 0.0)


def test_preamp_noise_by_k():
    log = "".join(f"vn{k}_mv = {0.5 + 0.05 * k}\n" for k in range(4)) + "sa_vn2_mv = 0.80\nsa_vn_mv = 0.8\n"
    vn, sa = mp.preamp_noise(mp.figures(log))
    assert vn == pytest.approx(np.array([0.65, 0.6, 0.55, 0.5, 0.55, 0.6, 0.65]) * 1e-3)
    assert sa == pytest.approx(0.8e-3)
    with pytest.raises(MeasureError):
        mp.preamp_noise(mp.figures(log.replace("sa_vn2_mv", "sa_vnx_mv")))   # the w=2 latch's lost


def trip_log4():
    with open(os.path.join(CASES, "trip_log_m4.txt")) as f:
        return f.read()


def test_trip_deck_4bit_places():
    """Every target's figures land at T[j]: slices at T[2m], latches between,
    ends at T1 and T15; the end preamps' gain, band and noise with them."""
    r = mp.trip_deck(mp.figures(trip_log4()), 2, True, True)
    assert r["trip"][6] == pytest.approx(-0.0468)           # latch 3 on T7
    assert r["trip"][7] == pytest.approx(0.002)             # slice 4 on T8
    assert r["trip"][0] == pytest.approx(-0.3455) and r["trip"][14] == pytest.approx(0.3461)
    assert r["taps"][0] == pytest.approx(-0.3472) and r["taps"][1] == pytest.approx(-0.2976)
    assert np.isnan(r["taps"][2]) and np.isnan(r["gain"][2])            # a latch has no preamp
    assert r["gain"][1] == pytest.approx(6.2) and r["gain"][14] == pytest.approx(4.8)
    assert r["tdec5_ps"][2] == pytest.approx(503) and r["tdec05_ps"][14] == pytest.approx(595)
    assert r["vnpre_mv"][0] == pytest.approx(1.21) and r["vnpre_mv"][14] == pytest.approx(1.25)
    assert r["tclk4_ps"] == pytest.approx(598.4)
    assert r["outside"] == [] and r["edge_last"] == []
    vos = mp.interp_offsets(r["trip"], r["gain"])
    assert vos[2] == pytest.approx(-0.0468 - (6.6 * -0.098 + 6.8 * 0.002) / 13.4)


def test_trip_deck_3bit_reads_the_slices_only():
    text = trip_log4()
    text = text[:text.index("phase = 2")] + text[text.index("trip_t2 = "):]
    r = mp.trip_deck(mp.figures(text), 2, False, False)
    assert np.isfinite(r["trip"][1::2]).all() and np.isnan(r["trip"][0::2]).all()
    with pytest.raises(MeasureError):
        mp.trip_deck(mp.figures(text), 2, True, False)      # the 4-bit phases missing


@pytest.mark.parametrize("edit", [
    ("zeros_t9 = 5\n", ""),                     # a count lost
    ("trip_t13 = ", "trip_x13 = "),             # a trip point lost
    ("optap_t4 = -198400\ntap_t6", "optap_t4 = -198300\ntap_t6"),  # a tap's DC moves: not one draw
    ("optap_t15 = 347200\n", ""),             # an operating-point tap lost
    ("phase = 3\n", ""),                        # a phase lost
    ("vnpre_t15_mv = 1.25", "vnpre_t15_mv = 1.2S"),               # garbled
    ("slice_trip_done = 1", "slice_trip_done = 0"),
])
def test_trip_deck_bad_logs_fail(edit):
    text = trip_log4()
    assert edit[0] in text
    with pytest.raises(MeasureError):
        mp.trip_deck(mp.figures(text.replace(edit[0], edit[1], 1)), 2, True, True)


def test_trip_deck_outside_flag():
    text = trip_log4().replace("zeros_t11 = 4", "zeros_t11 = 9", 1)
    assert mp.trip_deck(mp.figures(text), 2, True, True)["outside"] == [11]


def params4(extra=None):
    m4 = {"tclk4_ns": 0.6, "i_vos": np.array([1, 2, 3, 4, 5, 6]) * 1e-3, "i_tdec5_ns": np.full(6, 0.35),
          "i_tau_ns": np.full(6, 0.025), "i_vn": np.full(6, 0.5e-3), "i_vos_sigma": np.full(6, 2e-3),
          "e_tap": np.array([-0.35, 0.35]), "e_vos": np.array([1e-3, -2e-3]), "e_gain": np.array([4.5, 4.8]),
          "e_f0": np.full(2, 8e8), "e_qp": np.full(2, 0.5), "e_tdec5_ns": np.full(2, 0.4),
          "e_tau_ns": np.full(2, 0.03), "e_vn": np.full(2, 1.2e-3), "e_vos_sigma": np.array([12e-3, 13e-3])}
    m4.update(extra or {})
    return {"fclk": 250e6, "tclk_ns": 0.6, "tbias_ns": 10.0, "tap": np.linspace(-0.3, 0.3, 7),
            "vos": np.zeros(7), "gain": np.full(7, 6.0), "f0": np.full(7, 1e9), "qp": np.full(7, 0.5),
            "tdec5_ns": np.full(7, 0.3), "tau_ns": np.full(7, 0.02), "vn": np.full(7, 0.6e-3),
            "vos_sigma": np.full(7, 6e-3), "mode4": m4}


def test_write_params_mode4(tmp_path):
    path = str(tmp_path / "p.svh")
    mp.write_params(path, params4(), ["test"])
    with open(path) as f:
        defs = {w[1]: w[2] for w in (l.split() for l in f) if w[0] == "`define"}
    assert "BK_MODE4" in defs and float(defs["BK_TCLK4"]) == pytest.approx(0.6)
    assert float(defs["BK_I_VOS1"]) == pytest.approx(1e-3) and float(defs["BK_I_VOS6"]) == pytest.approx(6e-3)
    assert float(defs["BK_EL_TAP"]) == pytest.approx(-0.35) and float(defs["BK_EH_TAP"]) == pytest.approx(0.35)
    assert float(defs["BK_EL_VOS_SIGMA"]) == pytest.approx(12e-3) and float(defs["BK_EH_GAIN"]) == pytest.approx(4.8)
    for bad in ({"i_vos": np.zeros(5)}, {"e_gain": np.array([4.5, np.nan])}, {"tclk4_ns": float("nan")}):
        with pytest.raises(MeasureError):
            mp.write_params(path, params4(bad), ["test"])
    p = params4()
    del p["mode4"]["e_vn"]
    with pytest.raises(KeyError):
        mp.write_params(path, p, ["test"])


RAMP4 = ["+mode=ramp", "+vd0=-0.44", "+vd1=0.44", "+nset=12", "+nramp=880", "+ntail=4"]


def test_model_4bit_ramp_known_answer(tmp_path):
    """tests/cases/model/mode4 on a 1 mV ramp (0.02 LSB4 a sample), in LSB4:
    slice 3's +12.5 mV moves T6 by +0.25 and its two interpolating latches
    (T5, T7) by half that; slice 6 at twice the gain pulls latch 5 (T11)
    towards it by 1/3 LSB4, less its own -10 mV (+0.133), and latch 6 (T13)
    by -1/3; the ends at -340 and +345 mV. A swapped bit or order, a latch
    on the wrong pair, a lost weight or sign lands elsewhere."""
    rows = run_model(tmp_path, CASES4, RAMP4 + ["+mode4=1"])
    err = transitions.transition_errors_lsb(mp.ramp_levels(rows, 12, 880, bits=4),
                                            transitions.IDEAL4, transitions.LSB4)
    want = np.zeros(15)
    want[[0, 4, 5, 6, 10, 12, 14]] = [0.2, 0.125, 0.25, 0.125, 0.1333, -0.3333, -0.1]
    assert err == pytest.approx(want, abs=0.01 + 0.004)


def test_model_3bit_mode_with_4bit_figures(tmp_path):
    """MODE4 low: the seven slices alone (D0 stays 0): slice 3's +12.5 mV moves
    transition 3 by 0.125 LSB; the gain of slice 6 and the latches do nothing."""
    rows = run_model(tmp_path, CASES4, RAMP4)
    assert np.all(rows["d"][rows["d"] >= 0] % 2 == 0)
    err = transitions.transition_errors_lsb(mp.ramp_levels(rows, 12, 880))
    want = np.array([0, 0, 0.125, 0, 0, 0, 0])
    assert err == pytest.approx(want, abs=0.005 + 0.002)


def test_model_mode4_without_figures_fails(tmp_path):
    """The 3-bit case's parameters have no 4-bit figures: MODE4 high stops the run."""
    with pytest.raises(subprocess.CalledProcessError):
        run_model(tmp_path, CASES, RAMP4 + ["+mode4=1"])
    with pytest.raises(subprocess.CalledProcessError):
        run_model(tmp_path, CASES4, RAMP4 + ["+mode4=2"])


@pytest.mark.parametrize("case,key", [(CASES, "BK_TAU3"), (CASES4, "BK_I_TAU4"), (CASES4, "BK_EH_F0"),
                                      (CASES4, "BK_TCLK4")])
def test_model_figure_missing_fails(tmp_path, case, key):
    """Icarus reads an undefined macro as nothing: a lost figure must stop the
    compile, not take a default."""
    with open(os.path.join(case, "bukflash_params.svh")) as f:
        text = f.read()
    text, n = re.subn(rf"(?m)^`define {key} \S+\n", "", text)
    assert n == 1
    d = tmp_path / "lost"
    d.mkdir()
    (d / "bukflash_params.svh").write_text(text)
    r = subprocess.run(["iverilog", "-g2012", "-I", str(d), "-o", str(tmp_path / "m.vvp"),
                        "-s", "bukflash_model_tb", os.path.join(ROOT, "model/bukflash_model.sv"),
                        os.path.join(ROOT, "rtl/encoder.sv"), os.path.join(ROOT, "model/bukflash_model_tb.sv")],
                       capture_output=True)
    assert r.returncode != 0


def params4_with(tmp_path, name, changes):
    with open(os.path.join(CASES4, "bukflash_params.svh")) as f:
        text = f.read()
    for key, val in changes.items():
        text, n = re.subn(rf"(?m)^`define {key} \S+$", f"`define {key} {val}", text)
        assert n == 1, key
    d = tmp_path / name
    d.mkdir()
    (d / "bukflash_params.svh").write_text(text)
    return str(d)


def test_model_4bit_sigma_per_latch(tmp_path):
    """A mismatch sigma on latch 1's own offset and on the -350 mV end slice:
    T3 and T1 move by their draws and nothing else; twice the sigma, twice
    the move. 2 mV a sample (0.04 LSB4)."""
    args = ["+mode=ramp", "+vd0=-0.44", "+vd1=0.44", "+nset=12", "+nramp=440", "+ntail=4", "+mode4=1"]
    errs = []
    for sg in (0.0, 0.01, 0.02):
        d = params4_with(tmp_path, f"s{sg}", {"BK_I_VOS_SIGMA1": sg, "BK_EL_VOS_SIGMA": sg})
        rows = run_model(tmp_path, d, args)
        errs.append(transitions.transition_errors_lsb(mp.ramp_levels(rows, 12, 440, bits=4),
                                                      transitions.IDEAL4, transitions.LSB4))
    move = [e - errs[0] for e in errs[1:]]
    for m in move:
        assert np.delete(m, [0, 2]) == pytest.approx(np.zeros(13), abs=1e-9)
    for k in (0, 2):
        assert abs(move[0][k]) > 0.08                        # the fixed draws are not near zero
        assert move[1][k] == pytest.approx(2 * move[0][k], abs=0.041)


def test_model_4bit_sine_near_ideal(tmp_path):
    """Ideal taps and latches (the case with its offsets and gain taken out):
    the model's ENOB on the coherent full-scale sine is the ideal 4-bit
    quantiser's within 0.05 bit (the latches decide on the input of about
    0.3 ns after the edge, the clock driver's delay less the preamp's: a
    delayed sine, whose SINAD is the same)."""
    d = params4_with(tmp_path, "ideal", {"BK_VOS3": 0.0, "BK_GAIN6": 6.0, "BK_I_VOS5": 0.0,
                                         "BK_EL_VOS": 0.0, "BK_EH_VOS": 0.0})
    args = ["+mode=sine", "+amp=0.4", f"+mcyc={M}", f"+nsmp={N}", "+nset=8"]
    vin, code = mp.sampled_codes(run_model(tmp_path, d, args + ["+mode4=1"]), 8, N, bits=4)
    ideal = transitions.ideal_code(vin, transitions.IDEAL4)
    e4 = spectrum.enob(spectrum.sinad_db(code, M, 16))
    assert e4 == pytest.approx(spectrum.enob(spectrum.sinad_db(ideal, M, 16)), abs=0.05)
    assert e4 > 3.85


def test_interp_own_sigma_known():
    """Equal gains and slice sigmas s: a latch inherits s / sqrt(2); with the
    transistors' latch sigma t the own part is sqrt(t^2 - s^2 / 2). Gains
    2:1 between neighbours weigh the first one's draw by 2/3."""
    own, inh = mp.interp_own_sigma(5e-3, np.full(7, 4e-3), np.full(7, 6.0))
    assert inh == pytest.approx(4e-3 / math.sqrt(2))
    assert own == pytest.approx(math.sqrt(25e-6 - 8e-6))
    g = np.array([12.0, 6.0, 12.0, 6.0, 12.0, 6.0, 12.0])
    s = np.full(7, 3e-3)
    _, inh2 = mp.interp_own_sigma(0.0, s, g)
    assert inh2 == pytest.approx(3e-3 * math.sqrt(5) / 3)       # sqrt(4 + 1) / 3 of s
    assert mp.interp_own_sigma(1e-3, np.full(7, 4e-3), np.full(7, 6.0))[0] == 0.0   # inherited exceeds it
    with pytest.raises(MeasureError):
        mp.interp_own_sigma(5e-3, np.full(6, 4e-3), np.full(7, 6.0))
    with pytest.raises(MeasureError):
        mp.interp_own_sigma(float("nan"), np.full(7, 4e-3), np.full(7, 6.0))


def shift_taps(text, phase, dv, name="tap_t4"):
    """The case log with one tap line (mean tap, V, or operating-point tap,
    uV) moved by dv in every round of one phase."""
    out, ph = [], 0
    for line in text.splitlines():
        if line.startswith("phase = "):
            ph = int(line.split()[-1])
        if ph == phase and line.startswith(f"{name} = "):
            line = f"{name} = {float(line.split()[-1]) + dv:.6f}"
        out.append(line)
    return "\n".join(out) + "\n"


@pytest.mark.parametrize("phase,dv", [(3, 50e-6), (2, -50e-6)])
def test_trip_deck_mean_taps_move_with_kickback(phase, dv):
    """The mean taps move with the round's decisions (21 uV in the wide
    search): a phase whose mean taps sit 50 uV off, with the operating point
    unmoved, is one draw, and the last round's mean is returned."""
    r = mp.trip_deck(mp.figures(shift_taps(trip_log4(), phase, dv)), 2, True, True)
    assert r["taps"][3] == pytest.approx(-0.198400 + (dv if phase == 3 else 0.0))


@pytest.mark.parametrize("phase,dv,ok", [(3, 2.0, True), (3, 4.0, False), (2, -4.0, False), (1, 4.0, False)])
def test_trip_deck_operating_point_taps(phase, dv, ok):
    """One draw: the operating-point taps agree within OPTAP_TOL (3 uV) over
    every round; 4 uV in one phase, up or down, is another draw."""
    figs = mp.figures(shift_taps(trip_log4(), phase, dv, "optap_t4"))
    if ok:
        mp.trip_deck(figs, 2, True, True)
    else:
        with pytest.raises(MeasureError):
            mp.trip_deck(figs, 2, True, True)


def test_trip_deck_operating_point_tap_in_one_round_fails():
    text = trip_log4()
    i = text.index("round = 2")
    text = text[:i] + text[i:].replace("optap_t4 = -198400", "optap_t4 = -198396", 1)   # 4 uV in one round
    with pytest.raises(MeasureError):
        mp.trip_deck(mp.figures(text), 2, True, True)
