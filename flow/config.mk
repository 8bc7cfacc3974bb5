export DESIGN_NAME = kohstrip_trim
export PLATFORM    = sky130hd

project := $(abspath $(dir $(DESIGN_CONFIG))/..)

export VERILOG_FILES = $(project)/rtl/kohstrip_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(project)/flow/kohstrip_trim.sdc

export CORE_UTILIZATION = 40

# slow and fast corners
# Both are repaired in one session, ss at 1.60 V and 100 C and ff at 1.95 V and
# -40 C, the library corners just outside the channel's supply and temperature range.
lib_dir = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
