Test inputs written by the project for measure/ (not taken from elsewhere):
small wrdata-style files, good and deliberately broken. Longer waveforms are
synthesised inside tests/test_measure.py with fixed seeds.
