# Control logic: testbench, flow and routed netlist

The control logic (`rtl/mystram_ctrl.sv`) runs one access in 8 CLK ticks from a Johnson count that
is clocked only during an access. It is checked in Icarus against a model of the array and
periphery, placed and routed by the kit's stock OpenROAD flow, and the routed netlist, with each
net's extracted capacitance, is what every macro bench simulates.

## Start and input capture

An access starts when the start gate (`u_cg`, an `sg13g2_lgcp_1` clocked by `clk_idle`) finds CS
high at a rising CLK edge. `clk_idle` is CLK OR `run`, and `run` is the gate's own output `gclk`
AND `arm` from the tick-0 edge, then `j[3]` from tick 3 to tick 7. So `clk_idle` stays high from
the edge through three cells (`u_ckidle`, `u_cg`, `u_run`), whatever the count does, and CLK falling
early cannot reopen the start gate or the load latches. `arm` is a reset latch (`sg13g2_dllrq_1`)
that is open while `gclk` is low and cleared by `j[3]`, so `clk_idle` follows CLK again when it
falls in tick 7 and the next access can start at the next edge.

The address, WE and the selected sense code are held in eight `sg13g2_dlhrq_1` latches and D in
sixteen more. Their enables (`u_ld`, and `u_ldw0` and `u_ldw1` for eight D latches each) are
`sg13g2_nor3_2` gates of CLK, `run_ld` and CS (with WE for D), so they open while CLK and `run_ld`
are low with CS high and close one gate after the tick-0 edge. `run_ld` is a copy of `run`
(`u_runld`), so that `run` drives `u_ckidle` alone and rises in time at 35 % duty. No buffer sits
between an enable and its latches. The hold that an input needs at the pins is the delay of the
macro's CLK buffer and the enable gate.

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

The constraints are a 2.5 ns clock (400 MHz) high for 35 % of the tick, the shortest high phase the
datasheet allows, with 50 ps uncertainty and a 5 % derate early and late. The inputs are valid
from 0.4 tick before to 0.2 tick after each rising edge (input delays of 0.6 tick maximum and
0.2 tick minimum). RSTN is released between accesses, 0.5 to 0.6 tick after an edge. The strobes
settle within 0.9 tick of their edge with the macro's loads (48 fF on `pre_n`, `sae` and `wen`).
The gated clocks are timed as they are: the clock-gating checks of the Johnson bits' OR gates and
the `sg13g2_lgcp_1` start gate stay, and the load latches are timed against their closing edge at
tick 0. These exceptions are set:

| exception | reason |
|---|---|
| `run_ld` and CS arcs of `u_ld`, `u_ldw0` and `u_ldw1` disabled | CS opens the load latches while CLK and `run_ld` are low by design. `ctrl_timing_nom` and `ctrl_timing_lv` simulate the set-up and hold. |
| arcs from `gclk` and `arm` through `u_run` and `u_runld` disabled | they hold `clk_idle` and the enables from the tick-0 edge. This loop is not a clock path. |
| `u_arm` data and reset not timed | the latch is cleared at tick 3 and reopened when `gclk` falls in tick 7, and is first needed at the next tick-0 edge |
| arc from `gclk` through `u_jg0s` disabled | `j[0]` is clocked through `gclk` at tick 0 and through `jck0_t4` at tick 4. STA would give both launches the later clock of `gclk`, but at tick 0 `j[0]` only rises, which enables `jck[1]` and leaves `s3_n` high. |
| no hold check from `u_j3` to `u_j0/D` | `jck[0]` has no rising edge at ticks 3 and 7, when `j[3]` moves |
| two cycles through the `g_ld` and `g_wd` latch outputs | they are loaded at tick 0 and first used at tick 1 |
| no clock tree and no port buffers | every clock and latch enable drives 8 cell inputs or fewer by hand, and each buffer on `clk` or on a strobe adds to the read energy |

Note that `setup_slack_slow_ns` and `setup_slack_fast_ns` read 0.000 by construction: a load
latch that is open at the edge borrows time, and OpenSTA reports the borrowing path with zero
slack. The margin of the sequencer shows in the clock-gating checks, which the flow prints apart
and which have rows of their own (`flow_gating_*`, at least 0 ns).

The logic has a power grid of its own (`flow/pdn.tcl`, through the stock `PDN_TCL`): Metal1 rails
on the rows and Metal4 straps 0.84 um wide at a 15.12 um pitch, which the macro's grid reaches
from above. The platform's grid puts a TopMetal1 and TopMetal2 ring (5 um wide, 4.5 um from the
core) and TopMetal straps at a 75.6 um pitch around every block, which needed a core about 67 um
wide and a die of 108.5 um. With its own grid the die is 46.5 um square at 70 % utilisation. The
pins follow the floorplan (`flow/pins.tcl`): the inputs along the bottom edge, the column nets on
the right and the decoder's nets on top. The eight cells that CLK drives are fixed in the first row
around the CLK pin before placement (`flow/clock_gates.tcl`), because the placer alone spread them
over the core and left 7 to 13 fF on `clk`.

