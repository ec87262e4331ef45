# Oshtrim build and checks

BUILD := build/rtl
RTL := rtl/phasegen.sv
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: all rtl test test-rtl test-python signoff check chain clean

all: rtl

rtl: $(BUILD)/phasegen.vvp $(BUILD)/reset_tb.vvp

$(BUILD)/phasegen.vvp: rtl/phasegen_cosim.sv $(RTL)
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ -s phasegen_cosim rtl/phasegen_cosim.sv $(RTL)

$(BUILD)/reset_tb.vvp: tb/phasegen_reset_tb.sv $(RTL)
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ -s phasegen_reset_tb tb/phasegen_reset_tb.sv $(RTL)

test-rtl: $(BUILD)/reset_tb.vvp
	vvp -n $<

test-python:
	python3 -m pytest -q tests

test: rtl test-rtl test-python

# Every configuration in signoff/, whole, one after the other
signoff: rtl
	status=0; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  signoff run $$config || status=1; \
	done; exit $$status

check: test signoff

# The whole chain at the typical corner
chain: rtl
	signoff sim signoff/oshtrim.toml chain --corner tt

clean:
	rm -rf build
