Test inputs written by the project for measure/ (not taken from elsewhere):
small wrdata-style files, good and deliberately broken. Longer waveforms are
synthesised inside tests/test_measure.py with fixed seeds.

wake_one_release.dat, wake_garbled.dat, wake_no_vbn.dat: adc_wake-style
files (0.5 ns rows) that measure/wake_post.py must refuse: a single PD
release where the bench makes four or more, a non-numeric level, and a
file without the VBN column.

model/: inputs of tests/test_model.py. bukflash_params.svh is a parameter
file of the real-number model written by hand (ideal taps, no noise or
mismatch, +25 mV offset on slice 3 alone) for the model's known-answer ramp
and its power-down run; rows_garbled.txt (a letter O in a number) and
rows_skipped_edge.txt (edge 2 missing) are model output rows that
measure/model_post.py must refuse; trip_log_failed.txt is a slice_trip log
with a failed measure and a garbled figure.
