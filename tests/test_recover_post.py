"""Short tests of measure/recover_post.py (adc_recover): known answers on an
ideal ADC's waveforms, one late slice, a latency off by one, the pattern's
cases in both directions, and a pattern or file that must fail."""
import os
import subprocess
import sys

import numpy as np
import pytest

from measure import recover_post
from measure.adcwave import MeasureError
from test_measure import CASES, FCLK, T, VDD, adc_cols

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OD = 0.45
PAST = 0.015


def pattern(od=OD, past=PAST, ks=range(-3, 4)):
    """The bench's 28 levels: (-od, k + past, +od, k - past) for each k."""
    out = []
    for k in ks:
        out += [-od, k * 0.1 + past, od, k * 0.1 - past]
    return np.array(out)


def levels(pat, nset=recover_post.NSET, tail=3):
    return np.concatenate([np.full(nset, pat[0]), pat, np.full(tail, pat[-1])])


def held(lv):
    """Input that holds level n from half a period before edge n to half after."""
    t0 = 0.5e-9 + 35e-12

    def vin(t):
        n = np.clip(np.round((np.asarray(t) - t0) / T).astype(int), 0, lv.size - 1)
        return lv[n]
    return vin


def run(lv, latency=2, code_fn=None):
    cols, _ = adc_cols(held(lv), lv.size, latency=latency, code_fn=code_fn)
    return recover_post.analyse(cols, VDD)


def test_ideal_adc_no_wrong_codes():
    vin, code, wrong = run(levels(pattern()))
    assert wrong.size == 0
    assert vin.size == 28
    # the k = +1 up sample reads code 5, its down sample code 4
    assert list(code[17:20]) == [5, 7, 4]


def late_slice(k):
    """Slice k still saturated low after a negative overdrive: its code is one short."""
    def fn(vin):
        code = recover_post.ideal_code(vin)
        prev = np.concatenate([[0.0], vin[:-1]])
        hit = (prev < -0.4) & (np.abs(vin - (k * 0.1 + PAST)) < 1e-9)
        return code - hit.astype(int)
    return fn


@pytest.mark.parametrize("k", [-3, 1])
def test_late_slice_counted_once(k):
    _, _, wrong = run(levels(pattern()), code_fn=late_slice(k))
    assert wrong.size == 1
    # the wrong sample is the k-up one, the second of its group of four
    assert wrong[0] == 4 * (k + 3) + 1


def test_latency_off_by_one_fails_every_sample():
    # the codes read one cycle late: each sample shows its predecessor's code,
    # right only where the two codes agree (samples 0, 4 and 26: -450 after
    # -450, -450 after -315, +450 after +315)
    _, _, wrong = run(levels(pattern()), latency=3)
    assert wrong.size == 25
    assert 0 not in wrong and 4 not in wrong and 26 not in wrong


def test_cases_both_directions():
    assert recover_post.cases([-OD, 0.115, OD, 0.085]) == [(1, "up"), (1, "down")]
    assert recover_post.cases([OD, 0.085, -OD, 0.115]) == [(1, "down"), (1, "up")]
    # past the threshold on the same side as the overdrive: no case
    assert recover_post.cases([-OD, 0.085, OD, 0.115]) == []


def test_pattern_missing_a_case_fails():
    pat = pattern()
    pat[-1] = 0.25            # k = +3 down replaced by a level between thresholds
    with pytest.raises(MeasureError, match=r"k = \+3 down"):
        recover_post.check_pattern(pat)


def test_pattern_without_overdrive_fails():
    # 0.35 V is inside full scale: no case counts
    with pytest.raises(MeasureError, match="misses"):
        recover_post.check_pattern(pattern(od=0.35))


def test_sample_on_a_threshold_fails():
    with pytest.raises(MeasureError, match="within"):
        recover_post.check_pattern(pattern(past=0.002))


def post(tmp_path, source=None, text=None):
    if source is not None:
        import shutil
        shutil.copy(os.path.join(CASES, source), tmp_path / "recover.dat")
    elif text is not None:
        (tmp_path / "recover.dat").write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, os.path.join(ROOT, "measure", "recover_post.py")],
                          env=env, capture_output=True, text=True)


def test_post_known_answer(tmp_path):
    lv = levels(pattern())
    cols, _ = adc_cols(held(lv), lv.size, code_fn=late_slice(2))
    names = ["time", "v(vinps)", "v(vinns)", "v(clk)", "v(d0)", "v(d1)", "v(d2)"]
    rows = np.column_stack([cols[n] for n in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.6e}" for x in r) for r in rows) + "\n"
    r = post(tmp_path, text=text)
    assert r.returncode == 0, r.stderr
    assert "wrong_codes = 1" in r.stdout
    assert "samples = 28" in r.stdout


@pytest.mark.parametrize("name", ["recover_garbled.dat", "recover_short.dat", None])
def test_post_bad_input_fails(tmp_path, name):
    """A garbled file, one too short for the samples, or no file: exit 1, no figure."""
    r = post(tmp_path, source=name)
    assert r.returncode != 0
    assert " = " not in r.stdout