Results of `make ctrl` (`flow/run.sh build/flow`, 2026-12-25):

| figure | value |
|---|---|
| period_ns | 2.5 |
| derate_pct | 5 |
| setup_slack_slow_ns, setup_slack_fast_ns | 0 (a load latch borrowing time) |
| hold_slack_slow_ns | 0.242 |
| hold_slack_fast_ns | 0.108 |
| gating_setup_slack_slow_ns | 0.056 |
| gating_setup_slack_fast_ns | 0.519 |
| gating_hold_slack_slow_ns | 3.062 |
| gating_hold_slack_fast_ns | 2.694 |
| violations | 0 (routing DRC, antenna, slew, capacitance, fanout) |

The flow takes 65 to 80 s of wall time and 80 to 120 s of CPU on 2 cores.

## Routed netlist in the macro

`make ctrl` runs the flow into `build/flow` and writes `build/ctrl/mystram_ctrl.spice` from the
flow's final netlist with `scripts/v2spice.py`. The subcircuit keeps its name and its ports
(`CTRL_PORTS` in the Makefile, then vdd and vss), and v2spice fails unless the netlist has exactly
these ports. Each cell's pins follow the kit's `sg13g2_stdcell.spice`, the cell count must equal the
table that the flow writes of its own netlist, and every routed net gets its total extracted
capacitance from the flow's SPEF file as a capacitor to vss. Fill cells have no devices and are left
out. The routed netlist holds 80 cells (954 transistors): the 74 that the RTL and synthesis give,
five `sg13g2_buf_1` that the flow put on `rstn`, which is steady in every access, and one on `j[3]`.
It has no clock buffer and no hold buffer. The 111 net capacitances add up to 0.36 pF, 5.9 fF of it
on `clk`.

## Read energy by group

Bench `energy_nom` gives the energy of a read by block group, each group on its own supply
source (`signoff sim signoff/mystram.toml energy_nom --corner tt`, 1.2 V, extracted array, the
routed logic, schematic periphery, 2026-12-25). The logic's cells go into groups by
`flow/energy_groups.tsv`. The columns are the logic before the input capture was changed (the
flow's clock tree on `ldw_en`, a hold buffer on `j[3]`, the platform's 108.5 um die), the start
hold with nor2b enables on `clk_idle` and the clock gates fixed beside the CLK pin, and the
committed logic with nor3 enables on CLK.

| group, fJ a read | before | start hold | committed |
|---|---|---|---|
| count flops, their clock gates and enables | 803 | 857 | 838 |
| start gate, `clk_idle`, load-latch enables | 129 | 239 | 311 |
| load latches and code select | 208 | 199 | 206 |
| strobe decode and drivers | 282 | 269 | 259 |
| cells the flow added | 81 | 0.3 | 55 |
| CLK input buffer and `clk` | 414 | 351 | 480 |
| decoder, precharge, sense amplifiers, write drivers, VDDA | 707 | 707 | 719 |
| read (e_read_pj) | 2.625 pJ | 2.622 pJ | 2.868 pJ |

The committed logic is the only one of the three that meets the set-up and hold rows in nominal
mode (`ctrl_timing_nom` at ss_cold and ff_hot). Its nor3 enables put CLK on eight cell inputs
instead of five, which costs about 200 fJ a read through the CLK buffer and the enables. With
`sg13g2_nor3_1` enables the low-voltage row at ss_cold (`ctrl_timing_lv`, 0.665 V) was missed:
the three-PMOS pull-up gave a runt enable, so the low byte of D was never loaded and the read after
a write at 65 % duty kept the write's WE and address (3 strobe errors, 8 glitches, 24 wrong
values, the same with a 0.3-tick hold). With `sg13g2_nor3_2` enables both modes meet their rows
at ss_cold and ff_hot, with two writes back to back before each read. With those enables, the
floorplan's wire estimates on the top level and the array side's changes, the read takes 2.798 pJ
(`energy_nom`, tt, 2026-12-25): count 845 fJ, start gate and enables 339, load latches 198,
strobes 236, cells the flow added 54, CLK input buffer 485 (notes/failures.md item 54).

The Johnson count was compared with a 3-bit Gray count, each bit of both clocked only at the
tick it toggles (`signoff sim signoff/mystram.toml seq_compare --corner tt`, the kit's cells
without wire, 2026-12-25). The Johnson count takes 900 fJ an access (704 in its cells, 196 in the
clock buffer), the Gray count 971 (800 and 171): its one clock input fewer saves 25 fJ, and its
parity logic, which switches on every tick, costs 96 fJ more. The Johnson count is kept
(notes/failures.md item 71).
