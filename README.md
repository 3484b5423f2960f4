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

@@RESULTS@@

## Operating conditions the design needs

- **Supplies.** VDD (periphery, wordlines, bitline precharge) and VDDA (the cells) may each sit
  anywhere in their mode's range, independently: the write trip and read SNM hold at the worst
  skew of each mode (rows `write_trip_skew_*`, `read_snm_skew_*`, 40 seeds, every corner at -20 and
  85 C, schematic). Hold: VDD at 0 V, VDDA at 0.4 V or more, every input at 0 V.
- **Set-up.** CS, WE, A and D change at least 0.4 tick before the CLK edge that samples them (1 ns
  in nominal mode, 10 ns in low-voltage mode): what the pattern benches apply at every corner. The
  logic alone misses the first write after reset below about 0.2 tick at ss_cold, 1.08 V (0.15 tick
  missed, 0.2 and 0.25 taken), and below 0.4 tick at ss_cold, 0.665 V (0.2 tick missed, 0.4 taken)
  (`signoff sim signoff/mystram.toml ctrl_setup --corner ss_cold --at su=... --at duty=0.5`, with
  `--at vdd=0.665` for low voltage; schematic).
- **Hold.** The inputs stay for 0.6 tick after the sampling edge in every bench (1.5 ns nominal,
  15 ns low voltage); a shorter hold was not run.
- **CLK duty cycle.** 35 % to 65 % high: rows `ctrl_duty_lo_*` and `ctrl_duty_hi_*` run the whole
  `ctrl_check` sequence at both limits at ss_cold, 1.08 V (schematic). The one-write bench takes the
  write at 20, 30 and 70 % and misses it at 80 % (ss_cold, 1.08 V, 0.4 tick of set-up): with CLK
  high for most of the tick, the low phase in which the input latches open is too short.
- **MODE, SDN and SDL** change only between accesses. **Q** is undefined until the first read
  after power-up or hold.

## Layout

`layout/mystram_array.py` draws the bitcell under the kit's ordinary logic rules and tiles it 16 x 16,
neighbours mirrored, with tie rows at the top and bottom edges (`make layout`; no GDS is committed).
The cell is 5.49 x 1.78 um = 9.77 um2 (target 12 um2); the array with its edge rows 87.84 x 31.48 um.
Extracted by `signoff extract signoff/mystram_array.toml mystram_array` (wire capacitance only, the
devices' junctions and gates stay in their models): one bitline 8.1 fF against the 6 fF estimate
of the first phase, one wordline 9.4 fF against 8 fF. `signoff run signoff/mystram_array.toml`
(in CI): drc 0, lvs match, pex, and the array alone in hold at 0.4 V, 85 C, every cell keeping its
state: 0.040 uA at tt, 0.010 uA at ss_cold, 0.249 uA at ff_hot (limit 1 uA, extracted).

![bitcell](doc/layout_cell.png)
![array corner](doc/layout_array_corner.png)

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
