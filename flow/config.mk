# DESIGN
RUDLO_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RUDLO_ROOT := $(abspath $(RUDLO_FLOW)/..)

export DESIGN_NAME = rudlo_trim_sar
export DESIGN_NICKNAME = rudlo_trim_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(RUDLO_ROOT)/rtl/rudlo_trim_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(RUDLO_FLOW)/constraint.sdc

# The flow reads abc's period from the SDC only where it is written as a bare number.
export ABC_CLOCK_PERIOD_IN_PS = 250000

# CORNERS
# Synthesis maps with the platform's typical Liberty. Every later step repairs and times the
# slow and fast corners together, which bracket 1.71 to 1.89 V and 0 to 85 C.
SC_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# REPORTS
export POST_FINAL_REPORT_TCL = $(RUDLO_FLOW)/corner_slack.tcl
