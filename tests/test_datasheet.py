"""Short tests of the datasheet's data reading (measure/datasheet.py,
measure/sheet.py) and of scripts/datasheet.py on small inputs: known answers,
both orders where a worst is picked, and missing or garbled input, which must fail."""
import json
import os
import shutil
import sys

import numpy as np
import pytest

from measure import datasheet as ds
from measure import ramp_post, sheet, transitions
from measure.adcwave import MeasureError

from test_measure import adc_cols, VDD

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet as script  # noqa: E402


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)


# ---------------------------------------------------------------- run folders
def test_find_run_takes_the_first_root_that_has_it(tmp_path):
    a, b = tmp_path / "a", tmp_path / "b"
    (b / "preamp_ac" / "tt").mkdir(parents=True)
    (a / "preamp_ac" / "ss_cold").mkdir(parents=True)
    assert ds.find_run([str(a), str(b)], "preamp_ac", "tt") == str(b / "preamp_ac" / "tt")
    (a / "preamp_ac" / "tt").mkdir()
    assert ds.find_run([str(a), str(b)], "preamp_ac", "tt") == str(a / "preamp_ac" / "tt")
    with pytest.raises(MeasureError):
        ds.find_run([str(a), str(b)], "preamp_ac", "ff_hot")


def test_find_samples_in_numeric_order_and_of_its_corner(tmp_path):
    for name in ["tt_sample_10", "tt_sample_2", "tt_sample_1", "ss_cold_sample_1", "tt"]:
        (tmp_path / "comp_offset" / name).mkdir(parents=True)
    got = [os.path.basename(p) for p in ds.find_samples([str(tmp_path)], "comp_offset", "tt")]
    assert got == ["tt_sample_1", "tt_sample_2", "tt_sample_10"]
    with pytest.raises(MeasureError):
        ds.find_samples([str(tmp_path)], "comp_offset", "ff_hot")


def test_run_param_and_printed(tmp_path):
    write(str(tmp_path / "run.sp"), ".temp 27\n.param vdd=1.71\n.param vrefp=1.3\n")
    write(str(tmp_path / "run.log"), "a0 = 6.6\nbw_mhz = 652.789\n")
    write(str(tmp_path / "post.log"), "vos_mv = -3.25\nvos0_mv = 1.5\n")
    assert ds.run_param(str(tmp_path), "vdd") == 1.71
    assert ds.printed(str(tmp_path), "vos_mv") == -3.25
    assert ds.printed(str(tmp_path), "vos0_mv") == 1.5
    assert ds.printed(str(tmp_path), "bw_mhz") == pytest.approx(652.789)
    with pytest.raises(MeasureError):
        ds.run_param(str(tmp_path), "fclk")
    write(str(tmp_path / "run.sp"), ".param vdd=1.71\n.param vdd=1.71\n")
    assert ds.run_param(str(tmp_path), "vdd") == 1.71
    write(str(tmp_path / "run.sp"), ".param vdd=1.71\n.param vdd=1.8\n")
    with pytest.raises(MeasureError):
        ds.run_param(str(tmp_path), "vdd")
    with pytest.raises(MeasureError):
        ds.printed(str(tmp_path), "gain_vv")


@pytest.mark.parametrize("log", ["vos_mv = nan\n", "vos_mv = 1.0\nvos_mv = 2.0\n", "vos_mv = 3mV\n", ""])
def test_printed_garbled_fails(tmp_path, log):
    write(str(tmp_path / "run.log"), log)
    with pytest.raises(MeasureError):
        ds.printed(str(tmp_path), "vos_mv")


def test_printed_in_both_logs_fails(tmp_path):
    write(str(tmp_path / "run.log"), "vos_mv = 1.0\n")
    write(str(tmp_path / "post.log"), "vos_mv = 1.0\n")
    with pytest.raises(MeasureError):
        ds.printed(str(tmp_path), "vos_mv")


def test_printed_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        ds.printed(str(tmp_path), "vos_mv")


