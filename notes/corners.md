# Crossings of process, temperature and supply

Each block's shortest bench, run once outside CI at the crossings that the specification's ranges
allow and the five locked corners do not, by `scripts/crossings.sh` (`make crossings`), on
2026-12-23, schematic blocks (the column has its own 16 cells, PL 0.15/0.80). Every bench ran
without mismatch; `column_lv` also ran with its row's 20 mismatch samples at X2.

| crossing | how it is set (`signoff sim ... --corner C --at ...`) |
|---|---|
| X1 slow at 85 C, lowest supply | ss_cold, temp = 85 (vdd 1.08 V, vlv 0.665 V) |
| X2 fast at -20 C, lowest supply | ff_hot, temp = -20, vdd = 1.08 V or vlv = 0.665 V |
| X3 fast and hot, lowest supply | ff_hot, vdd = 1.08 V or vlv = 0.665 V |
| X4 sf at 85 C | sf_cold, temp = 85 |
| X5 fs at -20 C | fs_hot, temp = -20 |
| X6 wire loads against transistors | not run: see below |

| bench (figure) | X1 | X2 | X3 | X4 | X5 |
|---|---|---|---|---|---|
| column_lv, low voltage (bits of 4) | 4 | 4 (and 4 in each of 20 mismatch samples) | 4 | 4 | 4 |
| column_lv, bitline split at sae, rows 0 / 15 (mV) | -697 / 698 | -700 / 701 | -676 / 680 | -693 / 694 | -700 / 702 |
| dec_check, nominal (codes wrong of 16; slowest WL rise, ns) | 0; 0.37 | 0; 0.23 | 0; 0.23 | 0; 0.28 | 0; 0.30 |
| dec_check, 0.665 V (codes wrong; slowest WL rise, ns) | 0; 2.26 | 0; 1.10 | 0; 0.80 | 0; 1.31 | 0; 2.14 |
| periph_check, nominal: WL rise (ns) | 0.36 | 0.22 | 0.22 | 0.27 | 0.29 |
| periph_check: precharge recovery (ns) | 0.38 | 0.23 | 0.25 | 0.27 | 0.33 |
| periph_check: bitline split at sae, read 0 (mV) | -1135 | -1140 | -1136 | -1137 | -1138 |
| periph_check: sae to Q, read 1 (ns) | 0.48 | 0.27 | 0.28 | 0.36 | 0.35 |
| periph_check: 16 sense amplifiers a read (pJ) | 0.218 | 0.226 | 0.233 | 0.222 | 0.222 |
| periph_check: highest unselected WL (mV) | 3.1 | 3.9 | 4.3 | 4.0 | 2.9 |
| ctrl_setup, 0.4 tick set-up, 50 % duty: write taken, nominal / 0.665 V | yes / yes | yes / yes | yes / yes | yes / yes | yes / yes |

No block stopped working or missed a limit at a crossing, so no crossing became a project row.
The slowest figures are at X1 (slow at 85 C): the wordline rise and sae-to-Q delays are longer
than at ss_cold (-20 C), as the low supply and high temperature add; the nominal access then still
has the margin of the access row (at most 6 ns against the figures of the README).

X6, the wire loads against the transistors (cap corners wcs and bcs against ff and ss): the kit's
cap and res corners act only on the kit's own capacitor, resistor and bipolar devices, and the
macro has none; its wire loads are plain capacitors, the extracted array's from Magic, which do not
follow the corner. So a crossing of cap corners moves no figure of this design, and none was run.
The extracted array's wire load against the estimate (bitline 8.1 against 6 fF, wordline 9.4
against 8 fF, README) is what the macro benches carried at every corner. Since the bitline moved
0.60 um from the vss line (failure note 64) it is 5.6 fF, under the column benches' 6 fF, so the
column benches are now the slower case.

Hold cycle (project rows at tt in CI), run once at the other ends on the extracted array
(`signoff sim signoff/mystram.toml hold_cycle --corner C`): ff_hot (`--corner ff_hot`; the run's
date is not recorded, its figures were committed on 2026-12-23 in a6d02d3) 32 of 32 bits read
after the hold, 256 of 256 cells held, highest wordline 36 mV while VDD was down. ss_cold (run of
2026-12-23, `--corner ss_cold`, under 10 minutes): 32 of 32 bits, 256 of 256 cells held, highest
wordline 18.6 mV while VDD was down.

## Supply skew and hold exit orders in the macro

Each run once, on 2026-12-24, extracted array with the 8.1 fF wire loads of the nets across the
columns, on a machine loaded beyond its 8 cores (so the CPU times are high by about a fifth).

| run | figures | CPU |
|---|---|---|
| `signoff sim signoff/mystram.toml pattern_lv --corner sf_cold --at vdda=0.735` (VDD 0.665 V, VDDA 0.735 V, row pattern_lv_skew) | 128 of 128 bits, wl_wrong 0, no missing edge, access 27.7 ns, read 0.690 pJ (VDDA 0.3 fJ of it) | 45.8 min |
| `signoff sim signoff/mystram.toml hold_vdd_first --corner tt` (VDDA back after VDD) | 32 of 32 bits, 256 cells held, highest wordline 18.1 mV while VDD was down | 18.1 min |
| `signoff sim signoff/mystram.toml hold_vdda_late --corner tt` (VDDA back after RSTN rises) | 32 of 32 bits, 256 cells held, highest wordline 18.1 mV | 20.9 min |
| `signoff sim signoff/mystram.toml hold_cycle --corner tt` (both together, 0.125 ns step) | 32 of 32 bits, 256 cells held, highest wordline 48.5 mV | 18.2 min |

In both new orders the array sits at 0.4 V for up to 60 ns with
VDD, the wordline drivers and the precharge up, and no cell lost its state.
