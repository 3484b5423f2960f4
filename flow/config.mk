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

# Floorplan of the logic's corner: its own power grid, so the core is sized to the cells
export PDN_TCL          = $(MYSTRAM_ROOT)/flow/pdn.tcl
export IO_CONSTRAINTS   = $(MYSTRAM_ROOT)/flow/pins.tcl
export CORE_UTILIZATION = 70
export CORE_MARGIN      = 1
export PLACE_DENSITY    = 0.90

# CLK's pin on the bottom edge, the cells it drives fixed in the row right above it
export CLOCK_GATES_X        = 8
export PRE_GLOBAL_PLACE_TCL = $(MYSTRAM_ROOT)/flow/clock_gates.tcl

# Tracks on the cells' grid and a lighter layer adjustment cut the routing time.
export MAKE_TRACKS   = $(MYSTRAM_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(MYSTRAM_ROOT)/flow/fastroute.tcl

# No clock tree and no port buffers, because the clock toggles every tick and each buffer on it
# or on a strobe adds to the read energy. Every clock and latch-enable net is within the Liberty
# fanout limit of 8 by hand (ldw_en is two gates), and CTS is pointed at one single-sink net,
# which it skips, so it adds nothing.
export DONT_BUFFER_PORTS = 1
export CTS_ARGS = -clk_nets jck0_t4 -no_insertion_delay -dont_use_dummy_load

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1

export OR_SEED = 42
