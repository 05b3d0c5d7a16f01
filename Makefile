# zinmnc build and benches
SIGNOFF ?= signoff
CONFIG := signoff/zinmnc.toml
PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
BUILD := build

RTL := $(sort $(wildcard rtl/*.sv))
COSIM := $(BUILD)/rtl/zinmnc_cosim.vvp
TONE_COSIM := $(BUILD)/rtl/zinmnc_cosim_tone.vvp
RTL_TB := $(BUILD)/rtl/mnc_engine_tb.vvp

.PHONY: all rtl rtl-check test typ corners wake mismatch crossed rz-error signoff clean pydeps

all: rtl

# Python packages that the scripts import, installed where they are missing
pydeps:
	@$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib

# cosimulated logic
rtl: $(COSIM) $(TONE_COSIM)

$(COSIM): $(RTL) benches/zinmnc_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -s zinmnc_cosim $(RTL) benches/zinmnc_cosim.sv

# The tone variant carries its own 17/128 fs data source, clocked by CLK40 as a system's would be.
$(TONE_COSIM): $(RTL) benches/zinmnc_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -s zinmnc_cosim -Pzinmnc_cosim.TONE=1 $(RTL) benches/zinmnc_cosim.sv

# logic self-check and reset test
$(RTL_TB): $(RTL) tests/rtl/mnc_engine_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -s mnc_engine_tb tests/rtl/mnc_engine_tb.sv $(RTL)

rtl-check: $(RTL_TB)
	$(VVP) -n $(RTL_TB)

# script tests and the logic bench
test: pydeps $(RTL_TB) rtl
	$(PYTHON) tests/run_tests.py

# benches through signoff
typ: pydeps rtl pex
	$(SIGNOFF) sim $(CONFIG) whole --corner tt --out $(BUILD)/typ

corners: pydeps rtl pex
	$(SIGNOFF) sim $(CONFIG) whole --out $(BUILD)/corners

wake: pex
	$(SIGNOFF) sim $(CONFIG) wake --out $(BUILD)/wake

mismatch:
	$(SIGNOFF) sim $(CONFIG) corr_dnl --out $(BUILD)/mismatch

# loop model, built by Verilator around the engine's own RTL
VERILATOR ?= verilator
MODEL_DIR := $(BUILD)/model
MODEL_SV := model/zinmnc_model.sv model/zinmnc_analog.sv
MODEL_FLAGS := --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style --top-module zinmnc_model \
  -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O0"
MNC_CONFIG ?= corners/by_hand.toml

# The model's foreground takes 2^-15 for 65536 samples and then 2^-18, which settle within
# its run. The S1 run adapts in the background from zero coefficients at 2^-16.
MODEL_GAINS := +define+MODEL_CAL_COARSE_SHIFT=15 +define+MODEL_CAL_COARSE_SAMPLES=65536 +define+MODEL_CAL_SHIFT=18
S1_ADAPT_SHIFT := 16

.PHONY: model mnc

model: $(MODEL_DIR)/zinmnc_model $(MODEL_DIR)/zinmnc_model_s1 $(MODEL_DIR)/zinmnc_model_tone

$(MODEL_DIR)/zinmnc_model: $(MODEL_SV) $(RTL)
	@mkdir -p $(@D)
	$(VERILATOR) $(MODEL_FLAGS) $(MODEL_GAINS) -Mdir $(@D)/obj_main \
	  -o zinmnc_model $(MODEL_SV) $(RTL) > $(@D)/main_build.log 2>&1 || { tail -20 $(@D)/main_build.log; exit 1; }
	cp $(@D)/obj_main/zinmnc_model $@

$(MODEL_DIR)/zinmnc_model_s1: $(MODEL_SV) $(RTL)
	@mkdir -p $(@D)
	$(VERILATOR) $(MODEL_FLAGS) $(MODEL_GAINS) +define+MODEL_ADAPT_SHIFT=$(S1_ADAPT_SHIFT) \
	  -Mdir $(@D)/obj_s1 -o zinmnc_model_s1 $(MODEL_SV) $(RTL) > $(@D)/s1_build.log 2>&1 || { tail -20 $(@D)/s1_build.log; exit 1; }
	cp $(@D)/obj_s1/zinmnc_model_s1 $@

# The agreement run takes the tone benches' own wrapper and data source.
$(MODEL_DIR)/zinmnc_model_tone: $(MODEL_SV) $(RTL) benches/zinmnc_cosim.sv
	@mkdir -p $(@D)
	$(VERILATOR) $(MODEL_FLAGS) -GTONE_SOURCE=1 -Mdir $(@D)/obj_tone -o zinmnc_model_tone \
	  $(MODEL_SV) $(RTL) benches/zinmnc_cosim.sv > $(@D)/tone_build.log 2>&1 || { tail -20 $(@D)/tone_build.log; exit 1; }
	cp $(@D)/obj_tone/zinmnc_model_tone $@

mnc: model pex
	$(SIGNOFF) sim $(MNC_CONFIG) mnc --corner tt,ss_cold,ff_hot --out $(BUILD)/mnc

# main current-source core: drawn, checked, extracted and merged
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_CONFIG := signoff/dac_core.toml

.PHONY: core pex
core:
	@mkdir -p $(BUILD)/layout
	@rm -f $(BUILD)/layout/dac_core.gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/dac_core.tcl > $(BUILD)/layout/magic.log 2>&1
	@test -s $(BUILD)/layout/dac_core.gds || { grep -i error $(BUILD)/layout/magic.log; exit 1; }
	@tail -n 1 $(BUILD)/layout/magic.log

# Magic's own netlist comes first (merged set empty), then its parallel units are merged.
pex: core
	$(SIGNOFF) run $(CORE_CONFIG) --only drc,lvs -D merged=
	$(SIGNOFF) extract $(CORE_CONFIG) -D merged= dac_core
	$(PYTHON) scripts/merge_units.py $(BUILD)/extracted/dac_core.spice $(BUILD)/layout/dac_core_merged.spice

# each block's shortest bench at the crossed corners, and the RZ error bench, by hand and never in CI
CROSSED := ss_hot ff_cold ss_rlow ff_rhigh
CROSSED_BENCHES := cell_headroom corr_dc core_dc launch wake adc_start pd vi_range
# corr_dnl's 30 mismatch samples a corner, this many at once
CROSSED_JOBS ?= 4

crossed: pex
	@for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED); do \
	  $(SIGNOFF) sim corners/by_hand.toml $$bench --corner $$corner --samples 0 \
	    --out $(BUILD)/crossed/$$bench-$$corner || exit 1; done; done
	@for corner in $(CROSSED); do \
	  $(SIGNOFF) sim corners/by_hand.toml corr_dnl --corner $$corner --samples 30 -j $(CROSSED_JOBS) \
	    --out $(BUILD)/crossed/corr_dnl-$$corner || exit 1; done

rz-error: pex
	$(SIGNOFF) sim corners/by_hand.toml rz_error --corner tt,ss_cold,ff_hot --out $(BUILD)/rz_error

signoff: rtl pex
	$(SIGNOFF) run $(CONFIG)

# MNC engine through the stock OpenROAD flow
FLOW_WORK := $(BUILD)/flow/work

.PHONY: flow
flow:
	$(PYTHON) scripts/flow_run.py --work $(FLOW_WORK)
	$(PYTHON) scripts/flow_report.py $(FLOW_WORK)

# datasheet from the figures of one sign-off run, named by RUN
# MODEL=0 leaves out the loop model's plots, and the datasheet then says so. DATASHEET_ARGS can
# add notes on the run's figures, as --note "ROW=TEXT".
SPEC_DIR ?= $(BUILD)/signoff/zinmnc/spec
MNC_RUN ?= $(SPEC_DIR)/mnc/tt_sample_1
MODEL ?= 1
RUN ?=

.PHONY: datasheet
datasheet:
	@test -n "$(RUN)" || { echo 'name the run, as in make datasheet RUN="CI run of <commit>"'; exit 1; }
	$(PYTHON) scripts/plots.py spectrum --waveform $(SPEC_DIR)/whole/tt/vout.txt --start 500e-9 --out doc/img/spectrum_tt.png
	$(PYTHON) scripts/plots.py wake --waveform $(SPEC_DIR)/wake/tt/wake.txt --out doc/img/wake_tt.png
ifeq ($(MODEL),1)
	$(PYTHON) scripts/plots.py model-spectrum --off $(MNC_RUN)/off.vout.txt --on $(MNC_RUN)/on.vout.txt \
	  --out doc/img/mnc_spectrum.png
	$(PYTHON) scripts/plots.py convergence --plan $(MNC_RUN)/plan.txt --out doc/img/mnc_convergence.png
endif
	$(PYTHON) scripts/datasheet.py --values $(SPEC_DIR)/values.csv --table $(SPEC_DIR)/table.md --run "$(RUN)" \
	  $(if $(filter 1,$(MODEL)),--model) $(DATASHEET_ARGS)

clean:
	rm -rf $(BUILD)
