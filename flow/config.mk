MITCAS_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = mitcas_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(MITCAS_ROOT)/rtl/mitcas_logic.sv
export SDC_FILE = $(MITCAS_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# keep the binary phase code, as the transistor netlist does, so every state code is covered by the reset path
export SYNTH_ARGS = -nofsm

# slow and fast corners for timing repair and the final report
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# the gated clocks leave through their clock gates alone
export PRE_GLOBAL_PLACE_TCL = $(MITCAS_ROOT)/flow/clock_ports.tcl

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.45

