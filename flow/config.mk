#------------------------------------------------------------------------------
# config.mk
# OpenROAD flow settings for seltrim_logic
#------------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = seltrim_logic
export DESIGN_NICKNAME    = seltrim_logic
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SYNTH_HDL_FRONTEND = slang

# The clock gate is the kit's cell, read from its Liberty. Without this define
# the sources carry a behavioural model of it for simulation.
export VERILOG_DEFINES    = -D SELTRIM_KIT_CELLS
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# The kit's full adder cells ripple at about 0.9 ns a bit at the slow
# corner, which no resizing recovers. Yosys's own carry lookahead is used,
# and the sequencer's one multiplier is Booth-encoded, so that it and its
# operand selection fit one reference cycle at the slow corner.
export ADDER_MAP_FILE     =
export SYNTH_OPERATIONS_ARGS = -extra-map $(FLOW_HOME)/platforms/common/lcu_kogge_stone.v -booth

#------------------------------------------------------------------------------
# Corners
#------------------------------------------------------------------------------
# The kit has no hd views at the part's own ends (1.71 V at 125 C, 1.89 V at
# -40 C). The slow view gives up 25 C for 110 mV less supply, and the fast
# view has 60 mV more supply.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.10

#------------------------------------------------------------------------------
# Floorplan and placement
#------------------------------------------------------------------------------
export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.60

# One free site on each side of every cell shortens pin access by two fifths
# and leaves fewer met1 shorts for detailed routing to clear.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Only the inputs are buffered at the ports. An output buffer sat on the read
# port's path from the watchdog's gate, the worst setup path at slow, and cost
# it 0.26 ns.
export BUFFER_PORTS_ARGS = -inputs

#------------------------------------------------------------------------------
# Routing
#------------------------------------------------------------------------------
# Global routing runs pin access on the netlist that is routed, and keeps it
# up to date through its own repairs, so detailed routing reuses the access
# points instead of taking another 4 to 8 minutes for the same result.
export DETAILED_ROUTE_ARGS = -no_pin_access -verbose 1 -drc_report_iter_step 5

# The stock antenna repair would route its diodes with the same arguments.
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL        = $(FLOW_DIR)/antenna.tcl
