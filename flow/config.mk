export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = wakeup_counter
export PLATFORM    = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/wakeup_counter.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# slow and fast corners, repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The core is sized by hand because one sized by utilization is too narrow
# for the platform's met4 straps and stops pdngen (PDN-0185).
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4

# clock tree
# The tree builder hangs a dummy load with no output net on the gated clock,
# and the final report's images then stop on it (GUI-0111), so no dummy load
# is used. Seven registers need no balancing load.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load
