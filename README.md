# mystram

mystram is a 256-bit SRAM hard macro, 16 words of 16 bits, on IHP SG13G2 (`sg13_lv` devices), for an
always-on image sensor. Its array is made of differential 10-transistor Schmitt-trigger bitcells
(J. P. Kulkarni, K. Kim, K. Roy, "A 160 mV Robust Schmitt Trigger Based Subthreshold SRAM", IEEE JSSC,
vol. 42, no. 10, 2007): a feedback NMOS and a series NMOS in each pull-down make the switching
threshold depend on the direction of the transition, so a stored one survives a read disturb. One
macro serves two speeds, picked by the MODE pin: nominal mode at 1.08 to 1.32 V and 50 MHz, and
low-voltage mode at 0.665 to 0.735 V and 5 MHz. In hold mode only the array supply VDDA stays up,
down to 0.4 V, with the wordlines low and the periphery off.

Every block is built: the schematic transistors of the periphery, the drawn, DRC-clean and
LVS-matched 16 x 16 array simulated as its extracted netlist, the control logic placed and routed
by the kit's stock OpenROAD flow and simulated as its routed netlist with extracted wire
capacitance, the statistical margin model of the bitcell (`model/`), the logic's Icarus testbench
(`tb/`) and the datasheet (`doc/datasheet.md`). The design reviews' cases (DR1 to DR7, S1, S2, R1
to R9, P1 to P10, Q1 to Q5, E1 to E4) are in `doc/design_review.rst`; what is not met stands in
`signoff/pending`.

## Block diagram

```
 CLK RSTN CS WE A[3:0] D[15:0] MODE SDN[2:0] SDL[2:0]                 VDD (periphery, logic)
   |                                                                   VDDA (array only), VSS
 +-v----------------------------------+  ra[3:0], wlen  +-----------------+
 | mystram_ctrl  (SV -> sg13g2 cells) |---------------->| mystram_dec     | wl[15:0]
 | 4-bit Johnson count, each bit      |                 | NAND2 predecode,|---------+
 | clocked only when it toggles;      |                 | NOR3 + WL driver|         |
 | A, WE, code (D on writes) latched  |                 +-----------------+         v
 +--+--------+------------+-----------+                           +------------------------+
    | pre_n  | wen, wd[15:0]  sae                                 | mystram_array 16 x 16  |
    v        v            v                                       | st_cell = 2 x st_half  |
 +------------------------------------------- x16 columns ---+    | (VDDA)                 |
 | mystram_pre (PMOS precharge + equaliser)  bl[i], br[i] <--+--->|                        |
 | mystram_wd  (NMOS write driver)                            |    +------------------------+
 | mystram_sa  (StrongARM + SR latch + buffer) --> Q[i]       |
 +------------------------------------------------------------+
```

| block | file | what it is |
|---|---|---|
| `st_half`, `st_cell` | `spice/st_cell.spice` | one Schmitt-trigger inverter with its access device; the cell is two halves cross-coupled |
| `mystram_array` | `spice/mystram_array.spice`, `layout/mystram_array.py` | 256 cells; drawn, and simulated in the macro as its extracted netlist (wire capacitance from the layout) |
| `mystram_dec` | `spice/mystram_dec.spice` | static NAND2 predecode, NOR3 per row, two-stage wordline driver |
| `mystram_pre` | `spice/mystram_pre.spice` | PMOS precharge and equaliser |
| `mystram_wd` | `spice/mystram_wd.spice` | NMOS write driver |
| `mystram_sa` | `spice/mystram_sa.spice` | NMOS-input StrongARM latch, NAND SR latch, Q buffer |
| `mystram_ctrl` | `rtl/mystram_ctrl.sv` -> `flow/run.sh` (ORFS) -> `build/ctrl/mystram_ctrl.spice` | the 8-tick access sequencer, placed and routed by the kit's stock OpenROAD flow; the macro simulates its routed netlist with extracted wire capacitance |
| `mystram` | `spice/mystram.spice` | the top: wiring, the CLK input buffer, and the estimated wire loads of the nets across the columns |

