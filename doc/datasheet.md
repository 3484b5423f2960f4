# mystram datasheet

mystram is a 256-bit SRAM hard macro, 16 words of 16 bits, on IHP SG13G2 with `sg13_lv` devices.
It is built for an always-on image sensor, where the same memory must serve a fast frame-start burst
and a slow near-threshold background, and must keep its contents while everything else sleeps. The
array uses differential 10-transistor Schmitt-trigger bitcells (J. P. Kulkarni, K. Kim, K. Roy,
"A 160 mV Robust Schmitt Trigger Based Subthreshold SRAM", IEEE JSSC, vol. 42, no. 10, 2007). Each
access takes eight cycles of CLK, and the macro runs in one of two modes:

| mode | MODE pin | VDD and VDDA | CLK | access rate |
|---|---|---|---|---|
| nominal | 0 | 1.08 to 1.32 V | 400 MHz | 50 MHz |
| low voltage | 1 | 0.665 to 0.735 V | 40 MHz | 5 MHz |
| hold | (all inputs at 0 V) | VDD at 0 V, VDDA 0.4 V or more | stopped | none |

The macro has two supplies. VDD feeds the periphery, the control logic, the wordlines and the
bitline precharge. VDDA feeds the bitcells only, so that the array can keep its data at 0.4 V in
hold while VDD is switched off outside the macro. The junction temperature range is -20 to 85 C.

## Pins

| pin | direction | width | function |
|---|---|---|---|
| VDD | supply | 1 | periphery and logic supply |
| VDDA | supply | 1 | bitcell array supply |
| VSS | ground | 1 | common ground |
| CLK | input | 1 | tick clock, eight rising edges an access |
| RSTN | input | 1 | asynchronous reset, active low |
| CS | input | 1 | chip select: a high level at a rising CLK edge starts an access |
| WE | input | 1 | 1 writes, 0 reads |
| A[3:0] | input | 4 | word address |
| D[15:0] | input | 16 | write data |
| MODE | input | 1 | 0 nominal timing, 1 low-voltage timing |
| SDN[2:0] | input | 3 | sense delay code used in nominal mode |
| SDL[2:0] | input | 3 | sense delay code used in low-voltage mode |
| Q[15:0] | output | 16 | read data, held until the next read |

Every input is a CMOS level referred to VDD. In every bench each input pin is driven by an
`sg13g2_inv_2` on a supply at VDD's level, whose own input ramps in 0.1 ns in nominal mode and in
1 ns in low-voltage mode, so the pins see that gate's edge into the macro's input load. Drive the
inputs with edges at least as fast. Q drives one `sg13g2_inv_1` and 5 fF in every bench, and its
buffer can drive somewhat more at the cost of access time.

## Access

An access starts at the rising CLK edge (tick 0) at which CS is high. At that edge A, WE, the
sense code selected by MODE (SDL when MODE is 1, SDN otherwise) and, on a write, D are captured.
CS, A, WE, D, MODE, SDN and SDL then have no effect until tick 7. A new access may start at the
tick after tick 7, so back-to-back accesses run at CLK / 8.

| tick | read | write |
|---|---|---|
| 0 | precharge off, row address driven | precharge off, row address driven |
| 1 | wordline rises | wordline rises, write drivers on |
| E = 1 + k | sense amplifiers fire, wordline falls | |
| 5 | | write drivers off, wordline falls |
| 7 | precharge on | precharge on |

For a read, k = code + 1 capped at 5, where code is the selected SDN or SDL value. The wordline is
therefore high for k ticks before the sense amplifiers fire. Code 0 (k = 1) is the setting
characterised below in both modes. A larger code gives the bitlines more time to split, which you
can use to trade access time for read margin at low voltage.

