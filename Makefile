# bukflash: 3-bit 250 MS/s flash ADC hard macro on SKY130.
#   make ramp    the main job: the whole ADC at tt on a slow ramp, printing its transitions
#   make test    the tests: measure/ unit tests, the generated-file check, the slice's
#                layout, then `signoff run` on each configuration in signoff/, whole
#                (only SIGNOFF PASS is signed off)
#   make layout  the drawn slices, build/layout/<variant>.gds, one for each size file in
#                layout/variants/, from layout/slice.tcl in headless Magic
# Both start with `setup`, which installs the Python packages that measure/ imports.
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/bukflash.toml
STAMP := build/.setup
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SLICE_GDS := build/layout/slice.gds

.PHONY: ramp4-corners model4-tt end-trip bias-crossings noise-contrib setup ramp test pytest check-generated signoff layout layout-png encoder-netlist enc-bench enc4-bench flow datasheet model-linearity capcorner ranges sim clean

setup: $(STAMP)
$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for t in signoff ngspice yosys iverilog vvp magic klayout openroad; do \
	  command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	@mkdir -p build && touch $@

ramp: setup layout
	signoff sim $(CONFIG) adc_ramp --corner tt

test: setup pytest check-generated signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

# The encoder's kit-cell netlist is generated and committed: regenerate it and
# fail if it differs from the committed copy.
check-generated: setup
	bash scripts/gen_encoder_spice.sh
	git diff --exit-code -- spice/encoder.spice

# Every configuration in signoff/, whole: bukflash.toml (the specification's
# rows, whole ADC on the extracted slice), slice.toml (the drawn slice: DRC,
# LVS, its extracted row), crossings.toml (the slice's short benches at the
# crossings of the ranges) and mode4.toml (the 4-bit mode's rows, the
# project's own). Each runs to its verdict; a FAIL stops make.
CONFIGS := $(CONFIG) signoff/slice.toml signoff/crossings.toml signoff/mode4.toml
signoff: setup layout
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done
	@echo "== signoff/pending: what is not met, each row with its reason"
	@cat signoff/pending

