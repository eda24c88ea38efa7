# ============================================================================
# Makefile  builds, benches and tests of the slope ADC
# ============================================================================
SIGNOFF  ?= signoff
PYTHON   ?= python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CONFIG   := signoff/slope_adc.toml
CORE     := signoff/comparator_core.toml
CORNER   ?= tt
JOBS     ?= $(shell nproc)
RTL      := rtl/ramp_sequencer.sv rtl/column_counter.sv rtl/slope_adc_logic.sv
COSIM    := benches/logic_cosim.sv
LOGIC    := build/logic/slope_adc_logic.vvp

.PHONY: all logic layout conv powerup sim model agreement flow ramp-settle ramp-bow latch-offset latch-delay row-noise \
        trim-range trim-range-probe crossings plots test signoff signoff-models signoff-core pytest clean

all: logic layout

# ----------------------------------------------------------------------------
# Logic for d_cosim
# ----------------------------------------------------------------------------
logic: $(LOGIC)

$(LOGIC): $(RTL) $(COSIM)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s logic_cosim -o $@ $(RTL) $(COSIM)

# ----------------------------------------------------------------------------
# Comparator core layout
# ----------------------------------------------------------------------------
CORE_CELLS := preamp latch sr_latch column_array4
CORE_GDS   := $(CORE_CELLS:%=build/gds/%.gds)

layout: $(CORE_GDS)

$(CORE_GDS) &: layout/comparator_core.py
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/comparator_core.py build/gds

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
# Every bench target builds what the configurations list, the logic for
# d_cosim and the drawn core's GDS, so that each runs in a fresh clone.

# The whole circuit at one corner, with the trim's and the model's figures
# (INL, missing codes, agreement) from the same run
conv: all
	$(SIGNOFF) sim $(CONFIG) conv --corner $(CORNER) --out build/run/conv_$(CORNER)

model agreement: conv

# Frames from reset with the row's auto-zero storage discharged; FRAMES
# sets how many
FRAMES ?= 1

powerup: all
	SIGNOFF_FRAMES=$(FRAMES) $(SIGNOFF) sim $(CONFIG) powerup --corner $(CORNER) \
	  --out build/run/powerup_$(CORNER)_$(FRAMES)

sim: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/run/$(BENCH)

flow: all
	$(SIGNOFF) sim $(CONFIG) flow --out build/run/flow

ramp-settle: all
	$(SIGNOFF) sim $(CONFIG) ramp_settle --corner ss_cold --out build/run/ramp_settle

ramp-bow: all
	$(SIGNOFF) sim $(CONFIG) ramp_bow --corner ff_hot --samples 30 -j $(JOBS) --out build/run/ramp_bow

latch-offset: all
	$(SIGNOFF) sim $(CONFIG) latch_offset --corner $(CORNER) --out build/run/latch_offset

latch-delay: all
	$(SIGNOFF) sim $(CONFIG) latch_delay --corner $(CORNER) --out build/run/latch_delay

# ramp generator noise referred to PIX at every corner, for the datasheet
ROW_NOISE_CORNERS := tt ss_cold ss_hot ff_hot

row-noise: all
	mkdir -p build/run/row_noise
	for corner in $(ROW_NOISE_CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) row_noise --corner $$corner --out build/run/row_noise/$$corner \
	      > build/run/row_noise/$$corner.log 2>&1 || exit 1; done
	grep -h "^row_noise " build/run/row_noise/*.log

# ----------------------------------------------------------------------------
# Whole circuit at the ends of the trim range, outside CI
# ----------------------------------------------------------------------------
# Each conv run holds two ngspice processes, so half as many runs as cores
# go at once.
TRIM_RANGE         := benches/trim_range.toml
TRIM_RANGE_CORNERS := tt_refhi_low tt_refhi_high ss_cold_refhi_low ss_cold_refhi_high ss_cold_hv_refhi_high

trim-range: all
	mkdir -p build/run/trim_range
	for corner in $(TRIM_RANGE_CORNERS); do echo $$corner; done | \
	  xargs -P $$(( $(JOBS) / 2 )) -L 1 sh -c '$(SIGNOFF) sim $(TRIM_RANGE) conv --corner $$0 \
	    --out build/run/trim_range/$$0 > build/run/trim_range/$$0.log 2>&1; true'
	grep -h "^conv [a-z_0-9]*:" build/run/trim_range/*.log

# the model's worst decision level at the high-supply corner, on transistors
trim-range-probe: all
	$(SIGNOFF) sim $(TRIM_RANGE) conv --corner ss_cold_hv_refhi_high_probe \
	  --out build/run/trim_range/probe > build/run/trim_range/probe.log 2>&1; \
	  grep -h "^conv [a-z_0-9]*:" build/run/trim_range/probe.log
	grep -h "^steps_lsb\|^model\|^transistors\|^miss" build/run/trim_range/probe/spec/conv/*/command.log

