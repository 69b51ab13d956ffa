# ---------------------------------------------------------------------------
# Makefile  build, whole-circuit calibration at tt, tests
# ---------------------------------------------------------------------------

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
BUILD    := build
VVP      := $(BUILD)/rtl/whamult_cal_cosim.vvp
RTL      := rtl/whamult_cal.sv rtl/whamult_cal_cosim.sv
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl layout layout-image calibrate offset-sigma drift-sigma offset-split live-input cm-step crossings model logic flow flow-image plots table pytest test clean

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

# offset and trim spread over 50 mismatch samples at ss_cold and ff_hot,
# the corners where the follower offset and the trim step are largest (about
# 150 CPU minutes). A missed row does not stop the spread; a run that gave no
# figures makes offset_sigma.py fail.
SIGMA_CORNERS := ss_cold ff_hot
JOBS          ?= 8
offset-sigma: rtl layout
	for corner in $(SIGMA_CORNERS); do \
	    signoff sim signoff/whamult.toml calibrate --corner $$corner --samples 50 -j $(JOBS) \
	        --out $(BUILD)/recorded/offset_sigma_$$corner > $(BUILD)/recorded_offset_sigma_$$corner.log 2>&1; \
	    signoff sim signoff/whamult.toml trim_sweep --corner $$corner --samples 50 -j $(JOBS) \
	        --out $(BUILD)/recorded/trim_sigma_$$corner > $(BUILD)/recorded_trim_sigma_$$corner.log 2>&1; \
	    grep -E "^row " $(BUILD)/recorded_offset_sigma_$$corner.log $(BUILD)/recorded_trim_sigma_$$corner.log; \
	    $(PYTHON) tools/offset_sigma.py $(BUILD)/recorded/offset_sigma_$$corner/spec/values.csv \
	        $(BUILD)/recorded/trim_sigma_$$corner/spec/trim_sweep $$corner || exit 1; \
	done

# drift bench over 50 mismatch samples a corner: the spread of the drift rows
# and the range of codes that the untrimmed offset needs at both ends
drift-sigma: layout
	for corner in $(SIGMA_CORNERS); do \
	    signoff sim signoff/whamult.toml drift --corner $$corner --samples 50 -j $(JOBS) \
	        --out $(BUILD)/recorded/drift_sigma_$$corner > $(BUILD)/recorded_drift_sigma_$$corner.log 2>&1; \
	    grep -E "^(row |drift )" $(BUILD)/recorded_drift_sigma_$$corner.log || exit 1; \
	done

# recorded runs outside CI, one folder a run, JOBS runs at a time; a run
# that misses a row is kept and reported, never retried
RECORDED := runs/recorded.toml

live-input: rtl layout
	printf '%s\n' tt ss_cold | xargs -P $(JOBS) -I{} sh -c \
	    'signoff sim $(RECORDED) live_input --corner {} --out $(BUILD)/recorded/live_input_{} > $(BUILD)/recorded_live_input_{}.log 2>&1; tail -n 3 $(BUILD)/recorded_live_input_{}.log'

cm-step: rtl layout
	printf '%s\n' tt ss_cold ss_hot ff_hot | xargs -P $(JOBS) -I{} sh -c \
	    'signoff sim $(RECORDED) cm_step --corner {} --out $(BUILD)/recorded/cm_step_{} > $(BUILD)/recorded_cm_step_{}.log 2>&1; tail -n 3 $(BUILD)/recorded_cm_step_{}.log'

# untrimmed offset sensitivity of every core and load MOSFET at both ends of
# the temperature range, one line a device. The bench alters devices by their
# schematic names, so it runs on the schematic core.
SPLIT_CORNERS := tt_cold tt_hot
SPLIT_TABLE   := $(BUILD)/recorded/offset_split.txt

