# Oshtrim build and checks

BUILD := build/rtl
RTL := rtl/phasegen.sv
MODEL := rtl/oshtrim_model.sv
PARAMS := tests/cases/model_params_example.txt
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: all rtl gds rules test test-rtl test-python signoff check chain crossings clean flow flow-png \
	model-params model-sweep model-draws idd-sweep settle-curve plots

all: rtl gds

rtl: $(BUILD)/phasegen.vvp $(BUILD)/reset_tb.vvp $(BUILD)/phase_bench.vvp $(BUILD)/model_sweep.vvp

$(BUILD)/phasegen.vvp: rtl/phasegen_cosim.sv $(RTL)
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ -s phasegen_cosim rtl/phasegen_cosim.sv $(RTL)

$(BUILD)/reset_tb.vvp: tb/phasegen_reset_tb.sv $(RTL)
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ -s phasegen_reset_tb tb/phasegen_reset_tb.sv $(RTL)

$(BUILD)/phase_bench.vvp: tb/phase_bench.sv $(MODEL) $(RTL)
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ -s phase_bench tb/phase_bench.sv $(MODEL) $(RTL)

$(BUILD)/model_sweep.vvp: tb/model_sweep.sv $(MODEL) $(RTL)
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ -s model_sweep tb/model_sweep.sv $(MODEL) $(RTL)

test-rtl: $(BUILD)/reset_tb.vvp $(BUILD)/phase_bench.vvp
	vvp -n $(BUILD)/reset_tb.vvp
	vvp -n $(BUILD)/phase_bench.vvp +params=$(PARAMS)

# Drawn core
gds: build/gds/core.gds

