# Control logic: testbench, flow and routed netlist

The control logic (`rtl/mystram_ctrl.sv`) runs one access in 8 CLK ticks from a Johnson count that
is clocked only during an access. It is checked in Icarus against a model of the array and
periphery, placed and routed by the kit's stock OpenROAD flow, and the routed netlist, with each
net's extracted capacitance, is what every macro bench simulates.

## Testbench

You run the testbench with `make logic-tb`, or as bench `logic_tb` through signoff. It compiles
`tb/mystram_ctrl_tb.sv`, `tb/array_model.sv` and the RTL with the kit's own Verilog cell models
(`sg13g2_stdcell.v`, `sg13g2_udp.v`), which Icarus runs with zero delay. Icarus says "sorry" for
every `ifnone` path in their specify blocks, so the compile log is shown only when the compile
fails, and a failed compile or a time-out gives no figures and a non-zero exit.

The array model opens the row on `ra` while `wlen` is high, writes `wd` while `wen` and `wlen` are
high, and returns the open row on Q at the rising `sae`. It counts an error for a wordline or a
write driver on during precharge, two rows in one access, or a strobe without a developed read.
The testbench checks every output in every tick of every access against the tick table of the
architecture, counts the edges of each strobe per access, and compares Q and, at the end, the
whole array with its own reference copy.

| phase | accesses | what it shows |
|---|---|---|
| reset | 0 | outputs known and at their reset values, first with every input unknown, then at 0 V |
| write every row, MODE 0 | 16 | random words (seed 20261224), back to back |
| read every row at every SDN code | 128 | SDL is given a code of another strobe delay, so a code from the wrong pins is seen |
| write every row, MODE 1 | 16 | |
| read every row at every SDL code | 128 | SDN is given a code of another strobe delay |
| read after a write of the same row | 48 | write, then two reads, back to back |
| inputs changed inside accesses | 64 | MODE, SDN, SDL, A, WE and D change twice a tick from tick 0 plus 0.65 tick on |
| reset between accesses | 16 | RSTN low for 3 ticks after an access, then every row read back |

It prints `failures` (failed checks and model errors) and `x_outputs` (unknown output bits over
every sampled tick). Run of 2026-12-24 (`make logic-tb`): 416 accesses, 17,178 checks,
`failures = 0`, `x_outputs = 0`, 0.6 s.

Note that RSTN must not fall inside an access. The reset clears `ra` while `wlen` is still high,
which opens a second row for a gate delay (notes/failures.md, item 35).

## Flow

`flow/run.sh [folder]` runs ORFS (`$FLOW_HOME`, platform ihp-sg13g2) on the RTL with
`flow/config.mk` and `flow/constraint.sdc`, into the folder given, `$SIGNOFF_DIR/flow` or
`build/flow`. It starts from scratch every time, runs the flow on 2 cores, times the routed design
at both library corners with `flow/report.tcl`, and prints the figures that
`scripts/flow_report.py` reads from the reports. The flow is deterministic: two runs in different
folders gave the same netlist and the same extracted capacitances.

The constraints are a 2.5 ns clock (400 MHz) with 50 ps uncertainty, a 5 % derate early and late,
inputs that change 0.5 to 0.6 tick after a rising edge (as the macro benches drive them), and
strobes that settle within 0.9 tick of their edge with the macro's loads (48 fF on `pre_n`, `sae`
and `wen`). The gated clocks are timed as they are: the clock-gating checks of the Johnson bits'
OR gates and the `sg13g2_lgcp_1` start gate stay, and the load latches are timed against their
closing edge at tick 0. These exceptions are set:

| exception | reason |
|---|---|
| enable arcs of `u_ld` and `u_ldw` disabled | CS opens the load latches while `clk_idle` is low by design. `ctrl_setup` simulates how early it must come. |
| two cycles through the `g_ld` and `g_wd` latch outputs | they are loaded at tick 0 and first used at tick 1 |
| clock tree on `ldw_en` only, with `sg13g2_buf_1` and `sg13g2_buf_2` | every other clock net is within the fanout limit of 8, and each buffer on `clk` switches every tick |
| no port buffers | the strobes drive the periphery directly, as before |

Results of `signoff sim signoff/mystram.toml logic_flow --corner tt` (2026-12-24):

| figure | value |
|---|---|
| period_ns | 2.5 |
| derate_pct | 5 |
| setup_slack_slow_ns | 0 (a load latch borrowing time; next, a clock-gating check with 0.164 ns) |
| hold_slack_slow_ns | 0.351 |
| setup_slack_fast_ns | 0 (the same latch) |
| hold_slack_fast_ns | 0.110 |
| violations | 0 (routing DRC, antenna, slew, capacitance, fanout) |

The flow takes about 100 s of wall time and 120 s of CPU on 2 cores.

## Routed netlist in the macro

`make ctrl` runs the flow into `build/flow` and writes `build/ctrl/mystram_ctrl.spice` from the
flow's final netlist with `scripts/v2spice.py`. The subcircuit keeps its name and its ports
(`CTRL_PORTS` in the Makefile, then vdd and vss), and v2spice fails unless the netlist has exactly
these ports. Each cell's pins follow the kit's `sg13g2_stdcell.spice`, the cell count must equal
the table that the flow writes of its own netlist, and every routed net gets its total extracted
capacitance from the flow's SPEF file as a capacitor to vss. Fill cells have no devices and are
left out. The routed netlist holds 79 cells (930 transistors): synthesis gave 73, the flow took
out four buffers and added a clock tree of five `sg13g2_buf_2` on `ldw_en`, four `sg13g2_buf_1`
on `rstn` and one hold buffer (`sg13g2_dlygate4sd3_1` on `j[3]`). The 110 net capacitances add
up to 0.40 pF.

The macro with the routed netlist, against the Yosys netlist it replaces (schematic periphery,
extracted array, tt, 1.2 V). The Yosys column comes from the CI runs named in the README, the
routed one from the runs of 2026-12-24 named below.

| figure | Yosys netlist | routed netlist |
|---|---|---|
| `ctrl_check`: strobe errors, glitches, value errors | 0, 0, 0 | 0, 0, 0 |
| `ctrl_check`: logic energy of a read frame (e_ctrl_read_pj) | 1.37 and 1.45 pJ | 1.56 and 1.63 pJ (mean 1.60) |
| `pattern_nom`: bits right (bits_ok) | 128 | 128 |
| `pattern_nom`: access, WL rise to Q (t_access_ns) | 2.72 ns | 2.748 ns |
| `pattern_nom`: read energy (e_read_pj) | 2.18 pJ | 2.464 pJ |

The routed figures come from `signoff sim signoff/mystram.toml ctrl_check --corner tt` and
`signoff sim signoff/mystram.toml pattern_nom --corner tt`. The read energy rises by 0.28 pJ,
mostly from the extracted wire capacitance: the nets of the sequencer and the strobes that switch
in every read carry about 82 fF, and `clk` alone 9.1 fF, because the power grid needs a core about
67 um wide and the ports sit on its edge.
