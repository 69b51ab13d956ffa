# ---------------------------------------------------------------------------
# Makefile  build, whole-circuit calibration at tt, tests
# ---------------------------------------------------------------------------

PYTHON  ?= python3
BUILD   := build
VVP     := $(BUILD)/rtl/whamult_cal_cosim.vvp
RTL     := rtl/whamult_cal.sv rtl/whamult_cal_cosim.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl calibrate pytest test clean

all: rtl

rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s whamult_cal_cosim -o $@ $(RTL)

# whole circuit from power-up at the typical corner, figures on stdout
calibrate: rtl
	signoff sim signoff/whamult.toml calibrate --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

test: rtl pytest
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
