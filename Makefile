# mystram build
#   make setup     install what the project imports (pytest, numpy, gdstk, matplotlib) into python3
#   make ctrl      control logic: rtl/mystram_ctrl.sv -> ORFS (flow/run.sh, in build/flow) -> routed
#                  netlist and wire capacitance -> build/ctrl/mystram_ctrl.spice (about 3 min), and
#                  its twin with a supply pin per energy group, build/ctrl/mystram_ctrl_energy.spice
#   make benches   check that the generated benches are what benches/gen_benches.py and
#                  benches/gen_ctrl_timing.py write
#   make layout    the bitcell array's GDS: layout/mystram_array.py -> build/gds/mystram_array.gds
#   make layout-png  doc/layout_cell.png and doc/layout_array_corner.png from that GDS (KLayout)
#   make plots     the datasheet's margin plots from 40-seed runs (needs matplotlib)
#   make sweep     doc/supply.png: read access and energy against supply at tt, from energy_nom
#                  (outside CI, about 5 to 10 CPU-minutes a supply)
#   make logic-tb  the control logic's Icarus testbench (tb/), into $SIGNOFF_DIR or build/tb
#   make pattern   the main job: the macro writes and reads its pattern at 0.7 V, tt (23 to 55 min)
#   make pfail     doc/pfail.png: the margin model's P_fail against supply at its worst corner, with
#                  the transistors' 40-seed rows there (outside CI; needs matplotlib)
#   make pytest    pytest cases of the project's scripts
#   make test      all of it: setup, build, pytest, `signoff run` whole, then signoff/pending;
#                  fails on SIGNOFF FAIL or ERROR (what .ci/run calls)
#   make clean     remove what make built (build/ctrl, build/flow, build/tb, build/gds); signoff's own
#                  build/signoff is left alone
# Needs: OpenROAD-flow-scripts in $FLOW_HOME, Icarus Verilog, ngspice 45, signoff, python3, $PDK_ROOT
# holding ihp-sg13g2.

ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: point it at the folder that holds the ihp-sg13g2 kit)
endif
PYTHON   ?= python3
# the Python that has KLayout's module (for the layout pictures)
PYTHON_EXE ?= python3

# Every ngspice run of the whole macro holds about 370 MB, which the eight runs of the sign-off
# read through on each Newton iteration: glibc's malloc on transparent huge pages (madvise, for
# the processes started here only) cut an excerpt's time by 7 % with eight at once (the same
# iterations and timepoints; pattern_nom at tt, first 30 ns, 193 s against 180 s, 2026-12-24);
# in the whole CI run of c53c504 the macro runs' CPU showed no gain beyond run-to-run spread.
export GLIBC_TUNABLES := glibc.malloc.hugetlb=1

BUILD     := build
CTRL      := $(BUILD)/ctrl
STDCELL   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
KIT_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice

# The subcircuit's ports, fixed by the macro's interface (v2spice checks them and takes this order).
CTRL_PORTS := clk rstn cs we a0 a1 a2 a3 \
	d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 \
	mode sdn0 sdn1 sdn2 sdl0 sdl1 sdl2 ra0 ra1 ra2 ra3 wlen pre_n wen \
	wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 sae

.PHONY: all setup ctrl logic-tb layout layout-png plots sweep benches pattern crossings pfail pytest test clean
.DELETE_ON_ERROR:

all: ctrl

ctrl: $(CTRL)/mystram_ctrl.spice $(CTRL)/mystram_ctrl_energy.spice

# The flow places, routes and extracts the logic; the routed netlist (clock and hold buffers
# included) becomes the subcircuit, with each net's extracted capacitance to vss.
FLOW_WORK    := $(BUILD)/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/mystram_ctrl/base
FLOW_SOURCES := rtl/mystram_ctrl.sv flow/config.mk flow/constraint.sdc flow/make_tracks.tcl \
	flow/fastroute.tcl flow/report.tcl flow/run.sh flow/pdn.tcl flow/pins.tcl flow/clock_gates.tcl \
	scripts/flow_report.py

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

# The same cells with a supply pin per energy group, for the energy_nom bench
$(CTRL)/mystram_ctrl_energy.spice: $(CTRL)/mystram_ctrl.spice flow/energy_groups.tsv scripts/ctrl_energy.py
	$(PYTHON) scripts/ctrl_energy.py $< --kit $(KIT_SPICE) --groups flow/energy_groups.tsv \
		--top mystram_ctrl -o $@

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
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy gdstk matplotlib

layout: $(BUILD)/gds/mystram_array.gds

