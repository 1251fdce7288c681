"""Short tests of measure/noise_contrib.py: a known breakdown on a made-up
extracted slice (tests/cases/noise_contrib), the worst slice picked with the
larger noise in either place, and inputs that must fail."""
import os
import shutil

import pytest

from measure import noise_contrib as nc
from measure.adcwave import MeasureError

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "noise_contrib")


@pytest.fixture
def run(tmp_path):
    d = tmp_path / "run"
    shutil.copytree(CASE, d)
    return d


def figs(d):
    return dict(nc.figures(str(d)))


def test_known_breakdown(run):
    f = figs(run)
    # slice 2: 10 mV at the output over a gain of 4; input pair 6, stage 2 8
    assert f["nc_slice"] == 2
    assert f["nc_total_mv"] == pytest.approx(2.5, rel=1e-6)
    assert f["nc_input_pair_mv"] == pytest.approx(1.5, rel=1e-6)
    assert f["nc_stage2_mv"] == pytest.approx(2.0, rel=1e-6)
    assert f["nc0_total_mv"] == pytest.approx(1.0, rel=1e-6)
    # largest class first after the total
    names = [k for k in f if k.startswith("nc_") and k not in ("nc_slice", "nc_total_mv")]
    assert names[0] == "nc_stage2_mv"


def test_worst_in_the_other_place(run):
    # the larger summary moved to slice 0, slice 2's made small
    a, b = (run / "noise_k0.txt").read_text(), (run / "noise_k2.txt").read_text()
    (run / "noise_k0.txt").write_text(b.replace("xs2", "xs0"))
    (run / "noise_k2.txt").write_text(a.replace("xs0", "xs2"))
    (run / "run.log").write_text("ncgain0_vv = 4\nncgain1_vv = 5\nncgain2_vv = 5\nncgain3_vv = 5\n")
    f = figs(run)
    assert f["nc_slice"] == 0
    assert f["nc_total_mv"] == pytest.approx(2.5, rel=1e-6)
    assert f["nc2_total_mv"] == pytest.approx(1.0, rel=1e-6)


def test_classes_by_nets():
    assert nc.classify("sky130_fd_pr__res_high_po_2p85", ["xpre_s1", "xpre_ta", "vss"]) == "rs"
    assert nc.classify("sky130_fd_pr__res_high_po_2p85", ["vdd", "xpre_xb", "vss"]) == "rx"
    assert nc.classify("sky130_fd_pr__res_high_po_0p35", ["on", "xpre_xb", "vss"]) == "rf"
    assert nc.classify("sky130_fd_pr__res_high_po_0p35", ["vdd", "op", "vss"]) == "rl"
    assert nc.classify("sky130_fd_pr__nfet_01v8", ["xpre_x", "inp", "xpre_s1", "vss"]) == "input_pair"
    assert nc.classify("sky130_fd_pr__nfet_01v8", ["xpre_x", "rn", "xpre_s4", "vss"]) == "ref_pair"
    assert nc.classify("sky130_fd_pr__nfet_01v8", ["xpre_s2t", "vbn", "vss", "vss"]) == "tail2"
    # drain and source either way round, as the extraction writes them
    assert nc.classify("sky130_fd_pr__nfet_01v8", ["vss", "vbn", "xpre_tb", "vss"]) == "tail1"
    assert nc.classify("sky130_fd_pr__nfet_01v8", ["xpre_s2t", "xpre_x", "op", "vss"]) == "stage2"
    assert nc.classify("sky130_fd_pr__nfet_01v8", ["op", "xpre_x", "xpre_s2t", "vss"]) == "stage2"
    with pytest.raises(MeasureError):
        nc.classify("sky130_fd_pr__res_high_po_0p35", ["op", "on", "vss"])


def test_missing_file_fails(run):
    os.remove(run / "noise_k3.txt")
    with pytest.raises(MeasureError):
        figs(run)


def test_missing_gain_fails(run):
    (run / "run.log").write_text("ncgain0_vv = 5\nncgain1_vv = 5\nncgain2_vv = 4\n")
    with pytest.raises(MeasureError):
        figs(run)


def test_unclassified_device_fails(run):
    t = (run / "noise_k1.txt").read_text()
    (run / "noise_k1.txt").write_text(t + "onoise_total.m.xzz.x1.msky130_fd_pr__nfet_01v8 = 0\n")
    with pytest.raises(MeasureError):
        figs(run)


def test_total_that_does_not_add_up_fails(run):
    t = (run / "noise_k1.txt").read_text()
    (run / "noise_k1.txt").write_text(t.replace("onoise_total = 5e-3", "onoise_total = 7e-3"))
    with pytest.raises(MeasureError):
        figs(run)


def test_garbled_summary_fails(run):
    (run / "noise_k2.txt").write_text("onoise_total.m.xs2.x1.msky130_fd_pr__nfet_01v8 = 1e-3\n")
    with pytest.raises(MeasureError):
        figs(run)