```
tick       0       1       2       3       4       5       6       7       0'
CLK     ___/^^\___/^^\___/^^\___/^^\___/^^\___/^^\___/^^\___/^^\___/^^\___
CS      ==X^^^^X=====================================================X^^^X==
A, WE   ==X====X==================== (ignored) =========================X===X==
pre_n   ___/^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^\________
WL      ___________/^^^^^^^\__________________________________________ (read, k = 1)
sae     ___________________/^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^\____
Q       ===================X====== new word, held until the next read ====
```

Q changes a short time after the sense amplifier fires at tick E, and holds that word until the
next read. Writes do not change Q. Two times describe a read with code 0:

| parameter | definition | nominal | low voltage |
|---|---|---|---|
| access | wordline rise to the last Q bit at its valid level (80 % or 20 % of VDD) | see `access_nom` below | see Results |
| CLK-to-Q | CLK pin rising through VDD/2 at tick 0 to the last Q bit at its valid level | 6.96 ns at ss_cold, 1.08 V (tt 6.18, ff_hot 5.84, sf_cold 6.47, fs_hot 6.54) | 70.8 ns at ss_cold, 0.665 V (tt 56.4, ff_hot 53.0, sf_cold 60.2, fs_hot 56.8) |

A read's data is therefore valid at the CLK-to-Q time after the edge that starts it, and you can
sample Q at any CLK edge after that until the next read's tick E.

### Input timing

CS, WE, A and D, and MODE, SDN and SDL, are sampled at the rising CLK edge of tick 0.

| parameter | nominal | low voltage |
|---|---|---|
| set-up before the CLK edge | 0.4 tick (1 ns) | 0.4 tick (10 ns) |
| hold after the CLK edge | 0.2 tick (0.5 ns) | 0.2 tick (5 ns) |
| CLK high time | 35 to 65 % of the tick | 35 to 65 % of the tick |

These times are checked on the routed logic by the set-up and hold testbenches `ctrl_timing_nom`
and `ctrl_timing_lv`. Each holds every sampled input at its value only from exactly 0.4 tick
before to exactly 0.2 tick after its edge, gives it another value at every other time, and runs
at 35 and 65 % CLK duty, at ss_cold and ff_hot (rows `ctrl_timing_nom_*` and `ctrl_timing_lv_*`,
results below). The testbenches also change MODE, SDN and SDL in the middle of an access. In
use, change them only between accesses.

## Supplies, power-up and hold

VDD and VDDA may each lie anywhere in the active mode's range, independently of one another. The
worst pairs are VDD low against VDDA high for a write and VDD high against VDDA low for a read, and
the bitcell's margins are given at both.

After power-up, hold RSTN low while VDD rises and for at least two ticks after it with CLK
running. Reset turns the precharge on and the wordlines, write drivers and sense amplifiers off.
Q is undefined until the first read after power-up or after a hold.

| RSTN release | as the benches run it |
|---|---|
| RSTN rises | 0.25 tick after a rising CLK edge |
| first access (CS high at its edge) | the third rising edge after the release (2.75 ticks later) in the pattern benches at every corner, the second (1.75 ticks later) after a hold in the hold benches at tt |

To enter hold, finish the access, stop CLK and pull RSTN low 0.25 tick after the CLK edge that
ends it. One tick later ramp VDD down to 0 V and VDDA down to 0.4 V together, over 50 ns in the
hold benches, with every input following VDD to 0 V. In hold the wordline drivers are unpowered
and the wordlines are held near 0 V only by junction leakage. To leave hold, raise VDD with RSTN
low (over 50 ns in the benches), start CLK at the first edge after VDD is up, keep RSTN low for
two more ticks, then release it as above. VDDA may come back from 0.4 V together with VDD, after
it, or after RSTN is released (0.75 tick after it in the bench), as long as it is in its active
range at least two ticks before the first access: these three orders keep every cell at tt (rows
`hold_cycle_*`, `hold_vdd_first_*` and `hold_vdda_late_*`). The benches hold for 200 ns, and
hold mode itself has no limit on its length beyond the standby figures below.

