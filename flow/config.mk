# Decimator flow configuration

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sdm_cic
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sdm_cic.sv
export SDC_FILE = $(FLOW_DIR)/sdm_cic.sdc

# Repair at both ends of the supply and temperature range. The kit has no Liberty at the range's
# ends, so the nearest views are used: 1.60 V at 100 C for 1.62 V at 85 C, and 1.95 V at -40 C for
# 1.98 V at 0 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55

# Keep the pins 4 um outside the core. With the default 1 um margin, the via stack of the last met4
# strap sat beside an edge pin on met3 and left two spacing errors that 15 detailed-route iterations
# did not clear.
export CORE_MARGIN = 4

# Wrap the RTL in unsigned ports before synthesis
export SYNTH_CANONICALIZE_TCL = $(FLOW_DIR)/unsigned_ports.tcl
