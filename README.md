# mystram

mystram is a 256-bit SRAM hard macro, 16 words of 16 bits, on IHP SG13G2 (`sg13_lv` devices), for an
always-on image sensor. Its array is made of differential 10-transistor Schmitt-trigger bitcells
(J. P. Kulkarni, K. Kim, K. Roy, "A 160 mV Robust Schmitt Trigger Based Subthreshold SRAM", IEEE JSSC,
vol. 42, no. 10, 2007): a feedback NMOS and a series NMOS in each pull-down make the switching
threshold depend on the direction of the transition, so a stored one survives a read disturb. One
macro serves two speeds, picked by the MODE pin: nominal mode at 1.08 to 1.32 V and 50 MHz, and
low-voltage mode at 0.665 to 0.735 V and 5 MHz. In hold mode only the array supply VDDA stays up,
down to 0.4 V, with the wordlines low and the periphery off.

This is the second phase: every block as schematic transistors, the control logic synthesised to
the kit's standard cells and simulated as their transistors, the bitcell and its 16 x 16 array
drawn (gdstk), DRC-clean and LVS-matched, and the macro benches run on the extracted array; the
corners, mismatch and the design review's cases (R1 to R9, `doc/design_review.rst`) closed or
listed in `signoff/pending`. The margin model, the logic's own bench and flow, and the datasheet
come next.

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
| `mystram_ctrl` | `rtl/mystram_ctrl.sv` -> `build/ctrl/mystram_ctrl.spice` | the 8-tick access sequencer, synthesised by Yosys to `sg13g2_*` cells |
| `mystram` | `spice/mystram.spice` | the top: wiring and the CLK input buffer |

## Results

All figures are from the schematic (no layout is drawn yet), with estimated wire loads, the logic
as the kit's standard-cell transistors, and the kit's mismatch where a row has samples. The runs:
**[A]** `signoff run signoff/mystram.toml`, as `make test` runs it from `.ci/run` on a fresh clone,
2026-12-23; **[B]**
`signoff sim signoff/mystram.toml pattern_lv` and **[C]** `... pattern_nom`, all five corners,
2026-12-23, on the decks now committed; **[D]** `signoff sim signoff/mystram.toml ctrl_check
--corner tt`; **[E]** `... periph_check --corner tt` (and `ss_cold`). Limits are the specification's.

