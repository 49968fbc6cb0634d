IVERILOG ?= iverilog
PYTHON_EXE ?= python3
BUILD    := build

RTL      := rtl/sequencer.sv
COSIM    := $(BUILD)/rtl/sequencer_cosim.vvp
LOGIC_TB := $(BUILD)/rtl/sequencer_tb.vvp

.PHONY: all rtl layout extracted setup test convert signoff clean crossings crossings-convert mismatch picture plots

all: rtl layout extracted

setup:
	bash scripts/setup.sh

test: rtl
	python3 -m pytest -q tests
	vvp -n $(LOGIC_TB)

# Four DC inputs, each after an input beyond full scale, through the whole converter at tt
convert: setup rtl extracted
	signoff sim signoff/adc.toml convert --corner tt

signoff: rtl extracted
	signoff run signoff/adc.toml
	signoff run signoff/stage1.toml

rtl: $(COSIM) $(LOGIC_TB)

$(COSIM): $(RTL) benches/sequencer_cosim.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $^

$(LOGIC_TB): $(RTL) tests/logic/sequencer_tb.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $^

clean:
	rm -rf $(BUILD)/rtl

# Stage 1 layout from the kit's PCells, with every size read from the netlists
layout: $(BUILD)/gds/stage1.gds

STAGE1_NETLISTS := cells/stage1.spice cells/ota.spice cells/tgate.spice

$(BUILD)/gds/stage1.gds: layout/stage1.py layout/netlist.py $(STAGE1_NETLISTS)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout STAGE1_GDS=$@ klayout -zz -r $<

# Magic's extraction of stage 1 with its fingers joined, which the converter benches simulate
extracted: $(BUILD)/extracted/stage1_merged.spice

$(BUILD)/extracted/stage1_merged.spice: $(BUILD)/gds/stage1.gds scripts/merge_fingers.py
	signoff extract layout/extract.toml stage1
	python3 scripts/merge_fingers.py $(BUILD)/extracted/stage1.spice $@

# Short benches at the crossings of the specification's ranges, outside CI. Each run's figures
# go to build/crossings/CORNER.log; a missed row is recorded there, not hidden.
CROSSINGS       := ff_cold ff_hot_low ss_cold_shift sf_cold_shift ss_bcs ff_wcs tt_hot_low ss_hot_shift
CROSSING_BENCHES := drivers loop1 loop2 cmfb refbuf cmbuf startup comparator

crossings: rtl extracted
	@mkdir -p $(BUILD)/crossings
	@for corner in $(CROSSINGS); do \
	    for bench in $(CROSSING_BENCHES); do \
	        signoff sim benches/crossings.toml $$bench --corner $$corner \
	            --out $(BUILD)/signoff/crossings_$$corner || echo "crossing run failed: $$bench at $$corner"; \
	    done > $(BUILD)/crossings/$$corner.log 2>&1 & \
	done; wait
	@grep -h "^row" $(BUILD)/crossings/*.log

# The convert bench at each crossing, eight conversions; about 35 minutes a corner
crossings-convert: rtl extracted
	@mkdir -p $(BUILD)/crossings
	@for corner in $(CROSSINGS); do \
	    signoff sim benches/crossings.toml convert --corner $$corner \
	        --out $(BUILD)/signoff/crossings_convert_$$corner > $(BUILD)/crossings/convert_$$corner.log 2>&1 & \
	done; wait
	@grep -h "^row" $(BUILD)/crossings/convert_*.log

# Shorted-input offset over 50 mismatch seeds at tt and at ss_cold, outside CI
mismatch: rtl extracted
	@mkdir -p $(BUILD)/mismatch
	signoff sim signoff/adc.toml offset --corner tt,ss_cold --samples 50 -j 3 \
	    --out $(BUILD)/signoff/mismatch > $(BUILD)/mismatch/run.log 2>&1
	python3 scripts/mismatch.py $(BUILD)/signoff/mismatch | tee $(BUILD)/mismatch/summary.txt

# Datasheet plots from the last `signoff run signoff/adc.toml` and `make mismatch`, committed
plots:
	python3 scripts/plots.py $(BUILD)/signoff/adc $(BUILD)/signoff/mismatch doc

# Layout picture for the README, committed
picture: $(BUILD)/gds/stage1.gds
	STAGE1_GDS=$< STAGE1_PNG=doc/stage1_layout.png $(PYTHON_EXE) layout/picture.py

# Sequencer through OpenROAD-flow-scripts, with its timing at both corners and the bench on the
# routed netlist. The work folder is build/flow.
.PHONY: flow
flow:
	python3 flow/flow.py
