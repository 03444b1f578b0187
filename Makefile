# ==============================================================================
# Makefile  build, simulate and sign off morel-ladder
# ==============================================================================

PYTHON    := python3
CONFIG    := signoff/morel_ladder.toml
CORNER    ?= tt

VENV      := build/venv
VENV_DONE := $(VENV)/installed
GMID      := build/gmid/gmid_all.csv
CAPS      := build/capacitors.spice build/capacitor_loads.spice
GDS       := build/gds/integ3.gds
EXTRACTED := build/extracted/integ3_merged.spice

# Every recipe finds the venv's python3 first, and so do the command benches
# that signoff starts. The venv itself is made with the caller's python3.
HOST_PATH   := $(PATH)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# Magic, which the extraction starts, exits on signal 11 without HOME, so a
# missing or unusable HOME becomes build/home.
ifeq ($(shell test -n "$$HOME" && test -d "$$HOME" && test -w "$$HOME" && echo ok),)
export HOME := $(CURDIR)/build/home
$(shell mkdir -p build/home)
endif

.PHONY: all venv build gmid capacitors layout extracted sim unit signoff test clean slice variant \
        hd3-mismatch crossings response plots

all: build

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

venv: $(VENV_DONE)

$(VENV_DONE): requirements.txt
	PATH="$(HOST_PATH)" python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Build from source
# ------------------------------------------------------------------------------

build: gmid capacitors layout extracted

gmid: $(GMID)

capacitors: $(CAPS)

layout: $(GDS)

extracted: $(EXTRACTED)

$(GMID): design/gmid.py | $(VENV_DONE)
	$(PYTHON) design/gmid.py --out build/gmid

# sign-off compares these with the committed circuits/capacitors.spice
$(CAPS) &: design/coefficients.py | $(VENV_DONE)
	@mkdir -p build
	$(PYTHON) design/coefficients.py --write build/capacitors.spice \
	  --write-loads build/capacitor_loads.spice

# drawn class-AB integrator, never committed
$(GDS): layout/integ3.py | $(VENV_DONE)
	@mkdir -p build/gds
	$(PYTHON) layout/integ3.py --out $@

# Magic's extraction, with each set of parallel fingers as one device, which
# the filter simulates a third faster with the same figures
$(EXTRACTED): $(GDS) build/capacitors.spice signoff/integ3.toml layout/merge_fingers.py \
              circuits/integ3.spice circuits/ota_ab.spice circuits/cmfb_sc.spice \
              circuits/tgate.spice circuits/capacitors.spice
	grep -v '^extracted' signoff/integ3.toml > build/extract_integ3.toml
	signoff extract build/extract_integ3.toml integ3
	$(PYTHON) layout/merge_fingers.py build/extracted/integ3.spice $@

# ------------------------------------------------------------------------------
# Simulation and sign-off
# ------------------------------------------------------------------------------

sim: $(EXTRACTED) | $(VENV_DONE)
	signoff sim $(CONFIG) tones --corner $(CORNER) --samples 0

unit: | $(VENV_DONE)
	$(PYTHON) -m pytest

# The drawn integrator's sign-off runs beside the filter's, whose longest runs
# start first, and its report follows the filter's. Both verdicts and the
# open items are printed whatever the outcome.
signoff: build
	status=0; signoff run signoff/integ3.toml > build/integ3.signoff.log 2>&1 & block=$$!; \
	  signoff run $(CONFIG) || status=1; \
	  wait $$block || status=1; \
	  echo; cat build/integ3.signoff.log || status=1; \
	  echo; echo "Open items (signoff/pending)"; cat signoff/pending || status=1; \
	  exit $$status

test: build unit signoff

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Timing slice, outside CI
# ------------------------------------------------------------------------------

slice:
	@mkdir -p build
	printf '%s\n' 'include = "signoff/morel_ladder.limits.toml"' '[library]' \
	  'cells = ["bias", "clkgen", "tgate", "ota_fc", "ota_ab", "cmfb_sc"]' \
	  'schematic = "circuits/{cell}.spice"' '[[cell]]' 'name = "integ3"' \
	  'layout = "build/gds/integ3.gds"' \
	  'schematic = ["circuits/integ3.spice", "circuits/capacitors.spice"]' \
	  '[[bench]]' 'name = "slice"' \
	  'deck = "benches/slice.sp"' > build/slice.toml
	/usr/bin/time -f "slice $(CORNER): %e s wall, %U s user" \
	  signoff sim build/slice.toml slice --corner $(CORNER) --samples 0

# ------------------------------------------------------------------------------
# Runs outside CI, recorded in doc/open_runs.rst
# ------------------------------------------------------------------------------

# make variant VARIANT=convergence_hd3 (or adc_early_tones, adc_late_hd3, ...)
variant: build
	bench=$$($(PYTHON) benches/variants.py $(VARIANT)) && \
	  signoff sim build/variants/$(VARIANT)/run.toml $$bench --corner $(CORNER) --samples 0

# 13 small tones from 5 to 160 kHz at once: make response CORNER=tt. Unlike
# variant, it builds the layout and extraction of integ3 only when they are
# missing and otherwise takes them as they are, so that it can run in a copy
# of a built tree.
response: | $(GDS) $(EXTRACTED) $(VENV_DONE)
	bench=$$($(PYTHON) benches/variants.py response) && \
	  signoff sim build/variants/response/run.toml $$bench --corner $(CORNER) --samples 0

# hd3 over eight mismatch samples at a cold corner: make hd3-mismatch CORNER=ss_cold
hd3-mismatch: build
	signoff sim $(CONFIG) hd3 --corner $(CORNER) --samples 8

# each block's shortest bench at the crossings of the specification's ranges
CROSSINGS := x_ss_cold_36 x_ff_hot_30 x_ss_bcs x_ff_wcs x_ss_cold_bcs
crossings: build
	for corner in $(CROSSINGS); do \
	  for bench in clock tgate_ron bias_startup ota_fc_dc ota_ab_dc ota_ab_settle; do \
	    signoff sim benches/crossings/blocks.toml $$bench --corner $$corner --samples 0; \
	  done; \
	  signoff sim benches/crossings/integ3.toml integ3_gain --corner $$corner; \
	done

# ------------------------------------------------------------------------------
# Datasheet plots from the recorded runs in doc/data
# ------------------------------------------------------------------------------

# noise.png only once the model's noise.csv is in doc/data
plots: | $(VENV_DONE)
	$(PYTHON) doc/plots.py doc --response doc/data/response_tt.csv \
	  --hd3 doc/data/hd3_tt.dat --startup doc/data/startup_tt.dat \
	  $(if $(wildcard doc/data/noise.csv),--noise doc/data/noise.csv)
