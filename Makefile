# ============================================================================
# Makefile  builds, benches and tests of the slope ADC
# ============================================================================
SIGNOFF  ?= signoff
PYTHON   ?= python3
CONFIG   := signoff/slope_adc.toml
CORNER   ?= tt
JOBS     ?= $(shell nproc)
RTL      := rtl/ramp_sequencer.sv rtl/column_counter.sv rtl/slope_adc_logic.sv
COSIM    := benches/logic_cosim.sv
LOGIC    := build/logic/slope_adc_logic.vvp

.PHONY: all logic conv sim ramp-settle plots test signoff pytest clean

all: logic

# ----------------------------------------------------------------------------
# Logic for d_cosim
# ----------------------------------------------------------------------------
logic: $(LOGIC)

$(LOGIC): $(RTL) $(COSIM)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s logic_cosim -o $@ $(RTL) $(COSIM)

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
conv: logic
	$(SIGNOFF) sim $(CONFIG) conv --corner $(CORNER) --out build/run/conv

sim: logic
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/run/$(BENCH)

ramp-settle:
	$(SIGNOFF) sim $(CONFIG) ramp_settle --corner ss_cold --out build/run/ramp_settle

# Figure 1 of the datasheet from the last `make conv`; needs matplotlib
plots:
	$(PYTHON) doc/plots/plot_transfer.py build/run/conv/spec/conv/tt/run.log \
	    doc/plots/transfer_tt.png "conv at tt, schematic"

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
test: signoff pytest

signoff: logic
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

pytest: logic build/requirements.stamp
	$(PYTHON) -m pytest -q tests

build/requirements.stamp: requirements.txt
	mkdir -p $(dir $@)
	$(PYTHON) -m pip install --no-cache-dir -q --disable-pip-version-check -r requirements.txt
	touch $@

clean:
	rm -rf build
