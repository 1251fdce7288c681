"""Short tests of the slice scripts' own arithmetic: scripts/capcorner.py's
capacitor scaling (only C elements, every value form, a garbled or empty
netlist fails) and scripts/ranges.py's marking of misses and worst corners
(both orders)."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import capcorner  # noqa: E402
import ranges  # noqa: E402
from slice_runs import RunError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def lines_of(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read().splitlines()


def test_scale_caps_known_answer():
    src = lines_of("capcorner_slice.spice")
    out, n, total = capcorner.scale_caps(src, 1.19, " (x1.19)")
    assert n == 3
    assert total == pytest.approx(0.2e-15 + 4e-15 + 1e-15)
    caps = {l.split()[0]: float(l.split()[3]) for l in out if l.startswith("Cw")}
    assert caps == pytest.approx({"Cw0": 0.238e-15, "Cw1": 4.76e-15, "Cw2": 1.19e-15})
    # devices and their sizes untouched; the header says what was done
    assert [l for l in out if l.startswith("X")] == [l for l in src if l.startswith("X")]
    assert out[0] == "* slice, extracted by Magic (x1.19)"


def test_scale_caps_garbled_value_fails():
    with pytest.raises(RunError, match="does not read"):
        capcorner.scale_caps(lines_of("capcorner_garbled.spice"), 0.81, "")


def test_scale_caps_no_capacitor_fails():
    src = [l for l in lines_of("capcorner_slice.spice") if not l.startswith("C")]
    with pytest.raises(RunError, match="no wiring capacitor"):
        capcorner.scale_caps(src, 0.81, "")


def test_scale_caps_not_an_extraction_fails():
    src = lines_of("capcorner_slice.spice")[1:]
    with pytest.raises(RunError, match="extraction header"):
        capcorner.scale_caps(src, 0.81, "")


def rows(noise, bw):
    out = []
    for i, (vn, b) in enumerate(zip(noise, bw)):
        c = {"name": f"c{i}", "process": "tt", "vdd": 1.8, "temp": 27, "res": "low", "cap": "low"}
        v = {f"{bench}.{n}": 1.2 for bench, ns in ranges.FIGURES.items() for n in ns}
        v.update({"comp_noise.vn_mv": vn, "comp_noise.tot0_mv": 0.5, "comp_noise.tot1_mv": 0.5,
                  "comp_noise.tot2_mv": 0.5, "comp_noise.tot3_mv": 0.5,
                  "preamp_ac.bw_ratio_max": 1.05, "preamp_ac.dly_dev_ps": 5.0,
                  "preamp_ac.bw_mhz": b, "preamp_ac.gain_vv": 6.0, "preamp_ac.peak_db": 0.0})
        out.append((c, v))
    return out


LIMS = {"comp_noise.vn_mv": (None, 0.8), "comp_noise.tot0_mv": (None, 0.8),
        "comp_noise.tot1_mv": (None, 0.8), "comp_noise.tot2_mv": (None, 0.8),
        "comp_noise.tot3_mv": (None, 0.8), "preamp_ac.bw_mhz": (500, None),
        "preamp_ac.bw_ratio_max": (None, 1.15), "preamp_ac.dly_dev_ps": (None, 20),
        "preamp_ac.gain_vv": (4, None), "preamp_ac.peak_db": (None, 1),
        "preamp_ac.vop_lo_v": (1.05, None), "preamp_ac.vop_hi_v": (None, 1.5)}


@pytest.mark.parametrize("noise, bw, wn, wb", [
    ([0.85, 0.70], [600, 480], "c0", "c1"),
    ([0.70, 0.85], [480, 600], "c1", "c0"),
])
def test_ranges_worst_and_misses_both_orders(noise, bw, wn, wb):
    text = ranges.table(rows(noise, bw), LIMS, {"extracted slice"}, ["slice"], "make ranges")
    assert f"Worst noise: 0.85 mV at {wn}." in text
    assert f"Worst bandwidth: 480 MHz at {wb}." in text
    assert "**0.85**" in text and "**480**" in text
    assert "**0.7**" not in text and "**600**" not in text
    assert "Figures that miss their limit: 2 over 2 corners." in text


def test_ranges_limits_from_the_rows():
    lims = ranges.limits()
    assert lims["comp_noise.vn_mv"] == (None, 0.8)
    assert lims["preamp_ac.bw_mhz"] == (500, None)
    assert lims["preamp_ac.vop_lo_v"] == (1.05, None)
    assert lims["comp_noise.tot3_mv"] == lims["comp_noise.vn_mv"]
    assert lims["preamp_ac.dly_dev_ps"] == (None, 20)


def test_ranges_corners():
    cs = ranges.corners()
    assert len(cs) == 24 and len({c["name"] for c in cs}) == 24
    assert all(c["res"] == c["cap"] for c in cs)
    assert ranges.corner_name("ss", 1.71, 85, "low") == "ss_hot_lo_rlo"
    assert ranges.corner_name("ff", 1.89, -40, "high") == "ff_cold_hi_rhi"
