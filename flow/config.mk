MOODSM_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME   = dwa_core
export PLATFORM      = sky130hd
export VERILOG_FILES = $(MOODSM_ROOT)/rtl/dwa_core.sv
export SDC_FILE      = $(MOODSM_ROOT)/flow/constraint.sdc

# CORNERS
# Sign-off's slow and fast views, so that repair sees both ends
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# SYNTHESIS
# The stock flow reads abc's target from the SDC's -period, which is a variable here, and abc
# counts in picoseconds
export ABC_CLOCK_PERIOD_IN_PS = 62500

# FLOORPLAN
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5 5 65 65

# PLACEMENT
# Outputs get no port buffer: one costs 0.2 ns of dout's 1.5 ns clock-to-output budget at the
# slow corner, and each output drives a single flip-flop input or gate
export BUFFER_PORTS_ARGS = -inputs

# RUN
export NUM_CORES = 2
export OR_SEED   = 1
