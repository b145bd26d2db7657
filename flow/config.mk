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

# The integral path's and the modulator's adders are the longest paths at div_clk, so synthesis
# keeps several prefix-adder forms of each and the repair picks among them. The flow only allows
# that in hierarchical mode. ABC is given the div_clk period in ps, which the flow can't read from
# an SDC whose periods are Tcl expressions.
export SWAP_ARITH_OPERATORS = 1
export OPENROAD_HIERARCHICAL = 1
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
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# The flow's metrics keep the worst slack over both corners, so a report of each corner is
# written at the end.
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# Detailed routing is most of the run (36 of 57 minutes on two threads, beside other work) and
# spreads over threads, so the flow takes three of the machine's shared cores
export NUM_CORES = 3
