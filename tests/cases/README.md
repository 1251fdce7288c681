Test inputs written by the project for measure/ (not taken from elsewhere):
small wrdata-style files, good and deliberately broken. Longer waveforms are
synthesised inside tests/test_measure.py with fixed seeds.

wake_one_release.dat, wake_garbled.dat, wake_no_vbn.dat: adc_wake-style
files (0.5 ns rows) that measure/wake_post.py must refuse: a single PD
release where the bench makes four or more, a non-numeric level, and a
file without the VBN column.

model_spectrum_small.csv: a model_spectrum.csv of the form model_sine
writes (freq_hz,dbfs, one row a bin from 0 to fs/2), 65 bins at 250 MS/s
with a tone at bin 61 (119.14 MHz), written with a fixed seed for
tests/test_datasheet.py; model_spectrum_garbled.csv (a non-numeric level)
and model_spectrum_no_dbfs.csv (a wrong header) must be refused.

sheet.toml, sheet_run/ (report.json, spec/values.csv, two run folders'
cells.spice): a small configuration and a signoff-style report with a row
of each kind of limit, for measure/sheet.py; sheet_values_garbled.csv has a
non-numeric value and must be refused.
