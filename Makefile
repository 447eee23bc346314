# ------------------------------------------------------------------------------
# Makefile
# Build, test and sign-off targets of LOUPE
# ------------------------------------------------------------------------------

PYTHON   ?= python3
IVERILOG ?= iverilog
BUILD    := build/rtl

COSIM_SOURCES := benches/calibrate_cosim.sv benches/reference_search.sv rtl/loupe_ctrl.sv

.PHONY: setup rtl test calibrate signoff clean

# ---------------------------------------------------------------- set-up
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest

# ---------------------------------------------------------------- controller image for d_cosim
rtl: $(BUILD)/calibrate_cosim.vvp

$(BUILD)/calibrate_cosim.vvp: $(COSIM_SOURCES) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s calibrate_cosim -o $@ $(COSIM_SOURCES)

$(BUILD):
	mkdir -p $@

# ---------------------------------------------------------------- tests
test: setup
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------- main job
# Power-up, calibration and the 600 e- and 150 e- pulses at the typical corner.
# The run takes a few minutes, so its progress marks are printed as they come.
CAL_LOG := build/signoff/loupe.sim.calibrate/spec/calibrate/tt/run.log

calibrate: setup rtl
	@rm -f $(CAL_LOG)
	@signoff sim signoff/loupe.toml calibrate --corner tt & job=$$!; \
	while kill -0 $$job 2>/dev/null; do \
	    sleep 20; \
	    mark=$$(grep -h '^progress:' $(CAL_LOG) 2>/dev/null | tail -n 1); \
	    [ -z "$$mark" ] || [ "$$mark" = "$$last" ] || echo "calibrate $$mark"; \
	    last=$$mark; \
	done; \
	wait $$job

signoff: setup rtl
	signoff run signoff/loupe.toml

clean:
	rm -rf build
