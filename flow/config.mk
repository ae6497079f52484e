# Coda-Ramp controller in the stock ORFS flow (make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk)

export DESIGN_NAME = coda_ramp_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/coda_ramp_ctrl.sv
export SDC_FILE = $(DESIGN_DIR)/coda_ramp_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
# The flow repairs only the corners it is given, so both Liberty extremes are loaded together. The margins are
# wider than the flow's own because the gated branches of the clock tree are left unbalanced (below).
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.3

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# clock tree
# Six flops and three clock gates take every edge, so the tree is short and built of the smallest buffer. The
# later branches behind the gates are not balanced with delay buffers on the free-running flops, which would
# cost more power than the hold repair that replaces them (-no_insertion_delay, and no dummy loads). The
# Liberty fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_1
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size $(CTS_CLUSTER_SIZE) \
	-distance_between_buffers $(CTS_BUF_DISTANCE) -buf_list $(CTS_BUF_LIST) -no_insertion_delay \
	-dont_use_dummy_load

# routing
# The platform's tracks miss the cell grid; these follow the 0.48 um site and the 0.42 um row pitch.
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# worst slack at each corner, in reports/.../6_final_checks.rpt
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/final_checks.tcl
