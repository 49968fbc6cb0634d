IVERILOG ?= iverilog
BUILD    := build

RTL      := rtl/sequencer.sv
COSIM    := $(BUILD)/rtl/sequencer_cosim.vvp
LOGIC_TB := $(BUILD)/rtl/sequencer_tb.vvp

.PHONY: all rtl setup test convert signoff layout clean

all: rtl

setup:
	bash scripts/setup.sh

test: rtl
	python3 -m pytest -q tests
	vvp -n $(LOGIC_TB)

# Four DC inputs through the whole converter at the typical corner
convert: setup rtl
	signoff sim signoff/adc.toml convert --corner tt

signoff: rtl
	signoff run signoff/adc.toml

rtl: $(COSIM) $(LOGIC_TB)

$(COSIM): $(RTL) benches/sequencer_cosim.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $^

$(LOGIC_TB): $(RTL) tests/logic/sequencer_tb.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $^

clean:
	rm -rf $(BUILD)/rtl

# Stage 1 layout from the kit's PCells
layout: $(BUILD)/gds/stage1.gds

$(BUILD)/gds/stage1.gds: layout/stage1.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout STAGE1_GDS=$@ klayout -zz -r $<