def test_netlist_of_run(tmp_path):
    write(str(tmp_path / "cells.spice"),
          "* The cells of bench preamp_ac\n* slice, extracted by Magic\n.subckt slice VDD VSS\n.ends\n"
          "* ladder\n.subckt ladder VDD VSS\n.ends\n* bias\n.subckt bias VDD VSS\n.ends\n")
    assert ds.netlist_of_run(str(tmp_path)) == "extracted slice; schematic ladder, bias"
    # a netlist of the project's own as the cell's `extracted` (scripts/capcorner.py)
    write(str(tmp_path / "cells.spice"),
          "* The cells of bench preamp_ac\n* slice, extracted by the project\n* slice\n"
          ".subckt slice VDD VSS\n.ends\n* ladder\n.subckt ladder VDD VSS\n.ends\n")
    assert ds.netlist_of_run(str(tmp_path)) == "extracted slice; schematic ladder"
    # the header of another cell does not make this one extracted
    write(str(tmp_path / "cells.spice"),
          "* The cells of bench preamp_ac\n* bias, extracted by the project\n* ladder\n"
          ".subckt ladder VDD VSS\n.ends\n")
    assert ds.netlist_of_run(str(tmp_path)) == "schematic ladder"
    write(str(tmp_path / "cells.spice"), "* ladder\n.subckt ladder VDD VSS\n.ends\n"
          "* sky130_fd_sc_hd__inv_1\n.subckt sky130_fd_sc_hd__inv_1 A Y\n.ends\n"
          "* sky130_fd_sc_hd__nand2_1\n.subckt sky130_fd_sc_hd__nand2_1 A B Y\n.ends\n")
    assert ds.netlist_of_run(str(tmp_path)) == "schematic ladder; 2 sky130_fd_sc_hd cells"
    write(str(tmp_path / "cells.spice"), "* The cells of bench sa_range")
    assert ds.netlist_of_run(str(tmp_path)) == "schematic (the deck's own includes; no cell)"
    write(str(tmp_path / "cells.spice"), "* The cells of bench sa_range\n.subckt x a b\n.ends\n")
    with pytest.raises(MeasureError):
        ds.netlist_of_run(str(tmp_path))
    write(str(tmp_path / "cells.spice"), ".subckt x a b\n.ends\n")
    with pytest.raises(MeasureError):
        ds.netlist_of_run(str(tmp_path))
    os.remove(str(tmp_path / "cells.spice"))
    with pytest.raises(MeasureError):
        ds.netlist_of_run(str(tmp_path))


# ---------------------------------------------------------------- preamp AC
def one_pole(f, a0, fp):
    return 20 * np.log10(a0 / np.sqrt(1 + (f / fp) ** 2))


def test_f3db_known_answer():
    f = 10 ** np.arange(6, 10.3, 0.02)         # 50 points a decade, as the bench
    assert ds.f_3db(f, one_pole(f, 6.0, 650e6)) == pytest.approx(650e6, rel=0.003)
    assert ds.f_3db(f, one_pole(f, 6.0, 325e6)) == pytest.approx(325e6, rel=0.003)


def test_f3db_no_fall_fails():
    f = 10 ** np.arange(6, 8, 0.02)
    with pytest.raises(MeasureError):
        ds.f_3db(f, one_pole(f, 6.0, 650e6))


def test_load_ac_and_missing_column(tmp_path):
    f = 10 ** np.arange(6, 10.3, 0.02)
    rows = ["frequency gain0_db gain3_db"] + [f"{x:.6e} {one_pole(x, 6.6, 680e6):.6f} {one_pole(x, 6.0, 650e6):.6f}"
                                                for x in f]
    write(str(tmp_path / "preamp_ac.dat"), "\n".join(rows) + "\n")
    freq, curves = ds.load_ac(str(tmp_path / "preamp_ac.dat"))
    bws = {k: ds.f_3db(freq, g) for k, g in curves.items()}
    assert bws["gain0_db"] == pytest.approx(680e6, rel=0.003)
    assert bws["gain3_db"] == pytest.approx(650e6, rel=0.003)
    write(str(tmp_path / "bad.dat"), "\n".join(r.rsplit(" ", 1)[0] for r in rows) + "\n")
    with pytest.raises(MeasureError):
        ds.load_ac(str(tmp_path / "bad.dat"))