## Results

Every figure below comes from the fresh-clone CI run of commit 3a20d34 (2026-12-25: `.ci/run`,
which runs `signoff run signoff/mystram.toml` and `signoff run signoff/mystram_array.toml`),
unless another run is named. The bitcell, the decoder and the write driver did not change
since the CI runs of commits 277f64a and 066c560, and the margin, decoder and model rows give
the same figures. "Extracted" means the macro benches simulated the drawn array's extracted netlist with
the periphery as schematic transistors and the logic as the routed netlist of the kit's cells
with extracted wire capacitance. "Schematic" means the bitcell or
column alone as schematic transistors. Each figure is the worst over the corners the row names
(tt 1.2 V / 0.7 V 27 C, ss_cold 1.08 V / 0.665 V -20 C, ff_hot 1.32 V / 0.735 V 85 C, sf_cold
and fs_hot 1.08 V / 0.665 V at -20 and 85 C), and a margin row takes both -20 and 85 C at each
corner. A row marked "missed" is listed, with its attempts, in `signoff/pending`.

### Function and timing of the macro (extracted)

| row | what is checked | limit | figure | corner |
|---|---|---|---|---|
| `pattern_lv`, `pattern_lv_tt` | checkerboard and inverse written and read, low-voltage mode, 5 MHz | 128 bits | 128 at every corner | every corner |
| `pattern_nom` | the same at 50 MHz, nominal mode | 128 bits | 128 at every corner | every corner |
| `pattern_nom_word` | word 36C9h at row 10, its complement at row 5 | 16 bits | 16 at every corner | every corner |
| `pattern_lv_wl_wrong`, `pattern_nom_wl_wrong` | a wordline other than the addressed one above VDD/2 | 0 | 0 in every run | every corner |
| `wiring_nom_bits`, `wiring_nom_wl_wrong` | rows 1, 2, 4, 8 with 00FFh, 0F0Fh, 3333h, 5555h | 64 bits; 0 | 64 bits; 0 | tt |
| `pattern_lv_skew_a`, `pattern_lv_skew_b` | the low-voltage pattern with VDD 0.665 V and VDDA 0.735 V, rows 0 and 15 in one deck, 1 and 14 in the other (CI run of commit 066c560) | 64 bits each | 64 bits each | sf_cold |
| `access_nom` | WL rise to the last Q at 80 % / 20 % of VDD, nominal | <= 6 ns | 2.89 ns | ss_cold |
| (no row) | the same at low voltage | none | 31.3 ns (tt 26.3, ss_cold 31.3, ff_hot 25.6, sf_cold 27.9, fs_hot 26.3) | ss_cold |
| `dec_one_hot`, `dec_one_hot_lv` | decoder over all 16 codes, at VDD and at 0.665 V (schematic) | 0 codes | 0 | every corner |
| `column_lv_mismatch` | one column, 4 reads at low-voltage timing, 20 seeds a corner (schematic) | 4 bits | 4 in all 100 samples | every corner |
| `column_lv_nominal` | the same column without mismatch (schematic; CI run of commit 066c560) | 4 bits | 4 at every corner | every corner |

### Energy, standby and hold (extracted)