$(BUILD)/gds/mystram_array.gds: layout/mystram_array.py
	$(PYTHON) layout/mystram_array.py -o $@

layout-png: $(BUILD)/gds/mystram_array.gds layout/plot_layout.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/plot_layout.py --gds $< --out doc

# the worst corner of each margin row at 0.665 V, every row of the bench at that one supply pair
PLOTS := $(BUILD)/plots
plots:
	signoff sim signoff/mystram.toml read_snm --corner fs_hot --samples 40 \
		--at vdd=0.665 --at vdda=0.665 --at temp=85 --out $(PLOTS)/read_snm
	signoff sim signoff/mystram.toml write_trip --corner sf_cold --samples 40 \
		--at vdd=0.665 --at vdda=0.665 --at temp=-20 --out $(PLOTS)/write_trip
	$(PYTHON) doc/plots.py butterfly $(PLOTS)/read_snm/spec/read_snm/fs_hot_temp_85.0_vdd_0.665_vdda_0.665_sample_1 \
		--title "Read butterfly, 0.665 V, fs_hot, 85 C, seed 1 (schematic)" --out doc/read_butterfly.png
	$(PYTHON) doc/plots.py distributions \
		--read-run $(PLOTS)/read_snm --read-tag temp_85.0_vdd_0.665_vdda_0.665 \
		--read-title "read SNM, 0.665 V, fs_hot, 85 C" \
		--write-run $(PLOTS)/write_trip --write-tag temp_-20.0_vdd_0.665_vdda_0.665 \
		--write-title "write trip (worse side), 0.665 V, sf_cold, -20 C" --out doc/margins.png

# doc/supply.png: read access and energy of the energy bench against supply at tt (outside CI,
# about 11 CPU-minutes a supply, as energy_nom at tt in the README's table of the CI run)
SWEEP          := $(BUILD)/sim/sweep_energy
SWEEP_SUPPLIES ?= 1.08,1.14,1.2,1.26,1.32
SWEEP_JOBS     ?= 2
sweep: $(CTRL)/mystram_ctrl.spice $(CTRL)/mystram_ctrl_energy.spice layout
	signoff sim signoff/mystram.toml energy_nom --corner tt --at vdd=$(SWEEP_SUPPLIES) -j $(SWEEP_JOBS) --out $(SWEEP)
	$(PYTHON) doc/plots.py sweep $(SWEEP) --bench energy_nom --label "nominal mode, 50 MHz" --corner tt \
		--title "energy_nom at tt, 27 C, extracted array, routed logic: make sweep, $$(date -u +%Y-%m-%d), commit $$(git rev-parse --short HEAD)" \
		--out doc/supply.png

benches:
	$(PYTHON) benches/gen_benches.py --check
	$(PYTHON) benches/gen_ctrl_timing.py --check

pattern: ctrl layout
	@echo "pattern_lv at tt, 0.7 V, on one core: 23 to 55 CPU-minutes by machine, silent until ngspice ends"
	signoff sim signoff/mystram.toml pattern_lv --corner tt

# each block's shortest bench at the crossings the five corners leave out (outside CI)
crossings: ctrl layout
	scripts/crossings.sh | tee build/crossings.txt

# The model's worst corner: the highest P_fail of a margin at its own supply (write at 0.665 V)
PFAIL_CORNER ?= ss_cold
PFAIL_TEMP   ?= -20
PFAIL_MODEL  := $(BUILD)/signoff/pfail_model
PFAIL_SEEDS  := $(BUILD)/signoff/pfail_seeds
PFAIL_JOBS   ?= 2
PFAIL_COMMIT := $(shell git rev-parse --short HEAD 2>/dev/null)

pfail:
	signoff sim signoff/mystram.toml model --corner $(PFAIL_CORNER) -j $(PFAIL_JOBS) --out $(PFAIL_MODEL)
	signoff sim signoff/mystram.toml read_snm write_trip hold_snm --corner $(PFAIL_CORNER) -j $(PFAIL_JOBS) \
		--out $(PFAIL_SEEDS)
	$(PYTHON) scripts/plot_pfail.py --model $(PFAIL_MODEL)/spec/model/$(PFAIL_CORNER)/model_curve.csv \
		--samples $(PFAIL_SEEDS)/spec/values.csv --corner $(PFAIL_CORNER) --temp $(PFAIL_TEMP) -o doc/pfail.png \
		--source "Made by make pfail on $$(date -u +%Y-%m-%d): signoff sim signoff/mystram.toml model, and read_snm write_trip hold_snm with their 40-seed rows, --corner $(PFAIL_CORNER), schematic, commit $(PFAIL_COMMIT)"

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
