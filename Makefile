# ---------------------------------------------------------------------------
# Makefile  build, whole-circuit calibration at tt, tests
# ---------------------------------------------------------------------------

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
BUILD    := build
VVP      := $(BUILD)/rtl/whamult_cal_cosim.vvp
RTL      := rtl/whamult_cal.sv rtl/whamult_cal_cosim.sv
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl layout calibrate offset-sigma live-input cm-step crossings model logic flow flow-image plots table pytest test clean

all: rtl

rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s whamult_cal_cosim -o $@ $(RTL)

# drawn core, GDS and .mag cells in build/layout
GDS := $(BUILD)/layout/whamult_core.gds

layout: $(GDS)

$(GDS): layout/whamult_core.tcl circuits/whamult_core.spice
	mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    layout/whamult_core.tcl > $(BUILD)/layout/magic.log 2>&1
	@test -s $@ || { tail -20 $(BUILD)/layout/magic.log; exit 1; }

# whole circuit from power-up at the typical corner, figures on stdout
calibrate: rtl
	signoff sim signoff/whamult.toml calibrate --corner tt

# offset and trim spread over 50 mismatch samples at ff_hot, the corner
# with the largest step (about 200 CPU minutes). A missed row does not stop
# the spread; a run that gave no figures makes offset_sigma.py fail.
SIGMA_CORNER := ff_hot
JOBS         ?= 8
offset-sigma: rtl layout
	-signoff sim signoff/whamult.toml calibrate --corner $(SIGMA_CORNER) --samples 50 -j $(JOBS) \
	    --out $(BUILD)/recorded/offset_sigma
	$(PYTHON) tools/offset_sigma.py $(BUILD)/recorded/offset_sigma/spec/values.csv $(SIGMA_CORNER)

# recorded runs outside CI, one folder a run, JOBS runs at a time; a run
# that misses a row is kept and reported, never retried
RECORDED  := runs/recorded.toml
CROSSINGS := ff_low_hot ff_low_cold ss_high_hot
BENCHES   := transfer bandwidth cmfb_loop follower_loop powerup calibrate

live-input: rtl layout
	printf '%s\n' tt ss_cold | xargs -P $(JOBS) -I{} sh -c \
	    'signoff sim $(RECORDED) live_input --corner {} --out $(BUILD)/recorded/live_input_{} > $(BUILD)/recorded_live_input_{}.log 2>&1; tail -n 3 $(BUILD)/recorded_live_input_{}.log'

cm-step: rtl layout
	printf '%s\n' tt ss_cold ss_hot ff_hot | xargs -P $(JOBS) -I{} sh -c \
	    'signoff sim $(RECORDED) cm_step --corner {} --out $(BUILD)/recorded/cm_step_{} > $(BUILD)/recorded_cm_step_{}.log 2>&1; tail -n 3 $(BUILD)/recorded_cm_step_{}.log'

crossings: rtl layout
	for bench in $(BENCHES); do for corner in $(CROSSINGS); do echo $$bench $$corner; done; done | \
	    xargs -P $(JOBS) -L 1 sh -c \
	    'signoff sim $(RECORDED) $$0 --corner $$1 --samples 0 --out $(BUILD)/recorded/$$0_$$1 > $(BUILD)/recorded_$$0_$$1.log 2>&1; grep -E "^(row|$$0 )" $(BUILD)/recorded_$$0_$$1.log'

# model bench at the typical corner, figures on stdout
model: layout
	signoff sim signoff/whamult.toml model --corner tt

# logic bench and reset test, figures on stdout
logic:
	signoff sim signoff/whamult.toml logic --out $(BUILD)/logic

# calibration logic through ORFS, figures on stdout
FLOW_RUN       := $(BUILD)/flow
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

flow:
	signoff sim signoff/whamult.toml flow --out $(FLOW_RUN)

# routed layout of the calibration logic, outside CI
flow-image: flow
	$(KLAYOUT_PYTHON) flow/layout_image.py $(FLOW_RUN)/spec/flow/tt

# datasheet curves and table from the last signoff run (needs matplotlib)
SPEC := $(BUILD)/signoff/whamult/spec
plots:
	$(PYTHON) tools/plot_datasheet.py transfer $(SPEC)/transfer/tt tt
	$(PYTHON) tools/plot_datasheet.py transfer $(SPEC)/transfer/ss_cold ss_cold
	$(PYTHON) tools/plot_datasheet.py timing $(SPEC)/calibrate/tt tt

# electrical characteristics of the datasheet; RUN names the signoff run
table:
	@test -n "$(RUN)" || { echo "RUN must name the signoff run"; exit 1; }
	$(PYTHON) tools/datasheet_table.py doc/electrical.rst "$(RUN)" \
	    signoff/whamult.toml:$(SPEC)/values.csv \
	    signoff/whamult_core.toml:$(BUILD)/signoff/whamult_core/spec/values.csv

pytest:
	$(PYTHON) -m pytest -q tests

test: rtl layout pytest
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
