# ============================================================================
# config.mk  ORFS design configuration of slope_adc_logic
# ============================================================================
# Read by the stock flow as DESIGN_CONFIG, given as an absolute path

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
BENCH_DIR   := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(BENCH_DIR)))

export DESIGN_NAME     = slope_adc_logic
export DESIGN_NICKNAME = slope_adc_logic
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/ramp_sequencer.sv \
                       $(PROJECT_DIR)/rtl/column_counter.sv \
                       $(PROJECT_DIR)/rtl/slope_adc_logic.sv
export SDC_FILE      = $(BENCH_DIR)/constraint.sdc

# ADC_COLUMNS is used because shells export COLUMNS as the terminal width.
export ADC_COLUMNS        ?= 128
export VERILOG_TOP_PARAMS  = COLUMNS $(ADC_COLUMNS)

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------
# The flow reads the SDC's period (ns) as picoseconds, so it is given here.
export ABC_CLOCK_PERIOD_IN_PS = 50000
export ABC_AREA               = 1

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan, placement and repair
# ----------------------------------------------------------------------------
# At 40% and a density of 0.60, detailed routing still had over 2,000
# violations in its second pass. The lower values leave room beside the
# cells' pins, so the router is clean within six passes.
export CORE_UTILIZATION  = 35
# A margin of 1 um leaves the last met4 stripe's via stack within spacing of
# the met3 pins on the right edge, so the core is held further in.
export CORE_MARGIN       = 5
export PLACE_DENSITY     = 0.50
export TNS_END_PERCENT   = 100
export HOLD_SLACK_MARGIN = 0.1
