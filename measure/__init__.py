"""bukflash measurement code: waveforms written by the benches turned into figures."""