# The slices' layouts, one variant a GDS: layout/slice.tcl takes a variant's
# size file (layout/variants/<variant>.tcl), sources layout/preamp.tcl and
# layout/latch.tcl (the kit's device generators, straight metal) and writes
# build/layout/<variant>.gds, whose cells carry the variant's names; the GDS
# is never committed. Magic's log goes beside it. VARIANTS lists the variants
# drawn: every size file in layout/variants/ (`slice` is the outer one).
VARIANTS ?= $(sort $(basename $(notdir $(wildcard layout/variants/*.tcl))))
LAYOUT_GDS := $(VARIANTS:%=build/layout/%.gds)
layout: $(LAYOUT_GDS)

build/layout/%.gds: layout/variants/%.tcl layout/slice.tcl layout/preamp.tcl layout/latch.tcl
	@mkdir -p $(dir $@)
	@rm -f $@
	SLICE_VARIANT=$< magic -dnull -noconsole -rcfile $(MAGICRC) layout/slice.tcl > build/layout/$*.log 2>&1 \
	  || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "layout: $@ was not written" >&2; exit 1; }
	@grep '^$*:' build/layout/$*.log

# The datasheet's picture of the outer slice, docs/slice_layout.png
# (committed), drawn from its GDS by KLayout's Python module.
layout-png: $(SLICE_GDS)
	$(PYTHON_EXE) scripts/layout_png.py $(SLICE_GDS) docs/slice_layout.png

# The datasheet's plots (docs/preamp_ac.png, adc_ramp.png, comp_offset.png,
# model_spectrum.png, adc_wake.png) and its table (docs/datasheet_table.md),
# from the run folders and reports that `make signoff` leaves under
# build/signoff/ (bukflash's spec/ folder; the report.json of bukflash, slice
# and crossings), with the slice's picture from layout-png. It fails, with
# the reason, on a missing or garbled run. DATASHEET_ARGS can point it at
# other runs (scripts/datasheet.py --help).
DATASHEET_ARGS ?=
datasheet: setup layout-png
	$(PYTHON) scripts/datasheet.py $(DATASHEET_ARGS)

# The model's long linearity record (not CI): model_sine at tt gives the parameters
# (mismatch sigma included), then 200 fixed-seed draws of the model on a fine ramp;
# INL, DNL and a code histogram in build/model_linearity/ (summary.txt), printed.
model-linearity: setup layout
	signoff sim $(CONFIG) model_sine --corner tt --out build/model_linearity/sim
	$(PYTHON) scripts/model_linearity.py build/model_linearity/sim/spec/model_sine/tt build/model_linearity --draws 200 --jobs 2

encoder-netlist:
	bash scripts/gen_encoder_spice.sh

enc-bench:
	bash scripts/enc_bench.sh

# The encoder's 4-bit mode: all 2^15 inputs against the stated bubble rule and
# the ideal code, and MODE4 changes (scripts/enc4_bench.sh, tb/enc4_tb.sv).
enc4-bench:
	bash scripts/enc4_bench.sh

# The encoder through the stock OpenROAD flow (sky130hd, slow and fast corners
# in one session, 5% derate): flow/enc_flow.sh, everything under build/flow.
flow: setup
	bash flow/enc_flow.sh

# The slice cells: every drawn variant (layout/variants/), each listed in
# signoff/ with its layout.
SLICES ?= $(VARIANTS)
comma := ,
empty :=
space := $(empty) $(empty)

# Design review E3 (not CI): the extracted slices' wiring capacitors scaled by
# the cap corner's factor, preamp_ac at ss_hot x1.19 and comp_noise at ff_hot
# x0.81, against the same runs unscaled (scripts/capcorner.py; everything
# under build/capcorner, the table in build/capcorner/capcorner.md).
capcorner: setup layout
	$(PYTHON) scripts/capcorner.py --cells $(subst $(space),$(comma),$(strip $(SLICES)))

# The ranges, whole (not CI): comp_noise and preamp_ac at the 24 combinations
# of process, supply, temperature and passive corner, at most RANGES_JOBS runs
# at once (one ngspice thread each); writes docs/ranges.md (committed).
RANGES_JOBS ?= 2
ranges: setup layout
	$(PYTHON) scripts/ranges.py --cells $(subst $(space),$(comma),$(strip $(SLICES))) --jobs $(RANGES_JOBS)

# bias_tran at every crossing of signoff/crossings.toml (not CI: its rows hold
# at the four corners in signoff/bukflash.toml), at most RANGES_JOBS at once;
# each run's figures in build/bias_crossings/CORNER.log.
bias-crossings: setup layout
	@mkdir -p build/bias_crossings
	@grep -A1 '^\[\[corner\]\]' signoff/crossings.toml | sed -n 's/^name = "\(.*\)"/\1/p' | \
	  xargs -P $(RANGES_JOBS) -I{} sh -c 'signoff sim signoff/crossings.toml bias_tran --corner {} \
	    --out build/bias_crossings/{} > build/bias_crossings/{}.log 2>&1 || { cat build/bias_crossings/{}.log; exit 1; }'
	@grep -h '^bias_tran ' build/bias_crossings/*.log

# The comparator noise by contributor (benches/noise_contrib.sp, measure/noise_contrib.py)
# of the worst slice variant at one crossing, default the worst of the ranges
# (docs/ranges.md); recorded in docs/review.md. Not CI's: CI prints the same
# figures at every crossing of signoff/crossings.toml.
NC_CORNER ?= ss_hot_lo_rlo
noise-contrib: setup layout
	signoff sim signoff/crossings.toml noise_contrib --corner $(NC_CORNER) --out build/noise_contrib

# The 4-bit slow ramp at the four corners (not CI: about 40 minutes of one
# core a run), at most RANGES_JOBS at once; each run's figures in
# build/ramp4_corners/CORNER.log, recorded in docs/review.md, failures too.
RAMP4_CORNERS ?= tt ss_cold ss_hot ff_hot
ramp4-corners: setup layout
	@mkdir -p build/ramp4_corners
	@echo $(RAMP4_CORNERS) | tr ' ' '\n' | \
	  xargs -P $(RANGES_JOBS) -I{} sh -c 'signoff sim signoff/mode4.toml adc_ramp4 --corner {} \
	    --out build/ramp4_corners/{} > build/ramp4_corners/{}.log 2>&1 || { cat build/ramp4_corners/{}.log; exit 1; }'
	@grep -h '^adc_ramp4 \|^row ' build/ramp4_corners/*.log

# The model against the transistors in 4-bit mode at tt (not CI: its
# transistor ramp takes about 40 minutes of one core); recorded in
# docs/review.md.
model4-tt: setup layout
	signoff sim signoff/mode4.toml model_tt4 --corner tt --out build/model4_tt

# The end-threshold search (design review D5; signoff/end_trip.toml: the
# extrapolated and the direct end, two interpolating latches) at the four
# corners and the twelve crossings, with its few mismatch samples at tt;
# not CI (about 1.8 min of one core a run; CI's 4-bit ramp places every
# threshold in the whole ADC at tt and ss_cold). Recorded in docs/review.md.
end-trip: setup layout
	signoff run signoff/end_trip.toml

# One bench at one corner while designing: make sim BENCH=preamp_ac CORNER=tt
BENCH ?= preamp_ac
CORNER ?= tt
sim: setup layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
