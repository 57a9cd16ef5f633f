# ORFS design configuration of oshtap_ctrl on sky130hd, read by flow/run.sh
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = oshtap_ctrl
export DESIGN_NICKNAME = oshtap_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/oshtap_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/oshtap_ctrl.sdc

# Yosys here has the slang frontend built in, which reads the SystemVerilog as it is.
export SYNTH_HDL_FRONTEND = slang

# setup at the slowest library at the low supply end, hold at the fastest at the high end
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# About 30 cells: a fixed block wide enough for two met4 and two met5 power straps
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4

export OR_SEED = 1

# Every transistor of the logic is simulated in each clocked transient of the whole chip, beside an
# analog part of fewer devices, so the logic is kept small. Its ports meet the analog blocks beside
# it, not pads, and are not buffered; ABC maps for area; the clock tree is built of clkbuf_2,
# which is ample for thirteen flip-flops at 500 kHz. Eight ripple samples run side by side took 89 s
# with the flow's speed mapping and 73 s with area mapping.
export DONT_BUFFER_PORTS = 1
export ABC_AREA = 1
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2
export CTS_CLUSTER_SIZE = 10

# ABC sizes for 5 fF and picks nor3_1 for the tap decoder, whose three series p-devices miss the
# slew limit into a port's 20 fF at the slow corner, and the resizer then doubles each to nor3_2.
# Kept out, the decoder is built of nor2_1.
export DONT_USE_CELLS += sky130_fd_sc_hd__nor3_1