offset-split:
	mkdir -p $(BUILD)/recorded
	rm -f $(SPLIT_TABLE)
	printf '%s\n' $(SPLIT_CORNERS) | xargs -P $(JOBS) -I{} sh -c \
	    'rm -rf $(BUILD)/recorded/offset_split_{}; signoff sim $(RECORDED) offset_split --corner {} --schematic --samples 0 --out $(BUILD)/recorded/offset_split_{} > $(BUILD)/recorded_offset_split_{}.log 2>&1; tail -n 2 $(BUILD)/recorded_offset_split_{}.log'
	$(PYTHON) tools/offset_split.py table \
	    $(foreach corner,$(SPLIT_CORNERS),$(BUILD)/recorded/offset_split_$(corner)/spec/offset_split/$(corner)/offset_split.txt) \
	    > $(SPLIT_TABLE) || { rm -f $(SPLIT_TABLE); exit 1; }
	cat $(SPLIT_TABLE)

# transfer at the 40 crossings of process, supply, temperature and passives
# in the generated configuration, the other benches at the crossings of
# runs/recorded.toml, then the table of the transfer runs
CROSSING_CONFIG    := $(BUILD)/crossings.toml
TRANSFER_CROSSINGS := $(foreach process,tt ss ff sf fs,$(foreach vdd,1v7 1v9,$(foreach temp,cold hot,$(foreach passives,low high,$(process)_$(vdd)_$(temp)_$(passives)))))
OTHER_CROSSINGS    := ff_low_hot ss_high_hot tt_low_cold sf_low_cold fs_low_cold sf_low_hot fs_low_hot
BENCHES            := trim_sweep bandwidth cmfb_loop follower_loop powerup calibrate
CROSSING_TABLE     := $(BUILD)/recorded/crossings.rst

$(CROSSING_CONFIG): runs/crossings.tcl
	mkdir -p $(dir $@)
	tclsh runs/crossings.tcl $@

# A run without figures is reported rather than failed, so that one bad
# crossing stops neither xargs nor make. The table still refuses it.
crossings: rtl layout $(CROSSING_CONFIG)
	mkdir -p $(BUILD)/recorded
	rm -f $(CROSSING_TABLE)
	printf '%s\n' $(TRANSFER_CROSSINGS) | xargs -P $(JOBS) -I{} sh -c \
	    'rm -rf $(BUILD)/recorded/transfer_{}; signoff sim $(CROSSING_CONFIG) transfer --corner {} --samples 0 --out $(BUILD)/recorded/transfer_{} > $(BUILD)/recorded_transfer_{}.log 2>&1; grep -E "^(row|transfer )" $(BUILD)/recorded_transfer_{}.log || echo "transfer {}: no figures, see $(BUILD)/recorded_transfer_{}.log"'
	for bench in $(BENCHES); do for corner in $(OTHER_CROSSINGS); do echo $$bench $$corner; done; done | \
	    xargs -r -P $(JOBS) -L 1 sh -c \
	    'rm -rf $(BUILD)/recorded/$$0_$$1; signoff sim $(RECORDED) $$0 --corner $$1 --samples 0 --out $(BUILD)/recorded/$$0_$$1 > $(BUILD)/recorded_$$0_$$1.log 2>&1; grep -E "^(row|$$0 )" $(BUILD)/recorded_$$0_$$1.log || echo "$$0 $$1: no figures, see $(BUILD)/recorded_$$0_$$1.log"'
	$(PYTHON) tools/crossings_table.py $(CROSSING_TABLE) $(BUILD)/recorded $(TRANSFER_CROSSINGS)
	cat $(CROSSING_TABLE)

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
	$(KLAYOUT_PYTHON) tools/layout_image.py \
	    $(FLOW_RUN)/spec/flow/tt/orfs/results/sky130hd/whamult_cal/base/6_final.gds \
	    $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyp doc/plots/whamult_cal_layout.png

# drawn core from the current GDS
layout-image: layout
	$(KLAYOUT_PYTHON) tools/layout_image.py $(GDS) \
	    $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp doc/plots/whamult_core_layout.png

# datasheet curves and table from the last signoff run (needs matplotlib)
SPEC := $(BUILD)/signoff/whamult/spec
plots:
	$(PYTHON) tools/plot_datasheet.py transfer $(SPEC)/transfer/tt tt
	$(PYTHON) tools/plot_datasheet.py transfer $(SPEC)/transfer/ff_cold ff_cold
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
