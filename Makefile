# ============================================================================
# Makefile                 Build rules for LOUPE simulation models
# ============================================================================

IVERILOG ?= iverilog
BUILD    := build/rtl

RTL_SOURCES := rtl/loupe_ctrl_cosim.sv rtl/loupe_ctrl.sv

.PHONY: rtl clean

# ----------------------------------------------------------------------------
# Controller image for d_cosim
# ----------------------------------------------------------------------------

rtl: $(BUILD)/loupe_ctrl_cosim.vvp

$(BUILD)/loupe_ctrl_cosim.vvp: $(RTL_SOURCES) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s loupe_ctrl_cosim -o $@ $(RTL_SOURCES)

$(BUILD):
	mkdir -p $@

clean:
	rm -rf build/rtl
