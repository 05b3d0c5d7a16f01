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

.PHONY: all rtl rtl-check test typ corners wake mismatch crossed rz-error signoff clean

all: rtl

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
test: $(RTL_TB) rtl
	$(PYTHON) tests/run_tests.py

# benches through signoff
typ: rtl pex
	$(SIGNOFF) sim $(CONFIG) whole --corner tt --out $(BUILD)/typ

corners: rtl pex
	$(SIGNOFF) sim $(CONFIG) whole --out $(BUILD)/corners

wake: pex
	$(SIGNOFF) sim $(CONFIG) wake --out $(BUILD)/wake

mismatch:
	$(SIGNOFF) sim $(CONFIG) corr_dnl --out $(BUILD)/mismatch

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
CROSSED_BENCHES := cell_headroom corr_dnl core_dc launch wake adc_start pd vi_range

crossed: pex
	@for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED); do \
	  $(SIGNOFF) sim corners/by_hand.toml $$bench --corner $$corner --samples 0 \
	    --out $(BUILD)/crossed/$$bench-$$corner || exit 1; done; done

rz-error: pex
	$(SIGNOFF) sim corners/by_hand.toml rz_error --corner tt,ss_cold,ff_hot --out $(BUILD)/rz_error

signoff: rtl pex
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf $(BUILD)
