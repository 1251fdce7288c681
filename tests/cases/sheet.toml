# A small configuration for tests/test_datasheet.py (measure/sheet.py): rows
# of each kind of limit, read against sheet_run/report.json and its values.csv.
kind = "models"
kit = "sky130"

[[cell]]
name = "slice"
schematic = "spice/slice.spice"

[[bench]]
name = "preamp_ac"
deck = "benches/preamp_ac.sp"

[[bench]]
name = "enc_bench"
command = "make -s enc-bench"

[[spec]]
name = "preamp_bw"
figure = "preamp_ac.bw_mhz"
min = 500
unit = "MHz"
about = "Bandwidth | a lone min"

[[spec]]
name = "pulses"
figure = "clkdrv_tran.clki_pulses"
min = 8
max = 8
unit = "pulses"
about = "An exact count"

[[spec]]
name = "offset"
figure = "comp_offset.vos_mv"
max = 10
unit = "mV"
samples = 30
statistic = "sigma"
about = "A sigma"

[[spec]]
name = "area"
figure = "slice.area_um2"
stretch = true
unit = "um2"
about = "Reported"

[[spec]]
name = "failures"
figure = "enc_bench.failures"
max = 0
unit = "failures"
about = "A command bench"

[[spec]]
name = "agreement"
figure = "model_tt.dev_lsb"
max = 0.1
unit = "LSB"
about = "Not built: a verdict with no figure"
