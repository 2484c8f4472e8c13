export DESIGN_NAME = calibration
export DESIGN_NICKNAME = calibration
export PLATFORM = sky130hd

FLOW_SOURCES := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export VERILOG_FILES = $(FLOW_SOURCES)/../rtl/calibration.sv
export SDC_FILE = $(FLOW_SOURCES)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Both corners are repaired and reported in one run. The slow view (1.60 V, 100 C) lies beyond the
# channel's 1.62 V and 70 C; the fast one (1.95 V, -40 C) is the kit's fastest.
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 40
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# hold repaired with some margin at the fast corner
export HOLD_SLACK_MARGIN = 0.1

# The port delays follow the mean clock arrival at the registers, which is known only once the
# tree is built, so the flow's own repair after the tree is replaced by one that reads the
# constraints again. SDC_FILE is unset at that step, hence a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCES)/post_cts.tcl
export CALIBRATION_SDC = $(FLOW_SOURCES)/constraint.sdc

# worst slack of each corner, in the session of the finish report
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCES)/corners.tcl

export NUM_CORES = 1
export OR_SEED = 1
