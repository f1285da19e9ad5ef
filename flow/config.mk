# Stock OpenROAD flow for cenrad_ctrl on sky130hd. CENRAD_ROOT is the project's root.
export DESIGN_NAME = cenrad_ctrl
export DESIGN_NICKNAME = cenrad_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(CENRAD_ROOT)/rtl/cenrad_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(CENRAD_ROOT)/rtl
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CENRAD_ROOT)/flow/constraint.sdc
export SYNTH_ARGS = -noabc

# slow and fast libraries, bracketing 1.7 to 1.9 V and -40 to 85 C
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65
