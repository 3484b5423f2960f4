# mystram build
#   make setup     install what the project imports (pytest, numpy) into python3
#   make ctrl      control logic: rtl/mystram_ctrl.sv -> Yosys -> build/ctrl/mystram_ctrl.spice
#   make benches   check that the generated macro benches are what benches/gen_benches.py writes
#   make layout    the bitcell array's GDS: layout/mystram_array.py -> build/gds/mystram_array.gds
#   make layout-png  doc/layout_cell.png and doc/layout_array_corner.png from that GDS (KLayout)
#   make pattern   the main job: the macro writes and reads its pattern at 0.7 V, tt (about 23 min)
#   make pytest    pytest cases of the project's scripts
#   make test      all of it: setup, build, pytest, `signoff run` whole, then signoff/pending;
#                  fails on SIGNOFF FAIL or ERROR (what .ci/run calls)
#   make clean     remove what make built (build/ctrl, build/gds); signoff's own build/signoff is left alone
# Needs: yosys (with read_verilog -sv and Tcl), ngspice 45, signoff, python3, $PDK_ROOT holding
# ihp-sg13g2.

PDK_ROOT ?= /opt/pdk
YOSYS    ?= yosys
PYTHON   ?= python3
# the Python that has KLayout's module (for the layout pictures)
PYTHON_EXE ?= python3

BUILD     := build
CTRL      := $(BUILD)/ctrl
STDCELL   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
KIT_LIB   := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice

# The subcircuit's ports, fixed by the macro's interface (checked by v2spice).
CTRL_PORTS := clk rstn cs we a0 a1 a2 a3 \
	d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 \
	mode sdn0 sdn1 sdn2 sdl0 sdl1 sdl2 ra0 ra1 ra2 ra3 wlen pre_n wen \
	wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 sae

.PHONY: all setup ctrl layout layout-png benches pattern crossings pytest test clean
.DELETE_ON_ERROR:

all: ctrl

ctrl: $(CTRL)/mystram_ctrl.spice

$(CTRL)/mystram_ctrl.v: rtl/mystram_ctrl.sv rtl/synth.tcl $(KIT_LIB)
	@mkdir -p $(CTRL)
	PDK_ROOT=$(PDK_ROOT) CTRL_OUT=$(CTRL) $(YOSYS) -q -l $(CTRL)/synth.log -c rtl/synth.tcl

$(CTRL)/mystram_ctrl.spice: $(CTRL)/mystram_ctrl.v scripts/v2spice.py $(KIT_SPICE)
	$(PYTHON) scripts/v2spice.py $< --kit $(KIT_SPICE) --top mystram_ctrl \
		--ports "$(CTRL_PORTS)" -o $@

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy gdstk

layout: $(BUILD)/gds/mystram_array.gds

$(BUILD)/gds/mystram_array.gds: layout/mystram_array.py
	$(PYTHON) layout/mystram_array.py -o $@

layout-png: $(BUILD)/gds/mystram_array.gds layout/plot_layout.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/plot_layout.py --gds $< --out doc

benches:
	$(PYTHON) benches/gen_benches.py --check

# VDDA is set to tt's vlv: otherwise row pattern_lv_skew's VDDA of 0.735 V adds a second run
pattern: ctrl layout
	@echo "pattern_lv at tt, 0.7 V, on one core: about 23 minutes, silent until ngspice ends"
	signoff sim signoff/mystram.toml pattern_lv --corner tt --at vdda=0.7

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
	rm -rf $(CTRL) $(BUILD)/gds
