# mystram build
#   make setup     install what the project imports (pytest, numpy) into python3
#   make ctrl      control logic: rtl/mystram_ctrl.sv -> ORFS (flow/run.sh, in build/flow) -> routed
#                  netlist and wire capacitance -> build/ctrl/mystram_ctrl.spice (about 3 min)
#   make benches   check that the generated macro benches are what benches/gen_benches.py writes
#   make layout    the bitcell array's GDS: layout/mystram_array.py -> build/gds/mystram_array.gds
#   make layout-png  doc/layout_cell.png and doc/layout_array_corner.png from that GDS (KLayout)
#   make logic-tb  the control logic's Icarus testbench (tb/), into $SIGNOFF_DIR or build/tb
#   make pattern   the main job: the macro writes and reads its pattern at 0.7 V, tt (about 15 min)
#   make pytest    pytest cases of the project's scripts
#   make test      all of it: setup, build, pytest, `signoff run` whole, then signoff/pending;
#                  fails on SIGNOFF FAIL or ERROR (what .ci/run calls)
#   make clean     remove what make built (build/ctrl, build/flow, build/tb, build/gds); signoff's own
#                  build/signoff is left alone
# Needs: OpenROAD-flow-scripts in $FLOW_HOME, Icarus Verilog, ngspice 45, signoff, python3, $PDK_ROOT
# holding ihp-sg13g2.

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
# the Python that has KLayout's module (for the layout pictures)
PYTHON_EXE ?= python3

BUILD     := build
CTRL      := $(BUILD)/ctrl
STDCELL   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
KIT_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice

# The subcircuit's ports, fixed by the macro's interface (v2spice checks them and takes this order).
CTRL_PORTS := clk rstn cs we a0 a1 a2 a3 \
	d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 \
	mode sdn0 sdn1 sdn2 sdl0 sdl1 sdl2 ra0 ra1 ra2 ra3 wlen pre_n wen \
	wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 sae

.PHONY: all setup ctrl logic-tb layout layout-png benches pattern crossings pytest test clean
.DELETE_ON_ERROR:

all: ctrl

ctrl: $(CTRL)/mystram_ctrl.spice

# The flow places, routes and extracts the logic; the routed netlist (clock and hold buffers
# included) becomes the subcircuit, with each net's extracted capacitance to vss.
FLOW_WORK    := $(BUILD)/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/mystram_ctrl/base
FLOW_SOURCES := rtl/mystram_ctrl.sv flow/config.mk flow/constraint.sdc flow/make_tracks.tcl \
	flow/fastroute.tcl flow/report.tcl flow/run.sh scripts/flow_report.py

$(FLOW_WORK)/figures.txt: $(FLOW_SOURCES)
	@mkdir -p $(FLOW_WORK)
	flow/run.sh $(FLOW_WORK) > $@.tmp || { cat $@.tmp; rm -f $@.tmp; exit 1; }
	@cat $@.tmp
	@mv $@.tmp $@

$(CTRL)/mystram_ctrl.spice: $(FLOW_WORK)/figures.txt scripts/v2spice.py $(KIT_SPICE)
	@mkdir -p $(CTRL)
	$(PYTHON) scripts/v2spice.py $(FLOW_RESULTS)/6_final.v --kit $(KIT_SPICE) --top mystram_ctrl \
		--ports "$(CTRL_PORTS)" --stat $(FLOW_RESULTS)/6_final_stat.txt \
		--spef $(FLOW_RESULTS)/6_final.spef -o $@

# Icarus runs the kit's own cell models; it ignores their specify blocks (zero delay) and says
# "sorry" for each ifnone path, so the compile log is shown only when it fails.
KIT_VERILOG := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v
TB_SOURCES  := tb/mystram_ctrl_tb.sv tb/array_model.sv rtl/mystram_ctrl.sv
TB_DIR       = $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),$(BUILD)/tb)

logic-tb:
	@mkdir -p $(TB_DIR)
	@echo "logic_tb: compiling $(TB_SOURCES) with the kit's cell models"
	@iverilog -g2012 -o $(TB_DIR)/logic_tb.vvp -s mystram_ctrl_tb $(TB_SOURCES) $(KIT_VERILOG) \
		> $(TB_DIR)/iverilog.log 2>&1 || { cat $(TB_DIR)/iverilog.log; exit 1; }
	@vvp -n $(TB_DIR)/logic_tb.vvp

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy gdstk

layout: $(BUILD)/gds/mystram_array.gds

$(BUILD)/gds/mystram_array.gds: layout/mystram_array.py
	$(PYTHON) layout/mystram_array.py -o $@

layout-png: $(BUILD)/gds/mystram_array.gds layout/plot_layout.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/plot_layout.py --gds $< --out doc

benches:
	$(PYTHON) benches/gen_benches.py --check

pattern: ctrl layout
	signoff sim signoff/mystram.toml pattern_lv --corner tt

# each block's shortest bench at the crossings the five corners leave out (outside CI)
crossings: ctrl layout
	scripts/crossings.sh | tee build/crossings.txt

pytest:
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m pytest -q tests

# signoff's last line is the verdict; only SIGNOFF PASS is signed off. SIGNOFF OPEN (exit 0)
# means that all that failed stands in signoff/pending, which is printed after the runs.
# `signoff run` whole on each configuration in signoff/ (the array's first: it is short); any
# SIGNOFF FAIL or ERROR (a non-zero exit) fails the target, after every run has been made.
CONFIGS := signoff/mystram_array.toml signoff/mystram.toml

test: setup ctrl layout benches pytest
	@status=0; for c in $(CONFIGS); do \
	  echo "==== signoff run $$c"; signoff run $$c || status=1; done; \
	echo "---- signoff/pending: rows not met yet, parts not built yet ----"; \
	cat signoff/pending; exit $$status

clean:
	rm -rf $(CTRL) $(FLOW_WORK) $(BUILD)/tb $(BUILD)/gds
