Test inputs written by the project for measure/ (not taken from elsewhere):
small wrdata-style files, good and deliberately broken. Longer waveforms are
synthesised inside tests/test_measure.py with fixed seeds.

wake_one_release.dat, wake_garbled.dat, wake_no_vbn.dat: adc_wake-style
files (0.5 ns rows) that measure/wake_post.py must refuse: a single PD
release where the bench makes four or more, a non-numeric level, and a
file without the VBN column.

flow_corners_good.rpt, flow_corners_no_fast_hold.rpt, flow_corners_garbled.rpt,
flow_corners_no_slow_t.rpt: 6_corners.rpt-style reports (flow/corner_report.tcl's
format) for measure/flow_report.py, typed out by flow_corners_cases.py
(committed beside them; its docstring lists the known answers); the second
lacks the fast corner's hold section, the third prints one path slack as
0.8.8, the fourth lacks the slow corner's T-path section.
flow_drc_clean.rpt (empty), flow_drc_two.rpt (two violations),
flow_drc_garbled.rpt (a bbox line in no known form): detailed-router DRC
reports. flow_antenna_clean.log (empty): a clean check_antennas report.
flow_route.json, flow_final.json: the route and final steps' metrics, only
the keys that measure/flow_report.py reads (and one it does not).

model_spectrum_small.csv: a model_spectrum.csv of the form model_sine
writes (freq_hz,dbfs, one row a bin from 0 to fs/2), 65 bins at 250 MS/s
with a tone at bin 61 (119.14 MHz), written with a fixed seed for
tests/test_datasheet.py; model_spectrum_garbled.csv (a non-numeric level)
and model_spectrum_no_dbfs.csv (a wrong header) must be refused.

sheet.toml, sheet_run/ (report.json, spec/values.csv, two run folders'
cells.spice, and enc_bench's run folder with the cell-less cells.spice that
signoff writes for a command bench with no cell): a small configuration and
a signoff-style report with a row of each kind of limit and the corners
item of an analog spec check (not a row), for measure/sheet.py;
sheet_values_garbled.csv has a non-numeric value and must be refused.

model/: inputs of tests/test_model.py. bukflash_params.svh is a parameter
file of the real-number model written by hand (ideal taps, no noise or
mismatch, +25 mV offset on slice 3 alone) for the model's known-answer ramp
and its power-down run; mode4/bukflash_params.svh is one with the 4-bit
mode's figures (slice 3 +12.5 mV, slice 6 at gain 12, interpolating latch
5 -10 mV of its own, the end slices at -340 and +345 mV), for the 4-bit
known-answer ramp. rows_garbled.txt (a letter O in a number),
rows_skipped_edge.txt (edge 2 missing), rows_d0_in_3bit.txt (D0 = 1 with
MODE4 low) and rows_code16.txt (D = 16) are model output rows that
measure/model_post.py must refuse; trip_log_failed.txt is a slice_trip log
with a failed measure and a garbled figure; trip_log_m4.txt a slice_trip
log of a 4-bit nominal run of two rounds, values chosen by hand, which the
tests read and garble.

recover_garbled.dat (a letter O in a level) and recover_short.dat (12 rows,
too few clock edges for the samples): recover.dat-style files that
measure/recover_post.py must refuse. The post's known answers are on
waveforms synthesised in tests/test_recover_post.py.

capcorner_slice.spice (an extraction's header, two devices and three wiring
capacitors in three value forms) and capcorner_garbled.spice (a capacitor
value "4fF?"): netlists for scripts/capcorner.py's scaling, tests in
tests/test_slice_scripts.py.