| row | limit | figure | where | run | status |
|---|---|---|---|---|---|
| pattern_lv_tt: low-voltage pattern, 0.7 V, 5 MHz | 128 bits | 128 | tt | A, B | met |
| pattern_lv: low-voltage pattern at every corner | 128 bits | 128 at tt, ss_cold, ff_hot, fs_hot; sf_cold: ngspice stops ('timestep too small') at 1.39 us | 5 corners | A, B | pending |
| pattern_nom: nominal pattern, 50 MHz | 128 bits | 128 at all five corners | 5 corners | A, C | met |
| access_nom: WL rise to the last Q, worst read | <= 6 ns | 2.84 ns (tt 2.67) | ss_cold | A, C | met |
| read_energy_nom: per word, VDD + VDDA, logic included | <= 2 pJ | 2.18 pJ (VDD 2.176, VDDA 0.0007) | tt | A, C | pending |
| column_lv_mismatch: one column, 4 reads, 20 seeds | 4 bits | 4 in all 100 samples | 5 corners | A | met |
| read_snm_0v665, mean - 3 sigma, 40 seeds | >= 45 mV | 130.0 mV | fs_hot, 85 C | A | met |
| write_trip_0v665, mean - 3 sigma, 40 seeds | >= 60 mV | 90.8 mV | sf_cold, -20 C | A | met |
| hold_snm_0v4, mean - 3 sigma, 40 seeds | >= 40 mV | 123.0 mV | sf_cold, -20 C | A | met |
| hold_snm_0v3 (stretch) | >= 20 mV | 73.4 mV | sf_cold, -20 C | A | met |
| read_snm_mean_0v7 (the model's reference) | none | 187.2 mV | tt | A | measured |
| standby_0v4: array current, periphery off | <= 1 uA | 0.224 uA; highest WL 4.2 mV | ff_hot, 85 C | A | met |
| model, logic bench, flow rows | | not built yet | | | pending |

Other figures (schematic):
- Low-voltage mode [B]: read energy 0.71 pJ a word at tt, 0.7 V; WL rise to Q 25.9 ns (k = 1,
  25 ns ticks), 31.2 ns at ss_cold. Nominal [C]: the bench drivers put 0.046 pJ a read into the pins.
- The logic alone [D], 1.2 V, tt: 1.41 pJ a read (the worst case of four address bits flipping),
  1.88 pJ a write, 0.34 pJ an idle frame of 8 ticks; strobe edges 0.45 to 0.68 ns after CLK; no
  glitch, strobe or value error at 1.2 V, nor at 0.665 V at ss_cold, sf_cold and fs_hot.
- The periphery [E], 1.2 V, tt: WL rise 0.22 ns from wlen; precharge recovers a full swing in
  0.26 ns (0.36 ns at ss_cold, 1.08 V); sae to Q 0.25 to 0.28 ns; sense amplifier 10.8 to 23.7 fJ
  a column; decoder 65 fJ a read.

Measured cost (DR5), one thread an ngspice run: a whole-macro run of about 4,300 devices takes
18 min at nominal (pattern_nom, tt, 355 ns, with four other runs on the machine) and about 24 min
of CPU at low voltage (pattern_lv, tt, 3.55 us; 31 min of wall time with ten runs on 8 cores). A
margin sample takes about 1.2 s (read or hold SNM) or 0.4 s (write trip), a column sample about
21 s. The whole `.ci/run` on 8 cores took 42 min 53 s (a fresh clone, `HOME=$(mktemp -d) CI=true
bash .ci/run`, 2026-12-23), most of it the ten macro runs.

The verdict of that run is `SIGNOFF OPEN`: not signed off. Everything that failed stands in
`signoff/pending`, which `make test` prints after the run.

## Set-up and use

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`); it is
not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off:
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which is not a
sign-off. It also needs ngspice 45, Yosys, python3 and the IHP SG13G2 kit under `$PDK_ROOT`.

On a fresh machine two commands do all set-up:

    make pattern    # the main job: the macro writes and reads its pattern at 0.7 V, 5 MHz, tt
    make test       # installs pytest, numpy and gdstk, builds the logic and the array's GDS, runs
                    # pytest, `signoff run` whole on each configuration in signoff/, then prints
                    # signoff/pending (what .ci/run calls)

While designing, one bench at one corner: `signoff sim signoff/mystram.toml BENCH --corner tt`.
`python3 benches/gen_benches.py` rewrites the generated macro benches (`pattern_lv`, `pattern_nom`,
`pattern_nom_blocks`, `standby`, `hold_cycle`); `make benches` fails if a committed one differs
from what it writes.

## Files

- `spice/`: the blocks, one file each, sizes with their reasons beside the devices.
- `rtl/mystram_ctrl.sv`, `rtl/synth.tcl`, `scripts/v2spice.py`: the logic and its netlist to SPICE.
- `benches/`: plain ngspice decks named by the lock's rows; `gen_benches.py` writes the macro decks.
- `mystram/snm.py`: the SNM extractor (largest square per lobe, E. Seevinck, F. List, J. Lohstroh,
  "Static noise margin analysis of MOS SRAM cells", IEEE JSSC, 1987), tested in `tests/`.
- `scripts/gmid.py`: gm/ID and current-density tables from ngspice sweeps, for first-cut sizing.
- `signoff/`: the locked limits (copied unchanged), the project's configuration, and `pending`.
- `layout/mystram_array.py`: the bitcell and the 16 x 16 array in gdstk (`make layout`);
  `layout/plot_layout.py` draws the two pictures in `doc/` (`make layout-png`).
- `doc/design_review.rst`: the one review table (DR1 to DR7, S1, S2, R1 to R9) with the test or run
  that covers each case; `notes/failures.md`: design failures with cause and fix;
  `notes/corners.md`: the crossings of corners (`make crossings`, outside CI).
- `tests/faults/`: the planted faults, each a patch that says in its first lines that it is a
  deliberate test bug.
