IVERILOG ?= iverilog
BUILD    := build

RTL      := rtl/sequencer.sv
COSIM    := $(BUILD)/rtl/sequencer_cosim.vvp
LOGIC_TB := $(BUILD)/rtl/sequencer_tb.vvp

.PHONY: all rtl clean

all: rtl

rtl: $(COSIM) $(LOGIC_TB)

$(COSIM): $(RTL) benches/sequencer_cosim.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $^

$(LOGIC_TB): $(RTL) tests/logic/sequencer_tb.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $^

clean:
	rm -rf $(BUILD)/rtl
