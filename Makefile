# ==============================================================================
# Makefile  build, simulate and sign off morel-ladder
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/morel_ladder.toml
CORNER  ?= tt

.PHONY: all build gmid capacitors layout extracted sim unit signoff test clean slice variant hd3-mismatch \
        crossings response plots

all: build

# ------------------------------------------------------------------------------
# Build from source
# ------------------------------------------------------------------------------

build: gmid capacitors layout extracted

gmid:
	$(PYTHON) design/gmid.py --out build/gmid

# sign-off compares these with the committed circuits/capacitors.spice
capacitors:
	@mkdir -p build
	$(PYTHON) design/coefficients.py --write build/capacitors.spice \
	  --write-loads build/capacitor_loads.spice

# drawn class-AB integrator, never committed
layout:
	@mkdir -p build/gds
	$(PYTHON) layout/integ3.py --out build/gds/integ3.gds

# Magic's extraction, with each set of parallel fingers as one device, which
# the filter simulates a third faster with the same figures
extracted: layout capacitors
	grep -v '^extracted' signoff/integ3.toml > build/extract_integ3.toml
	signoff extract build/extract_integ3.toml integ3
	$(PYTHON) layout/merge_fingers.py build/extracted/integ3.spice \
	  build/extracted/integ3_merged.spice

# ------------------------------------------------------------------------------
# Simulation and sign-off
# ------------------------------------------------------------------------------

sim:
	signoff sim $(CONFIG) tones --corner $(CORNER)

unit:
	$(PYTHON) -m pytest

# the drawn integrator first, then the filter; both verdicts are printed
signoff:
	status=0; signoff run signoff/integ3.toml || status=1; \
	  signoff run $(CONFIG) || status=1; exit $$status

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
# variant, it does not run build first but takes the layout and extraction of
# integ3 as they are, so that it can run in a copy of a built tree.
response: build/gds/integ3.gds build/extracted/integ3_merged.spice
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
plots:
	$(PYTHON) doc/plots.py doc --response doc/data/response_tt.csv \
	  --hd3 doc/data/hd3_tt.dat --startup doc/data/startup_tt.dat \
	  $(if $(wildcard doc/data/noise.csv),--noise doc/data/noise.csv)
