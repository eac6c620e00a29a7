flow_dir := $(abspath $(dir $(DESIGN_CONFIG)))

export PLATFORM = asap7
export DESIGN_NAME = lane_logic
export DESIGN_NICKNAME = lane_logic

export VERILOG_FILES = $(addprefix $(flow_dir)/,$(shell cat $(flow_dir)/rtl/files.f))
export SDC_FILE = $(flow_dir)/constraint.sdc
export PRE_FLOORPLAN_TCL = $(flow_dir)/keep_clocks.tcl
export ABC_CLOCK_PERIOD_IN_PS = 500
export SYNTH_HDL_FRONTEND = slang

# Hold repair stops with ODB-1200 on the half adders that the platform's
# adder map puts into the vote's population count, so adders are mapped as
# plain gates.
export ADDER_MAP_FILE =

# synthesis maps on the slow library, the flow repairs both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# repair after the tree, in ps like the SDC
export HOLD_SLACK_MARGIN = 15
export SETUP_SLACK_MARGIN = 10
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export SKIP_LAST_GASP = 1

# power grid up to M5 (written by run.sh), and signals routed on M2 to M5,
# so that no V5 is drawn: the kit's deck checks V5 against an upright M6
export PDN_TCL = $(flow_dir)/pdn.tcl
export MAX_ROUTING_LAYER = M5
