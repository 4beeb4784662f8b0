# Crissa control logic on ASAP7

export PLATFORM = asap7
export DESIGN_NAME = crissa_ctrl
export VERILOG_FILES = $(sort $(wildcard $(CRISSA_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CRISSA_ROOT)/flow/constraint.sdc

# Let ABC build the counters for div4_clk, since the kit's half-adder chain is too slow for it
export ABC_CLOCK_PERIOD_IN_PS = 571
export ADDER_MAP_FILE :=

# Synthesise at the slow corner, repair at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Repair after the tree with port delays that follow it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CRISSA_ROOT)/flow/post_cts.tcl
export CRISSA_SDC = $(CRISSA_ROOT)/flow/constraint.sdc