# ----------------------------------------------------------------------------
# Crossings of the ranges, outside CI
# ----------------------------------------------------------------------------
CROSSINGS        := benches/crossings.toml
CROSSING_CORNERS := ss_cold_hv ff_hot_lv ss_rc_low ff_rc_high
CROSSING_BENCHES := startup buffer_ac trim offset latch_offset latch_delay conv

crossings: all
	mkdir -p build/run/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	    echo "$$bench $$corner"; done; done | \
	  xargs -P $(JOBS) -L 1 sh -c '$(SIGNOFF) sim $(CROSSINGS) $$0 --corner $$1 \
	    --out build/run/crossings/$$0_$$1 > build/run/crossings/$$0_$$1.log 2>&1; true'
	grep -h "^[a-z_]* [a-z_0-9]*:" build/run/crossings/*.log

# Figures of the datasheet, from the runs of the last `make signoff`; they
# need matplotlib
plots: all
	$(PYTHON) doc/plots/plot_transfer.py build/signoff/slope_adc/spec/conv/tt/command.log \
	    doc/plots/transfer_tt.png "conv at tt, comparator core extracted (sign-off run)"
	$(KLAYOUT_PYTHON) doc/plots/plot_layout.py
	$(PYTHON) doc/plots/plot_linearity.py build/signoff/slope_adc/spec/conv/tt/sweep.log \
	    doc/plots/linearity_tt.png "INL and DNL, model at tt, comparator core extracted (sign-off run)"
	$(PYTHON) doc/plots/plot_boundaries.py build/signoff/slope_adc/spec/conv/tt/sweep_ramp.txt \
	    doc/plots/boundaries_tt.png "RAMP at the slope boundaries, tt (sign-off run)"
	$(PYTHON) doc/plots/plot_offset.py build/signoff/slope_adc/spec/offset \
	    doc/plots/offset.png "comparator offset, core extracted (sign-off run)"

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
test: signoff pytest

# Both configurations run side by side. The whole circuit's configuration
# takes half again as many runs as there are cores. Its four conv runs hold
# two ngspice processes each for most of their time, and signoff starts the
# 120 offset samples, the short benches and the powerup frame only after
# them, in the order of the rows; with fewer runs than that, the powerup
# frame started after the offset samples and ran alone at the end while
# most cores stood idle. The conv runs' time limits allow for the cores
# being shared. The core's configuration takes one process.
MODELS_JOBS ?= $(shell echo $$(( $(JOBS) * 3 / 2 )))
CORE_JOBS   ?= 1

signoff: logic layout
	$(MAKE) -j 2 --output-sync=target signoff-models signoff-core
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

signoff-models:
	$(SIGNOFF) run $(CONFIG) -j $(MODELS_JOBS)

signoff-core:
	$(SIGNOFF) run $(CORE) -j $(CORE_JOBS)

pytest: logic build/requirements.stamp
	$(PYTHON) -m pytest -q tests

build/requirements.stamp: requirements.txt
	mkdir -p $(dir $@)
	$(PYTHON) -m pip install --no-cache-dir -q --disable-pip-version-check -r requirements.txt
	touch $@

clean:
	rm -rf build
