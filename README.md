# mystram

mystram is a 256-bit SRAM hard macro, 16 words of 16 bits, on IHP SG13G2 (`sg13_lv` devices), for an
always-on image sensor. Its array is made of differential 10-transistor Schmitt-trigger bitcells
(J. P. Kulkarni, K. Kim, K. Roy, "A 160 mV Robust Schmitt Trigger Based Subthreshold SRAM", IEEE JSSC,
vol. 42, no. 10, 2007): a feedback NMOS and a series NMOS in each pull-down make the switching
threshold depend on the direction of the transition, so a stored one survives a read disturb. One
macro serves two speeds, picked by the MODE pin: nominal mode at 1.08 to 1.32 V and 50 MHz, and
low-voltage mode at 0.665 to 0.735 V and 5 MHz. In hold mode only the array supply VDDA stays up,
down to 0.4 V, with the wordlines low and the periphery off.

This is the first phase: every block as first-cut schematic transistors, the control logic
synthesised to the kit's standard cells and simulated as their transistors, a bench for every
transistor row of the specification, and the SNM extractor with its tests. Corners and mismatch
closure, layout, the margin model, the logic's own bench and flow, and the datasheet come next.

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
| `mystram_array` | `spice/mystram_array.spice` | 256 cells, estimated wire loads (bitline 6 fF, wordline 8 fF) until drawn |
| `mystram_dec` | `spice/mystram_dec.spice` | static NAND2 predecode, NOR3 per row, two-stage wordline driver |
| `mystram_pre` | `spice/mystram_pre.spice` | PMOS precharge and equaliser |
| `mystram_wd` | `spice/mystram_wd.spice` | NMOS write driver |
| `mystram_sa` | `spice/mystram_sa.spice` | NMOS-input StrongARM latch, NAND SR latch, Q buffer |
| `mystram_ctrl` | `rtl/mystram_ctrl.sv` -> `build/ctrl/mystram_ctrl.spice` | the 8-tick access sequencer, synthesised by Yosys to `sg13g2_*` cells |
| `mystram` | `spice/mystram.spice` | the top: wiring and the CLK input buffer |

## Results

RESULTS_TABLE

## Set-up and use

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`); it is
not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off:
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which is not a
sign-off. It also needs ngspice 45, Yosys, python3 and the IHP SG13G2 kit under `$PDK_ROOT`.

On a fresh machine two commands do all set-up:

    make pattern    # the main job: the macro writes and reads its pattern at 0.7 V, 5 MHz, tt
    make test       # installs pytest and numpy, builds the logic, runs pytest, `signoff run` whole,
                    # then prints signoff/pending (what .ci/run calls)

While designing, one bench at one corner: `signoff sim signoff/mystram.toml BENCH --corner tt`.
`python3 benches/gen_benches.py` rewrites the generated macro benches (`pattern_lv`, `pattern_nom`,
`standby`); `make benches` fails if a committed one differs from what it writes.

## Files

- `spice/`: the blocks, one file each, sizes with their reasons beside the devices.
- `rtl/mystram_ctrl.sv`, `rtl/synth.tcl`, `scripts/v2spice.py`: the logic and its netlist to SPICE.
- `benches/`: plain ngspice decks named by the lock's rows; `gen_benches.py` writes the macro decks.
- `mystram/snm.py`: the SNM extractor (largest square per lobe, E. Seevinck, F. List, J. Lohstroh,
  "Static noise margin analysis of MOS SRAM cells", IEEE JSSC, 1987), tested in `tests/`.
- `scripts/gmid.py`: gm/ID and current-density tables from ngspice sweeps, for first-cut sizing.
- `signoff/`: the locked limits (copied unchanged), the project's configuration, and `pending`.
- `notes/review.md`: the review table; `notes/failures.md`: design failures with cause and fix;
  `doc/design_review.rst`: the cases of the second review of the plan.
