# Kauri logic on the OpenROAD flow's ASAP7 platform
# The flow bench runs the flow's make with DESIGN_CONFIG set to this file and WORK_HOME to its run folder.

export KAURI_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export KAURI_ROOT := $(abspath $(KAURI_FLOW_DIR)/..)

export PLATFORM = asap7
export DESIGN_NAME = rx_logic
export DESIGN_NICKNAME = kauri

# Read every file at once through slang, since the stock frontend stops at the package
export VERILOG_FILES = $(sort $(wildcard $(KAURI_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KAURI_FLOW_DIR)/constraint.sdc
# Map for clk1g, the faster clock
export ABC_CLOCK_PERIOD_IN_PS = 1000
# Leave the adders to abc
# Mapped onto the platform's full and half adders they ripple, and the PRBS checker's error counters then missed
# clk500 by 156 ps at the slow corner after clock tree synthesis.
export ADDER_MAP_FILE =

# Synthesise at the slow corner, and time and repair at the slow and fast corners
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan and placement
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.48

# Repair hold with a margin for the routed parasitics
export HOLD_SLACK_MARGIN = 10

# Route on the pin access that global routing found
# Pin access takes about 13 CPU-minutes on this block. Without the repair after global routing nothing changes
# between the two routers, so the detailed router reuses the access points stored in the database. The slack is
# judged after routing, on extracted parasitics, either way.
export SKIP_INCREMENTAL_REPAIR = 1
export DETAILED_ROUTE_ARGS = -no_pin_access -verbose 1 -drc_report_iter_step 5
