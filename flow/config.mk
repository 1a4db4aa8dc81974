# Gain controller, OpenROAD flow on sky130hd

export PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = gainctl
export DESIGN_NICKNAME = gainctl
export PLATFORM = sky130hd

# work folders
export WORK_HOME = $(PROJECT_DIR)/build/flow
export FLOW_VARIANT = base

# sources
export VERILOG_FILES = $(PROJECT_DIR)/logic/gainctl.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_DIR)/logic
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc

# synthesis
export ABC_AREA = 1

# Adders are left to ABC. The kit's full-adder cells form ripple chains of about 0.8 ns a bit at the
# slow corner, and with them the interpolation kept 0.6 ns of setup slack instead of 5.4 ns.
export ADDER_MAP_FILE :=

# Yosys infers the V_CTL table as a 5 kbit ROM before it maps it to gates, so the stock ceiling of
# 4 kbit on inferred memories is raised.
export SYNTH_MEMORY_MAX_BITS = 16384

# slow and fast corners, as signoff times sky130hd
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# repair margins
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# The final report skips the IR drop analysis, which nothing reads for a block this small.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# threads of each OpenROAD step
export NUM_CORES = 2