# The kit's PCell library writes each preprocessed module to the temporary folder under a
# fixed name and deletes it after loading, so two builds at once (the fault copies) can
# remove each other's file. Each build gets its own temporary folder.
build/gds/core.gds: $(wildcard layout/*.py)
	mkdir -p build/gds build/tmp
	TMPDIR=$(abspath build/tmp) python3 -m layout.core $@

# Our own latch-up tie and wide-metal spacing rules on the core
rules: build/gds/core.gds
	python3 layout/rules.py $<

test-python:
	python3 -m pytest -q tests

test: rtl test-rtl test-python

# Every configuration in signoff/, whole, one after the other
signoff: rtl gds
	status=0; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  signoff run $$config || status=1; \
	done; exit $$status

check: test gds rules plots signoff

# The whole chain at the typical corner
chain: rtl
	signoff sim signoff/oshtrim.toml chain --corner tt

clean:
	rm -rf build

# Phase logic through the stock OpenROAD flow, afresh in build/flow
FLOW_HOME ?= /opt/orfs/flow
FLOW_RESULTS := build/flow/results/ihp-sg13g2/phasegen/base
FLOW_INPUTS := rtl/phasegen.sv flow/run.sh flow/config.mk flow/phasegen.sdc flow/tracks.tcl flow/fastroute.tcl

flow:
	rm -rf build/flow
	sh flow/run.sh

# Generates the picture of the routed phase logic for the flow's document
flow-png: doc/phase_flow.png

doc/phase_flow.png: $(FLOW_RESULTS)/6_final.gds flow/png.py
	$${PYTHON_EXE:-python3} flow/png.py $< $(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyp $@

$(FLOW_RESULTS)/6_final.gds: $(FLOW_INPUTS)
	rm -rf build/flow
	sh flow/run.sh

# Crossings outside CI: each block's short benches at the corners that the ranges allow.
# Two extra corners with the passives against the transistors go in a scratch copy of
# the limits, never in the locked file. Logs land in build/crossings, one folder a run.
CROSSINGS := build/crossings
CROSS_BENCHES ?= startup headroom diode loop switch settle pedestal sheu chain
CROSS_AT := ff_cold:fast:temp=-20:vdd=1.32 ss_hot:slow:temp=110:vdd=1.08 ff_hot_low:fast:temp=110:vdd=1.08

$(CROSSINGS)/oshtrim.toml: signoff/oshtrim.toml signoff/oshtrim.limits.toml
	mkdir -p $(CROSSINGS)
	cp signoff/oshtrim.limits.toml $(CROSSINGS)/oshtrim.limits.toml
	printf '%s\n' '' '[[corner]]' 'name = "tt_wcs"' 'process = "tt"' 'vdd = 1.2' 'temp = 30' \
	  'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' 'params = { vcm = 0.3 }' '' \
	  '[[corner]]' 'name = "ff_wcs"' 'process = "ff"' 'vdd = 1.32' 'temp = 110' \
	  'res = "wcs"' 'cap = "wcs"' 'hbt = "bcs"' 'params = { vcm = 0.3 }' \
	  >> $(CROSSINGS)/oshtrim.limits.toml
	sed 's|^include = .*|include = "$(CROSSINGS)/oshtrim.limits.toml"|' signoff/oshtrim.toml > $@

crossings: rtl gds $(CROSSINGS)/oshtrim.toml
	for bench in $(CROSS_BENCHES); do \
	  for cross in $(CROSS_AT); do \
	    set -- $$(echo $$cross | tr ':' ' '); \
	    signoff sim signoff/oshtrim.toml $$bench --corner $$2 --at $$3 --at $$4 -j 2 \
	      --out $(CROSSINGS)/$$bench-$$1 > $(CROSSINGS)/$$bench-$$1.log 2>&1; \
	    tail -n 40 $(CROSSINGS)/$$bench-$$1.log; \
	  done; \
	  for corner in tt_wcs ff_wcs; do \
	    signoff sim $(CROSSINGS)/oshtrim.toml $$bench --corner $$corner -j 2 \
	      --out $(CROSSINGS)/$$bench-$$corner > $(CROSSINGS)/$$bench-$$corner.log 2>&1; \
	    tail -n 40 $(CROSSINGS)/$$bench-$$corner.log; \
	  done; \
	done

# Real-number model outside CI. model-params runs the model bench at each corner and keeps
# its parameter files in doc/results; the sweeps read them. The offset spread is the
# mismatch run's output offset sigma at tt and the step spread the step bench's sigma at
# slow, both from the clean-clone CI run named in README.
MODEL_RUNS := build/model
OFFSET_SIGMA_MV ?= 0.838
STEP_SIGMA_MV ?= 0.0007

model-params: rtl gds
	mkdir -p $(MODEL_RUNS) doc/results
	for corner in tt slow fast; do \
	  rm -rf $(MODEL_RUNS)/$$corner; \
	  signoff sim signoff/oshtrim.toml model --corner $$corner -j 1 --out $(MODEL_RUNS)/$$corner \
	    > $(MODEL_RUNS)/$$corner.log 2>&1 || { tail -n 20 $(MODEL_RUNS)/$$corner.log; exit 1; }; \
	  tail -n 3 $(MODEL_RUNS)/$$corner.log; \
	  cp $(MODEL_RUNS)/$$corner/spec/model/$$corner/model_params.txt doc/results/model_params_$$corner.txt || exit 1; \
	done

model-sweep: rtl
	python3 analysis/model_sweep.py sweep tt slow fast | tee doc/results/model_sweep.txt

model-draws: rtl
	python3 analysis/model_sweep.py draws doc/results/model_params_tt.txt --count 1000 \
	  --offset-sigma-mv $(OFFSET_SIGMA_MV) --step-sigma $(STEP_SIGMA_MV) \
	  --out doc/results/model_draws_tt.csv | tee doc/results/model_draws_tt.txt

# Supply current against temperature, outside CI. Each run is about 7 minutes on one core,
# so run it as make -j 2 idd-sweep. A missed row makes signoff sim exit non-zero at the
# corners where the supply row does not apply, so the exit status is kept in the log and
# the collector judges the figure itself.
IDD := build/idd
IDD_CORNERS := tt slow fast
IDD_TEMPS := -20 30 70 110
IDD_LOGS := $(foreach corner,$(IDD_CORNERS),$(foreach temp,$(IDD_TEMPS),$(IDD)/$(corner)-$(temp).log))

$(IDD)/%.log: $(BUILD)/phasegen.vvp build/gds/core.gds
	mkdir -p $(IDD)
	stem=$*; corner=$${stem%%-*}; temp=$${stem#*-}; \
	{ echo "commit $$(git rev-parse --short HEAD)"; \
	  signoff sim signoff/oshtrim.toml chain --corner $$corner --at temp=$$temp -j 1 \
	    --out $(IDD)/$$stem 2>&1; echo "exit $$?"; } > $@.part
	mv $@.part $@

idd-sweep: $(IDD_LOGS)
	python3 doc/results/collect_idd.py $(IDD) doc/results/idd_temperature.csv

# Settling curve at slow for the datasheet, from the settle bench's VOUT record
settle-curve: $(BUILD)/phasegen.vvp build/gds/core.gds
	{ echo "commit $$(git rev-parse --short HEAD)"; \
	  signoff sim signoff/oshtrim.toml settle --corner slow -j 1 --out build/settle-curve 2>&1; \
	  echo "exit $$?"; } > build/settle-curve.log
	python3 doc/results/settle_curve.py build/settle-curve.log build/settle-curve doc/results/settle_slow.csv

# Datasheet curves from doc/results. The trim transfer needs the model's parameter file.
plots:
	status=0; \
	python3 doc/results/trim_transfer.py doc/results/model_params_tt.txt \
	  doc/results/trim_transfer.csv || status=1; \
	python3 doc/plots.py || status=1; \
	exit $$status
