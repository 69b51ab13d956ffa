# ---------------------------------------------------------------------------
# Makefile  build, whole-circuit calibration at tt, tests
# ---------------------------------------------------------------------------

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
BUILD    := build
VVP      := $(BUILD)/rtl/whamult_cal_cosim.vvp
RTL      := rtl/whamult_cal.sv rtl/whamult_cal_cosim.sv
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl layout calibrate offset-sigma plots pytest test clean

all: rtl

rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s whamult_cal_cosim -o $@ $(RTL)

# drawn core, GDS and .mag cells in build/layout
layout:
	mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    layout/whamult_core.tcl > $(BUILD)/layout/magic.log 2>&1
	@test -s $(BUILD)/layout/whamult_core.gds || { tail -20 $(BUILD)/layout/magic.log; exit 1; }

# whole circuit from power-up at the typical corner, figures on stdout
calibrate: rtl
	signoff sim signoff/whamult.toml calibrate --corner tt

# untrimmed offset spread over 50 mismatch samples at ss_cold (about
# 150 CPU minutes). A missed row does not stop the spread; a run that
# gave no figures makes offset_sigma.py fail.
offset-sigma: rtl
	-signoff sim signoff/whamult.toml calibrate --corner ss_cold --samples 50
	$(PYTHON) tools/offset_sigma.py $(BUILD)/signoff/whamult.sim.calibrate/spec/values.csv ss_cold

# datasheet curves from the last signoff run (needs matplotlib)
plots:
	$(PYTHON) tools/plot_datasheet.py $(BUILD)/signoff/whamult/spec/transfer/tt tt
	$(PYTHON) tools/plot_datasheet.py $(BUILD)/signoff/whamult/spec/transfer/ss_cold ss_cold

pytest:
	$(PYTHON) -m pytest -q tests

test: rtl layout pytest
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
