export DESIGN_NAME = isar_trim
export DESIGN_NICKNAME = isar_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(ISAR_ROOT)/rtl/isar_trim.sv
export SDC_FILE = $(ISAR_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast libraries nearest the project's ss and ff corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# about 60 cells
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5

export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