## Results

Limits are the specification's (the locked rows) or the project's own rows for the design
reviews' cases (doc/design_review.rst). Source: "extracted" where the run simulated the drawn
array's extracted netlist (the macro benches, with the logic as the flow's routed netlist of the
kit's cells with its extracted wire capacitance, and every other block as schematic
transistors; signoff's own table calls such a run "schematic" because some of its cells are),
"schematic" otherwise. The runs: **[A]** `signoff run signoff/mystram_array.toml` and **[B]**
`signoff run signoff/mystram.toml`, as `make test` runs them from `.ci/run` on a fresh clone with
an empty HOME: the run of commit 3a20d34, 2026-12-25, SIGNOFF PASS for the array and SIGNOFF
OPEN for the macro (66 of 67 spec items met, the open one `read_energy_nom`, in `signoff/pending`),
and the run of commit 279c51d (only comments, docs and the reasons in `signoff/pending` changed since) on another 8-core host the
same day, whose values for the rows of this table, the energy groups and the margins read the same
(their times are under "Cost of the sign-off"). The datasheet (`doc/datasheet.md`) gives every row with its corner.

| row | limit | figure | where | source | status |
|---|---|---|---|---|---|
| pattern_lv_tt, pattern_lv: low-voltage pattern, 5 MHz | 128 bits | 128 at every corner | 5 corners | extracted | met |
| pattern_nom: nominal pattern, 50 MHz | 128 bits | 128 at every corner | 5 corners | extracted | met |
| pattern_nom_word: word 36C9h at row 10 | 16 bits | 16 at every corner | 5 corners | extracted | met |
| pattern_nom_wl_wrong, pattern_lv_wl_wrong: a wrong wordline above VDD/2 | 0 | 0 in every run | 5 corners | extracted | met |
| wiring_nom_bits, wiring_nom_wl_wrong: rows 1, 2, 4, 8, each column its own code (P1) | 64 bits; 0 | 64 bits; 0 | tt | extracted | met |
| pattern_lv_skew_a, pattern_lv_skew_b: VDD 0.665 V, VDDA 0.735 V, rows 0 and 15, rows 1 and 14 (P4) | 64 bits each | 64 bits each | sf_cold | extracted | met |
| access_nom: WL rise to the last Q at its valid level (80 % / 20 %) | <= 6 ns | 2.89 ns | ss_cold | extracted | met |
| read_energy_nom: per word, VDD + VDDA, logic included | <= 2 pJ | 2.779 pJ (three attempts of this phase by group: 2.517 to 2.868 pJ, notes/failures.md 54, 60, 64) | tt | extracted | pending |
| energy_nom_bits, energy_nom_read (stretch): the read by block group | 80 bits; <= 2 pJ | 80 bits; 2.799 pJ (stretch, missed) | tt | extracted | met |
| column_lv_mismatch: one column, 4 reads, 20 seeds | 4 bits | 4 in all 100 samples | 5 corners | schematic | met |
| column_lv_nominal: the same column without mismatch | 4 bits | 4 at every corner | 5 corners | schematic | met |
| standby_0v4, standby_retention: macro in hold, VDD off, 0.4 V (P2) | <= 1 uA; 256 cells | 0.210 uA; 256 cells | ff_hot | extracted | met |
| array_standby_0v4: the array alone, 0.4 V, 85 C | <= 1 uA | 0.249 uA (tt 0.040, ss_cold 0.010) | ff_hot | extracted | met |
| dec_one_hot, dec_one_hot_lv: decoder over 16 codes | 0 codes | 0 at every corner, at vdd and at 0.665 V | 5 corners | schematic | met |
| hold_cycle_*, hold_vdd_first_*, hold_vdda_late_*: hold at 0.4 V, three exit orders (P4) | 32 bits; 256 cells | 32 bits; 256 cells in each of the three | tt | extracted | met |
| ctrl_timing_nom_*, ctrl_timing_lv_*: the routed logic with inputs valid from 0.4 tick before to 0.2 tick after the edge, 35 and 65 % duty (Q1, Q4) | 0 errors, glitches, wrong values; set-up <= 0.4 and hold <= 0.2 tick as applied | 0, 0, 0 in all four decks; set-up 0.388 to 0.394 tick, hold 0.187 to 0.189 tick at the pins | ss_cold, ff_hot | schematic | met |
| logic_failures, logic_reset_x: Icarus testbench | 0; 0 | 0; 0 | (RTL) | RTL | met |
| flow_period, flow_derate | <= 2.5 ns; >= 5 % | 2.5 ns; 5 % | (Liberty) | routed | met |
| flow_setup/hold_slow, flow_setup/hold_fast | >= 0 ns | slow: setup 0.000 ns, hold 0.243 ns; fast: setup 0.000 ns, hold 0.101 ns | (Liberty) | routed | met |
| flow_gating_setup/hold_slow, flow_gating_setup/hold_fast: clock-gating checks at 35 % duty | >= 0 ns | slow: setup 0.051 ns, hold 3.045 ns; fast: setup 0.518 ns, hold 2.690 ns | (Liberty) | routed | met |
| flow_violations | 0 | 0 | | routed | met |
| model_read_snm_0v7, goal model_read_snm_error_pct | <= 10 % | 186.6 mV against 185.5 mV (0.55 %) | tt | model | met |
| model_read_snm_0v665: mean - 3 sigma | >= 45 mV | 122.8 mV | fs_hot | model | met |
| goals model_read_snm_3s_error_pct_*: the model's mean - 3 sigma at 0.665 V against 40 seeds (Q2) | <= 10 % | 2.9 to 4.0 % (fs_hot 122.8 mV against 127.7 mV, 3.9 %) | every corner | model | met |
| model_supplies_dropped (Q3) | 0 | 0 at every corner | every corner | model | met |
| model_pfail_read_0v665 (stretch) | <= 1e-6 | 5.0e-36 | fs_hot | model | met |

