# mystram_ctrl on the stock ORFS flow
export DESIGN_NAME     = mystram_ctrl
export DESIGN_NICKNAME = mystram_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(MYSTRAM_ROOT)/rtl/mystram_ctrl.sv
export SDC_FILE      = $(MYSTRAM_ROOT)/flow/constraint.sdc

# Repair and time both library corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN  = 0.05

# The RTL places sg13g2_lgcp_1 by name, which the platform lists as do-not-use.
override DONT_USE_CELLS = sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2

# Floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# Tracks on the cells' grid and a lighter layer adjustment cut the routing time.
export MAKE_TRACKS   = $(MYSTRAM_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(MYSTRAM_ROOT)/flow/fastroute.tcl

# Keep the clock tree and the ports light, because the clock toggles every tick and each buffer
# on it or on a strobe adds to the read energy. Only ldw_en (16 latches) is over the Liberty
# fanout limit of 8, so it is the one clock net given a tree, and without dummy loads.
export DONT_BUFFER_PORTS = 1
export CTS_ARGS = -clk_nets ldw_en -sink_clustering_enable -repair_clock_nets \
	-sink_clustering_size 8 -distance_between_buffers 100 -buf_list {sg13g2_buf_1 sg13g2_buf_2} \
	-no_insertion_delay -dont_use_dummy_load

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1

export OR_SEED = 42
