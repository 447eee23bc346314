# ------------------------------------------------------------------------------
# Makefile
# Build, test and sign-off targets of LOUPE
# ------------------------------------------------------------------------------

PYTHON     ?= python3
PYTHON_EXE ?= python3
IVERILOG   ?= iverilog
BUILD      := build/rtl

RTL_SOURCES := rtl/loupe_ctrl_cosim.sv rtl/loupe_ctrl.sv

.PHONY: setup rtl layout layout-image test calibrate signoff clean

# ---------------------------------------------------------------- set-up
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest

# ---------------------------------------------------------------- controller image for d_cosim
rtl: $(BUILD)/loupe_ctrl_cosim.vvp

$(BUILD)/loupe_ctrl_cosim.vvp: $(RTL_SOURCES) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s loupe_ctrl_cosim -o $@ $(RTL_SOURCES)

$(BUILD):
	mkdir -p $@

# ---------------------------------------------------------------- drawn trim core
# PYTHON_EXE must have the klayout module
layout: build/gds/loupe_trim.gds

build/gds/loupe_trim.gds: layout/loupe_trim.py
	$(PYTHON_EXE) layout/loupe_trim.py $@

layout-image: build/gds/loupe_trim.gds
	$(PYTHON_EXE) layout/loupe_trim_image.py $< doc/loupe_trim_layout.png

# ---------------------------------------------------------------- tests
test: setup
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------- main job
# Power-up, calibration and the 600 e- and 150 e- pulses at the typical corner
calibrate: setup rtl layout
	signoff sim signoff/loupe.toml calibrate --corner tt

signoff: setup rtl layout
	signoff run signoff/loupe.toml

clean:
	rm -rf build