| row | what is checked | limit | figure | corner |
|---|---|---|---|---|
| `read_energy_nom` | VDD plus VDDA energy of a read, logic included | <= 2 pJ | 2.779 pJ (missed) | tt |
| `energy_nom_read` (stretch) | the same from the by-group bench, the sum of its groups | <= 2 pJ | 2.799 pJ (missed) | tt |
| (no row) | what the bench's drivers put into the input pins in a read frame, not counted above | none | 0.058 pJ (`pattern_nom`; 0.061 pJ in `energy_nom`) | tt |
| (no row) | the read energy at low voltage | none | tt 0.900 pJ, ss_cold 0.781 pJ, ff_hot 1.174 pJ, sf_cold 0.808 pJ, fs_hot 0.836 pJ | every corner |
| `standby_0v4`, `standby_retention` | VDDA current in hold at 0.4 V, VDD off; cells kept | <= 1 uA; 256 cells | 0.210 uA; 256 cells | ff_hot |
| `array_standby_0v4` | the array alone at 0.4 V, 85 C | <= 1 uA | 0.249 uA (tt 0.040, ss_cold 0.010) | ff_hot |
| `hold_cycle_*` | write, hold at 0.4 V with VDD off, both back together, read | 32 bits; 256 cells | 32 bits; 256 cells | tt |
| `hold_vdd_first_*` | the same, VDDA back after VDD | 32 bits; 256 cells | 32 bits; 256 cells | tt |
| `hold_vdda_late_*` | the same, VDDA back after RSTN is released | 32 bits; 256 cells | 32 bits; 256 cells | tt |

### Bitcell margins (schematic, 40 mismatch seeds, mean - 3 sigma)

| row | supplies | limit | figure | corner |
|---|---|---|---|---|
| `read_snm_0v665` | 0.665 V | >= 45 mV | 127.7 mV | fs_hot, 85 C |
| `write_trip_0v665` (worse side) | 0.665 V | >= 60 mV | 98.2 mV | sf_cold, -20 C |
| `hold_snm_0v4` | VDDA 0.4 V | >= 40 mV | 130.9 mV | sf_cold, -20 C |
| `hold_snm_0v3` (stretch) | VDDA 0.3 V | >= 20 mV | 82.6 mV | sf_cold, -20 C |
| `write_trip_skew_lv` | VDD 0.665 V, VDDA 0.735 V | >= 60 mV | 68.7 mV | ss_cold, -20 C |
| `write_trip_skew_nom` | VDD 1.08 V, VDDA 1.32 V | >= 60 mV | 329.6 mV | ss_cold, -20 C |
| `read_snm_skew_lv` | VDD 0.735 V, VDDA 0.665 V | >= 45 mV | 91.7 mV | fs_hot, 85 C |
| `read_snm_skew_nom` | VDD 1.32 V, VDDA 1.08 V | >= 45 mV | 88.2 mV | ff_hot, 85 C |
| `read_snm_mean_0v7` (mean) | 0.7 V | none | 185.5 mV | tt |

### Margin model (schematic `st_half`, fitted at 0.3 to 1.2 V without 0.7 V)

| row | limit | figure | corner |
|---|---|---|---|
| `model_read_snm_0v7` and goal `model_read_snm_error_pct` | within 10 % of the seeds' mean | 186.6 mV against 185.5 mV (0.55 %) | tt |
| `model_read_snm_0v665` (mean - 3 sigma) | >= 45 mV | 122.8 mV | fs_hot |
| `model_pfail_read_0v665` (stretch) | <= 1e-6 | 5.0e-36 | fs_hot |
| `model_supplies_dropped`: block-run supplies that no fit uses | 0 | 0 at every corner | every corner |
| goals `model_read_snm_3s_error_pct_*`: the model's mean - 3 sigma at 0.665 V against 40 seeds at the same corner and temperature | within 10 % | 2.9 to 4.0 % (fs_hot 122.8 mV against 127.7 mV, 3.9 %) | every corner |

The last two rows' figures come from `signoff sim signoff/mystram.toml model --corner C` and
`signoff sim signoff/mystram.toml read_snm --corner C --at vdd=0.665 --at temp=T --samples 40` at
each corner on 2026-12-25 (`doc/model.md` gives each corner). At a supply where the cell has no
butterfly or no clean write, the model scores a margin of 0 and a P_fail of 1.

### Control logic