`flow_setup_*` read 0.000 ns because a latch borrows time; the clock-gating rows hold the real
margin of the gated clocks. The planted faults, each caught in [A] or [B]: the tiling offset by
[A]'s lvs, the sense amplifier's crossed inputs by `column_lv_nominal`, NF gated by its input by
`model_read_snm_0v665`, and the sense code taken from the wrong mode pins by `logic_failures`
(faults 3 of 3 in [B], 1 of 1 in [A]). The P1 swaps (`ra1`/`ra3` on the decoder, `wd2`/`wd4` on two columns) fail the
wiring rows, and an unpowered array fails `standby_retention`: runs on copies, recorded in
notes/review_runs.md.

Bitcell margins, schematic, 40 seeds, mean - 3 sigma at the worst corner and temperature ([B]):

| row | limit | figure | where |
|---|---|---|---|
| read_snm_0v665 | >= 45 mV | 127.7 mV | fs_hot, 85 C |
| write_trip_0v665 (worse side) | >= 60 mV | 98.2 mV | sf_cold, -20 C |
| hold_snm_0v4 | >= 40 mV | 130.9 mV | sf_cold, -20 C |
| hold_snm_0v3 (stretch) | >= 20 mV | 82.6 mV | sf_cold, -20 C |
| read_snm_mean_0v7 (mean, the model's reference) | none | 185.5 mV | tt |
| write_trip_skew_lv (VDD 0.665 V, VDDA 0.735 V) | >= 60 mV | 68.7 mV | ss_cold, -20 C |
| write_trip_skew_nom (VDD 1.08 V, VDDA 1.32 V) | >= 60 mV | 329.6 mV | ss_cold, -20 C |
| read_snm_skew_lv (VDD 0.735 V, VDDA 0.665 V) | >= 45 mV | 91.7 mV | fs_hot, 85 C |
| read_snm_skew_nom (VDD 1.32 V, VDDA 1.08 V) | >= 45 mV | 88.2 mV | ff_hot, 85 C |

Other figures:
- Read energy by block group (`energy_nom` in [B], tt, 1.2 V, extracted, each group on its own
  supply source, fJ a read): count 845, start gate and enables 340, load latches 199, strobes 237, cells the flow added 54, CLK input buffer 484, decoder and wordline 91, precharge 272, sense amplifiers with Q 276, write drivers 0.01, VDDA 0.2. Its sum, 2.799 pJ, is within
  0.7 % of `pattern_nom`'s 2.779 pJ in the same run. The pins' own energy (what the
  bench's drivers put into the inputs, not counted in the read): 0.058 pJ a read at tt in
  `pattern_nom`, 0.061 pJ in `energy_nom`.
- Low-voltage access, WL rise to the last Q ([B], extracted): 31.3 ns at ss_cold (tt 26.3, ff_hot 25.6, sf_cold 27.9, fs_hot 26.3); read energy at low
  voltage: tt 0.900 pJ, ss_cold 0.781 pJ, ff_hot 1.174 pJ, sf_cold 0.808 pJ, fs_hot 0.836 pJ.
- CLK-to-Q, the CLK pin's edge to the last Q bit at its valid level ([B], extracted, the worst
  corner): 6.96 ns in nominal mode (ss_cold, 1.08 V; tt 6.18, ff_hot 5.84, sf_cold 6.47, fs_hot 6.54) and 70.8 ns in low-voltage mode (ss_cold, 0.665 V).
- The read energy's three recorded attempts of this phase, each measured by group with
  `energy_nom` at tt (notes/failures.md items 54, 60, 63 and 64): the logic and its clock 2.622
  to 2.868 pJ, the array side 2.517 pJ, all together 2.798 pJ, against 2.625 pJ before them.
- The periphery (`signoff sim signoff/mystram.toml periph_check --corner tt`, schematic, 1.2 V,
  2026-12-25): precharge 19.4 fJ a read a column, 16 sense amplifiers 0.268 pJ, sae to Q 0.246
  and 0.273 ns.
- The corners' crossings, each block's shortest bench: notes/corners.md (no block failed).

## Operating conditions the design needs

- **Supplies.** VDD (periphery, wordlines, bitline precharge) and VDDA (the cells) may each sit
  anywhere in their mode's range, independently: the write trip and read SNM hold at the worst
  skew of each mode (rows `write_trip_skew_*`, `read_snm_skew_*`, 40 seeds, every corner at -20 and
  85 C, schematic). Hold: VDD at 0 V, VDDA at 0.4 V or more, every input at 0 V.
- **Set-up and hold.** CS, WE, A, D, MODE, SDN and SDL must be valid from 0.4 tick before the
  CLK edge that samples them (1 ns in nominal mode, 10 ns in low-voltage mode) to 0.2 tick after
  it (0.5 ns, 5 ns). The set-up and hold decks of the routed logic, `ctrl_timing_nom` and
  `ctrl_timing_lv`, give each input its value only inside that window and another value at every
  other time, at 35 and 65 % CLK duty, at ss_cold and ff_hot (rows `ctrl_timing_*`, results
  above). The macro's pattern decks change the inputs 0.4 tick before each edge and hold them until
  the next access's change.
- **CLK duty cycle.** 35 % to 65 % high, in both modes (the same decks).
- **Hold exit.** VDDA may come back from 0.4 V together with VDD, after it, or after RSTN is
  released, before the first access (rows `hold_cycle_*`, `hold_vdd_first_*`,
  `hold_vdda_late_*`, tt, extracted).
- **MODE, SDN and SDL** change only between accesses. **Q** is undefined until the first read
  after power-up or hold.

## Layout

`layout/mystram_array.py` draws the bitcell under the kit's ordinary logic rules and tiles it 16 x 16,
neighbours mirrored, with tie rows at the top and bottom edges (`make layout`; no GDS is committed).
The cell is 5.49 x 1.78 um = 9.77 um2 (target 12 um2); the array with its edge rows 87.84 x 31.48 um.
Extracted by `signoff extract signoff/mystram_array.toml mystram_array` (wire capacitance only, the
devices' junctions and gates stay in their models): one bitline 5.58 fF, one wordline 9.4 fF. Each
bitline leaves its contact on a Metal1 jog and runs 0.60 um from the vss line beside it, a
spacing chosen for energy: at the first drawn spacing of 0.24 um the bitline was 8.10 fF, three
quarters of it to that line (notes/failures.md item 64). `signoff run signoff/mystram_array.toml`
(in CI): drc 0, lvs match, pex, and the array alone in hold at 0.4 V, 85 C, every cell keeping its
state: 0.040 uA at tt, 0.010 uA at ss_cold, 0.249 uA at ff_hot (limit 1 uA, extracted).

In the macro the extracted array left the nominal access at tt at 2.72 ns (CI run of commit
7b3da9d, with the Yosys netlist of the logic), against 2.75 ns on
the schematic array with the estimated wire loads (`signoff sim ... pattern_nom --corner tt`, same
80 % valid level, before the array was drawn; that run also had PL 0.15/0.50 and the logic before
its d-latch enable change), and the read energy at tt at 2.18 pJ, as in the first phase (2.18 pJ).

![bitcell](doc/layout_cell.png)
![array corner](doc/layout_array_corner.png)

## Cost of the sign-off (DR5)

The whole `.ci/run` of commit 3a20d34 on a fresh clone with an empty HOME (runs [A] and [B], 8
cores, 2026-12-25, `/usr/bin/time -v`): **71.1 min of wall time** and **508 CPU-minutes**
(30,194 s user + 268 s sys), exit 0, within the 80 minutes the previous phase aimed at. Nothing
else ran on the machine during it. The run of commit 279c51d on another quiet 8-core host, the
same way: **69.1 min** and **493 CPU-minutes** (29,211 s user + 393 s sys), exit 0, the same
verdicts and faults 3 of 3 in 110 s. CI's limit is 120 minutes; the
specification aims at 30, so `ci_cpu_time` stays in `signoff/pending`. It holds the same 17
whole-macro runs as before (ten pattern, two skewed, three hold, wiring, standby), the short
`energy_nom` deck, and four logic-only set-up and hold decks in place of the two duty decks.

The host sets the cost by a factor of two or more. The decks of commit ac9eef0 took 41.9 min and
312 CPU-minutes on one quiet 8-core host, and 82.6 to 117.5 min and 622 to 735 CPU-minutes on
others (commits 6ccb03c, 066c560, c53c504 and 4c68d6a, the same decks before the skewed pattern
was split). A run spends about 70 % of its time in the kit's PSP model for its 4,334 transistors,
4 to 5 Newton iterations a timepoint, so fewer devices and fewer timepoints are what pay. The
low-voltage decks' largest step is 0.25 ns and the nominal decks' 0.1 ns, each set by ngspice's
step trap (notes/failures.md items 34 and 54).

One thread an ngspice run; each macro run's CPU from the process table every 10 s during [B]:

| run | CPU min |
|---|---|
| pattern_lv tt, ss_cold, ff_hot, sf_cold, fs_hot | 33.5, 38.0, 34.6, 35.8, 32.6 |
| pattern_nom tt, ss_cold, ff_hot, sf_cold, fs_hot | 28.5, 25.5, 31.0, 26.2, 25.2 |
| pattern_lv_skew_a, pattern_lv_skew_b (sf_cold, VDDA 0.735 V) | 19.0, 18.9 |
| wiring_nom tt | 11.0 |
| hold_cycle, hold_vdd_first, hold_vdda_late tt | 9.5, 9.9, 11.9 |
| standby ff_hot | 1.9 |
| energy_nom tt | 11.1 |
| ctrl_timing_nom ss_cold, ff_hot; ctrl_timing_lv ss_cold, ff_hot | 4.9, 4.9; 4.5, 5.1 |

## Set-up and use

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`); it is
not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off:
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which is not a
sign-off. It also needs ngspice 45, OpenROAD-flow-scripts in `$FLOW_HOME` (with its Yosys and
OpenROAD), Icarus Verilog, python3 and the IHP SG13G2 kit under `$PDK_ROOT`.

On a fresh machine two commands do all set-up:

    make pattern    # the main job: the macro writes and reads its pattern at 0.7 V, 5 MHz, tt
    make test       # installs pytest, numpy, gdstk and matplotlib, runs the logic's flow and
                    # the array's GDS, runs pytest, `signoff run` whole on each configuration in
                    # signoff/, then prints signoff/pending (what .ci/run calls; 71.1 min
                    # on 8 cores here, see "Cost of the sign-off")

While designing, one bench at one corner: `signoff sim signoff/mystram.toml BENCH --corner tt`.
`python3 benches/gen_benches.py` rewrites the generated macro benches (`pattern_lv`,
`pattern_lv_skew_a`, `pattern_lv_skew_b`, `pattern_nom`, `energy_nom`, `energy_lv`, `wiring_nom`,
`standby`, `hold_cycle`, `hold_vdd_first`, `hold_vdda_late`);
`python3 benches/gen_ctrl_timing.py` rewrites the set-up and hold decks `ctrl_timing_nom` and
`ctrl_timing_lv`. `make benches` fails if a committed deck differs from what its generator writes.
Outside CI, `make pfail` draws the model's P_fail against supply, `make sweep` the read access and
energy against supply at tt (`energy_nom`), and `make plots` the datasheet's margin plots.

## Files

- `spice/`: the blocks, one file each, sizes with their reasons beside the devices.
- `rtl/mystram_ctrl.sv`, `tb/`, `flow/`, `scripts/v2spice.py`, `scripts/flow_report.py`: the
  logic, its Icarus testbench, its OpenROAD flow and its routed netlist to SPICE (`doc/logic.md`).
  `scripts/ctrl_energy.py` writes the routed netlist's twin with one supply pin per energy group
  (`flow/energy_groups.tsv`), for `energy_nom`.
- `model/`: the bitcell's statistical margin model, bench `model` (`doc/model.md`).
- `benches/`: plain ngspice decks named by the lock's rows; `gen_benches.py` writes the macro decks
  and `gen_ctrl_timing.py` the set-up and hold decks of the logic.
- `mystram/snm.py`: the SNM extractor (largest square per lobe, E. Seevinck, F. List, J. Lohstroh,
  "Static noise margin analysis of MOS SRAM cells", IEEE JSSC, 1987), tested in `tests/`.
- `scripts/gmid.py`: gm/ID and current-density tables from ngspice sweeps, for first-cut sizing.
- `signoff/`: the locked limits (copied unchanged), the project's configuration, and `pending`.
- `layout/mystram_array.py`: the bitcell and the 16 x 16 array in gdstk (`make layout`);
  `layout/plot_layout.py` draws the two pictures in `doc/` (`make layout-png`).
- `doc/datasheet.md`: the user's datasheet; `doc/plots.py` and `scripts/plot_pfail.py` draw its
  plots.
- `doc/design_review.rst`: the one review table (DR1 to DR7, S1, S2, R1 to R9, P1 to P10, Q1 to Q5,
  E1 to E4) with the test or run that covers each case; `notes/failures.md`: design failures with cause and fix;
  `notes/corners.md`: the crossings of corners (`make crossings`, outside CI).
- `tests/faults/`: the planted faults, each a patch that says in its first lines that it is a
  deliberate test bug.