# ---------------------------------------------------------------- ramp, wake, statistics
def test_ramp_samples_of_an_ideal_adc():
    nset, nramp = 4, 120
    step = 0.88 / nramp
    cols, _ = adc_cols(lambda t: np.clip(-0.44 + step * np.floor((t - 0.5e-9 - nset * 4e-9) / 4e-9),
                                         -0.44, 0.44), nset + nramp + 4)
    vin, code = ramp_post.samples(cols, VDD, nset, nramp)
    assert vin.size == nramp
    assert np.array_equal(code, transitions.ideal_code(vin))
    assert vin[0] == pytest.approx(-0.44, abs=1e-9)


def test_codes_after_edges_of_a_held_code():
    cols, edges = adc_cols(lambda t: 0.25 + 0 * t, 12)     # code 6 after the latency
    e, code = ds.codes_after_edges(cols, VDD)
    assert e.size == code.size
    assert code[0] == 0 and np.all(code[3:] == 6)


def test_mean_sigma():
    m, s = ds.mean_sigma([1.0, 2.0, 3.0, 4.0])
    assert m == 2.5 and s == pytest.approx(1.2909944)
    with pytest.raises(MeasureError):
        ds.mean_sigma([1.0])
    with pytest.raises(MeasureError):
        ds.mean_sigma([1.0, float("nan")])


# ---------------------------------------------------------------- model spectrum
def test_load_spectrum_known_answer():
    f, db = ds.load_spectrum(os.path.join(CASES, "model_spectrum_small.csv"), fs=250e6)
    assert f.size == 65 and f[-1] == 125e6
    assert f[int(np.argmax(db))] == pytest.approx(119.140625e6)


@pytest.mark.parametrize("name", ["model_spectrum_garbled.csv", "model_spectrum_no_dbfs.csv", "no_such.csv"])
def test_load_spectrum_bad_files_fail(name):
    with pytest.raises(MeasureError):
        ds.load_spectrum(os.path.join(CASES, name), fs=250e6)