| row | limit | figure |
|---|---|---|
| `logic_failures`, `logic_reset_x` (Icarus testbench, 416 accesses) | 0; 0 | 0; 0 |
| `flow_period`, `flow_derate` | <= 2.5 ns; >= 5 % | 2.5 ns; 5 % |
| `flow_setup_slow`, `flow_hold_slow` (1.08 V, 125 C Liberty) | >= 0 ns | setup 0.000 ns, hold 0.243 ns |
| `flow_setup_fast`, `flow_hold_fast` (1.32 V, -40 C Liberty) | >= 0 ns | setup 0.000 ns, hold 0.101 ns |
| `flow_gating_*`: clock-gating checks of the gated clocks, CLK at 35 % duty | >= 0 ns | setup 0.051 ns slow, 0.518 ns fast; hold 3.045 ns slow, 2.690 ns fast |
| `flow_violations` (routing DRC, antenna, slew, capacitance, fanout) | 0 | 0 |
| `ctrl_timing_nom_*` (nominal mode, 1.08 and 1.32 V corners, 35 and 65 % duty, set-up 0.4 tick, hold 0.2 tick, routed logic) | 0 errors, glitches and wrong values | 0 at ss_cold and ff_hot (set-up 0.388 and 0.391 tick, hold 0.189 and 0.188 tick as applied) |
| `ctrl_timing_lv_*` (the same in low-voltage mode, 0.665 and 0.735 V) | 0 errors, glitches and wrong values | 0 at ss_cold and ff_hot (set-up 0.392 and 0.394 tick, hold 0.189 and 0.187 tick as applied) |

The four planted faults are each caught in the same CI run: the sense amplifier's crossed inputs
by `column_lv_nominal` (by `column_lv_mismatch` in the runs before commit 066c560), NF gated by its input by `model_read_snm_0v665`, the sense code from
the wrong mode pins by `logic_failures`, and the tiling offset of the array by its LVS.

## Plots

The margin plots come from `make plots` (`signoff sim` of `read_snm` at fs_hot, 85 C and of
`write_trip` at sf_cold, -20 C, both at 0.665 V with 40 mismatch seeds, schematic bitcell,
2026-12-24). These are the worst corner and temperature of each locked row. The butterfly shows
seed 1 with the largest square in each lobe.

![read butterfly](read_butterfly.png)

![margins over 40 seeds](margins.png)

The failure probability of one bitcell against supply comes from the margin model (`model/`,
`make pfail`, ss_cold, schematic `st_half`, 2026-12-25, commit 279c51d), with the 40-seed transistor rows at the
same corner marked on it. The model's read and write figures at 0.665 V lie within a few mV of the
seeds' (doc/model.md).

![P_fail against supply](pfail.png)

Read access and read energy against supply in nominal mode at tt, 27 C, from the energy bench
(`make sweep SWEEP_JOBS=5`: `signoff sim signoff/mystram.toml energy_nom --corner tt --at
vdd=1.08,1.14,1.2,1.26,1.32`, VDD = VDDA, extracted array, routed logic, 2026-12-25, commit
279c51d, the signed-off design). Each run read all 80 of its scored bits; at 1.2 V it gives the
sign-off run's figures (2.799 pJ, `energy_nom` below).

| VDD = VDDA | access | CLK-to-Q | read energy |
|---|---|---|---|
| 1.08 V | 2.794 ns | 6.500 ns | 2.218 pJ |
| 1.14 V | 2.742 ns | 6.318 ns | 2.493 pJ |
| 1.20 V | 2.723 ns | 6.199 ns | 2.799 pJ |
| 1.26 V | 2.715 ns | 6.086 ns | 3.108 pJ |
| 1.32 V | 2.682 ns | 5.977 ns | 3.413 pJ |

The read energy grows about as the square of the supply. The access barely moves above 1.14 V
because, with code 0, the sense amplifiers fire at a fixed tick after the wordline rises.

![access and energy against supply](supply.png)

The bitcell and a corner of the drawn array (`make layout-png`):

![bitcell](layout_cell.png)
![array corner](layout_array_corner.png)
