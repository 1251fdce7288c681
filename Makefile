# bukflash: 3-bit 250 MS/s flash ADC hard macro on SKY130.
#   make ramp    the main job: the whole ADC at tt on a slow ramp, printing its transitions
#   make test    the tests: measure/ unit tests, the generated-file check, then
#                `signoff run signoff/bukflash.toml`, whole (only SIGNOFF PASS is signed off)
# Both start with `setup`, which installs the Python packages that measure/ imports.
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/bukflash.toml
STAMP := build/.setup

.PHONY: setup ramp test pytest check-generated signoff encoder-netlist enc-bench sim clean

setup: $(STAMP)
$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for t in signoff ngspice yosys iverilog vvp; do \
	  command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	@mkdir -p build && touch $@

ramp: setup
	signoff sim $(CONFIG) adc_ramp --corner tt

test: setup pytest check-generated signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

# The encoder's kit-cell netlist is generated and committed: regenerate it and
# fail if it differs from the committed copy.
check-generated: setup
	bash scripts/gen_encoder_spice.sh
	git diff --exit-code -- spice/encoder.spice

signoff: setup
	signoff run $(CONFIG)

encoder-netlist:
	bash scripts/gen_encoder_spice.sh

enc-bench:
	bash scripts/enc_bench.sh

# One bench at one corner while designing: make sim BENCH=preamp_ac CORNER=tt
BENCH ?= preamp_ac
CORNER ?= tt
sim: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