def test_load_spectrum_wrong_rate_or_uneven_bins_fail(tmp_path):
    with pytest.raises(MeasureError):
        ds.load_spectrum(os.path.join(CASES, "model_spectrum_small.csv"), fs=200e6)
    with open(os.path.join(CASES, "model_spectrum_small.csv")) as f:
        lines = f.read().splitlines()
    del lines[10]
    write(str(tmp_path / "gap.csv"), "\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        ds.load_spectrum(str(tmp_path / "gap.csv"))


def test_script_draws_the_spectrum_and_fails_without_it(tmp_path, capsys):
    runs, out = tmp_path / "spec", tmp_path / "docs"
    (runs / "model_sine" / "tt").mkdir(parents=True)
    args = ["--runs", str(runs), "--out", str(out), "--only", "model_spectrum",
            "--config", os.path.join(ROOT, "signoff", "bukflash.toml")]
    assert script.main(args) == 1
    assert "model_spectrum.csv" in capsys.readouterr().err
    shutil.copy(os.path.join(CASES, "model_spectrum_small.csv"), runs / "model_sine" / "tt" / "model_spectrum.csv")
    assert script.main(args) == 0
    png = out / "model_spectrum.png"
    assert 0 < png.stat().st_size < 100_000


def test_script_fails_on_a_missing_root(tmp_path, capsys):
    assert script.main(["--runs", str(tmp_path / "none"), "--out", str(tmp_path), "--only", "preamp_ac"]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("datasheet: ")


# ---------------------------------------------------------------- the table (measure/sheet.py)
SHEET_CFG = os.path.join(CASES, "sheet.toml")
SHEET_REPORT = os.path.join(CASES, "sheet_run", "report.json")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    v = [596.2, 652.8, 731.6][::order]
    assert v[sheet.worst(v, lo=500)] == 596.2
    assert v[sheet.worst(v, hi=700)] == 731.6
    w = [8.0, 9.0, 6.0][::order]
    assert w[sheet.worst(w, lo=8, hi=8)] == 6.0
    assert sheet.worst(v) is None


def test_limit_text():
    assert sheet.limit_text({"min": 500}) == ">= 500"
    assert sheet.limit_text({"max": 10, "statistic": "sigma"}) == "sigma <= 10"
    assert sheet.limit_text({"min": 8, "max": 8}) == "= 8"
    assert sheet.limit_text({"min": 750, "stretch": True}) == ">= 750 (stretch)"
    assert sheet.limit_text({"stretch": True}) == "reported"


def test_table_rows_from_a_report():
    rows = {r["row"]: r for r in sheet.read_reports([f"{SHEET_REPORT}={SHEET_CFG}"], SHEET_CFG)}
    assert list(rows) == ["preamp_bw", "pulses", "offset", "area", "failures", "agreement"]
    bw = rows["preamp_bw"]
    assert (bw["worst"], bw["where"], bw["typical"]) == (596.2, "ss_cold", 652.8)
    assert bw["netlist"] == "extracted slice; schematic ladder" and bw["verdict"] == "met"
    assert (rows["pulses"]["worst"], rows["pulses"]["where"], rows["pulses"]["verdict"]) == (6.0, "ff_hot", "missed")
    assert rows["offset"]["typical"] == 8.14 and rows["offset"]["limit"] == "sigma <= 10"
    assert rows["offset"]["netlist"] == "extracted slice; schematic ladder; mismatch samples"
    assert rows["area"]["verdict"] == "reported" and rows["area"]["netlist"] == "drawn layout of slice"
    assert rows["failures"]["netlist"] == "command bench (make -s enc-bench)"
    assert rows["agreement"]["netlist"] == "model against the whole ADC, extracted slice"
    assert rows["agreement"]["worst"] is None
    assert rows["agreement"]["verdict"] == "missed"


def test_table_from_values_alone_works_out_the_verdict():
    values = os.path.join(CASES, "sheet_run", "spec", "values.csv")
    rows = {r["row"]: r for r in sheet.read_reports([f"{values}={SHEET_CFG}"], SHEET_CFG)}
    assert "agreement" not in rows
    assert rows["pulses"]["verdict"] == "missed, from values.csv"
    assert rows["preamp_bw"]["verdict"] == "met, from values.csv"


def test_table_markdown_first_line_and_escaping():
    rows = sheet.read_reports([f"{SHEET_REPORT}={SHEET_CFG}"], SHEET_CFG)
    text = sheet.table_markdown(rows, "the run").splitlines()
    assert text[0] == "<!-- Generated by scripts/datasheet.py from the run; do not edit. -->"
    assert any("Bandwidth \\| a lone min" in line for line in text)
    assert len(text) == 4 + len(rows)


@pytest.mark.parametrize("bad", ["sheet_values_garbled.csv", "no_such.csv", "no_such/report.json", "sheet.toml"])
def test_table_bad_inputs_fail(bad):
    with pytest.raises(MeasureError):
        sheet.read_reports([f"{os.path.join(CASES, bad)}={SHEET_CFG}"], SHEET_CFG)


def test_table_garbled_report_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    shutil.copy(os.path.join(CASES, "sheet_run", "spec", "values.csv"), tmp_path / "spec" / "values.csv")
    write(str(tmp_path / "report.json"), '{"name": "sheet", "verdict": "PASS", "checks": {}}')
    with pytest.raises(MeasureError):
        sheet.read_reports([f"{tmp_path / 'report.json'}={SHEET_CFG}"], SHEET_CFG)
    write(str(tmp_path / "report.json"), '{"name": "sheet", ')
    with pytest.raises(MeasureError):
        sheet.read_reports([f"{tmp_path / 'report.json'}={SHEET_CFG}"], SHEET_CFG)


def test_table_row_missing_from_configuration_fails(tmp_path):
    write(str(tmp_path / "values.csv"), "row,where,value,unit,netlist\nnot_a_row,tt,1.0,V,schematic\n")
    with pytest.raises(MeasureError):
        sheet.read_reports([f"{tmp_path / 'values.csv'}={SHEET_CFG}"], SHEET_CFG)
