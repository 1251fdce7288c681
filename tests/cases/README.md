Test inputs written by the project for measure/ (not taken from elsewhere):
small wrdata-style files, good and deliberately broken. Longer waveforms are
synthesised inside tests/test_measure.py with fixed seeds.

wake_one_release.dat, wake_garbled.dat, wake_no_vbn.dat: adc_wake-style
files (0.5 ns rows) that measure/wake_post.py must refuse: a single PD
release where the bench makes four or more, a non-numeric level, and a
file without the VBN column.
