FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
HD_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = azune_aer
export DESIGN_NICKNAME = azune_aer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/azune_aer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# CORNERS
# Both views are the kit's -40 C ones. At 1.60 V the cold view is the slower
# of the two (the cells slow down cold at low supply) and the nearer to the
# slow corner's 0 C. At 1.95 V the cold view is the faster one, so hold is
# repaired against the quicker cells although the fast corner is 70 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# TIMING REPAIR
# Hold is repaired 0.1 ns past zero, since the flow times both corners in one
# session and the bench times each corner alone.
export HOLD_SLACK_MARGIN = 0.1
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_buffers.tcl
export PRE_PDN_TCL = $(FLOW_DIR)/release_buffers.tcl
export POST_PDN_TCL = $(FLOW_DIR)/keep_buffers.tcl

export NUM_CORES = 2
