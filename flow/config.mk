# purtick_logic on sky130hd through the stock OpenROAD flow (flow/run.sh runs it)

export DESIGN_NAME = purtick_logic
export DESIGN_NICKNAME = purtick_logic
export PLATFORM = sky130hd

# paths from this file, since the flow runs outside the work tree
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/, \
    purtick_logic.sv regs.sv seq.sv bandsearch.sv trim.sv divide.sv monitor.sv \
    handshake.sv sync.sv reset_sync.sv integ.sv mash111.sv lockdet.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The integral path's and the modulator's adders are the longest paths at div_clk. The platform
# maps every adder onto a ripple chain of full-adder cells, about 0.8 ns a bit at the slow corner,
# so that mapping is turned off and Yosys's own prefix adders go to ABC. The flow's hierarchical
# adder choice met setup too, but its final extraction left a fifth of the nets without
# parasitics. ABC is given the div_clk period in ps, which the flow can't read from an SDC whose
# periods are Tcl expressions.
export ADDER_MAP_FILE =
export ABC_CLOCK_PERIOD_IN_PS = 11304

# corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and repair
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

# A site of space on either side of every cell halved pin access (8.6 to 3.6 CPU minutes) and cut
# detailed routing's first violations from about 2,750 to 1,900, on a core that is two-thirds empty.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

export IO_CONSTRAINTS = $(FLOW_DIR)/io_constraints.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# The div_clk tree comes before every div_clk pin's 3 ns, so its sinks are clustered more
# coarsely than the flow's default, which gave the pfd_en path 40 ps after the tree.
export CTS_CLUSTER_SIZE = 30
export CTS_CLUSTER_DIAMETER = 100

# The flow's metrics keep the worst slack over both corners, so a report of each corner is
# written at the end.
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# routing
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/route_layers.tcl
export MAX_REPAIR_ANTENNAS_ITER_GRT =
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/antenna_margin.tcl

# Global routing has already found every pin's access points and kept them in the database, so
# detailed routing reuses them instead of searching again. The flow's own antenna repair after
# detailed routing would reroute with the same arguments, so ours replaces it.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -drc_report_iter_step 5 -verbose 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL = $(FLOW_DIR)/antenna_reroute.tcl

export NUM_CORES = 4
