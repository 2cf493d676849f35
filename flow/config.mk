# sar_ctrl on sky130hd, through the stock ORFS flow
export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)..)
CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sar_ctrl.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast repair
# ss_n40C_1v60 is the library nearest the macro's ss_cold, and on this block it is slower than
# ss_100C_1v60. The fast library at -40 C leaves less hold slack than the one at 100 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Timing is repaired in POST_CTS_TCL instead, after the SDC is read again with the tree
# built, so that the repair sees the propagated clock.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
export CONTROLLER_SDC = $(SDC_FILE)

export CORE_UTILIZATION = 40

# global routing with more of met1 held back (flow/fastroute.tcl)
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# The switch controls leave straight from their registers, without the port buffers, which
# would take 0.25 ns of their 3 ns at the slow corner. At 30% utilisation, on longer wires, the
# controls missed by 0.05 ns without port buffers and by 0.16 ns with them.
export DONT_BUFFER_PORTS = 1
