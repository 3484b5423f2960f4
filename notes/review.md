# Review table

The design review of the plan found DR1 to DR7; a second review of the plan added two cases on the
control logic (R2-1, R2-2, written up in `doc/design_review.rst`). Each row names the test or run
in this project that answers it, and its status in the first phase (all transistor figures are
schematic, from the runs named).

| id | finding | answered by | status |
|---|---|---|---|
| DR1 | Read energy: control flops alone exceed 2 pJ | `rtl/mystram_ctrl.sv` (Johnson count clocked only at its own toggles, once-loaded latches, no per-tick enable flops); row `read_energy_nom` (`pattern_nom.e_read_pj` at tt, with `e_read_vdd_pj` and `e_read_vdda_pj` printed); `benches/ctrl_check.sp` prints the logic's own share | read 2.18 pJ at tt against 2 pJ (pattern_nom, tt), the logic 1.41 pJ of it (ctrl_check, tt): pending |
| DR2 | Fifth read proves nothing; access time can't be timed | `benches/gen_benches.py` sequence (unscored read of row 1, inverse pass read 1, 0, 15, 14; each scored read flips all 16 Q; a missing WL or Q edge prints no `t_access_ns`, so the row is not measured); `benches/column_lv.sp` (each read flips Q) | built; pattern_nom 128 bits at all five corners, pattern_lv at four (sf_cold stops in ngspice), column_lv 4 of 4 in 100 samples |
| DR3 | The model linearises a minimum | `mystram/snm.py` returns both lobes (`lobe1_mv`, `lobe2_mv`); pytest `tests/test_snm.py` picks the smaller in both orders. The model itself is not built yet | extractor done; model pending (`signoff/pending`) |
| DR4 | Sense code read live during a read | `rtl/mystram_ctrl.sv`: code held from tick 0 (latched), strobes cleared at tick 7 whatever the code; `benches/ctrl_check.sp` runs codes 0 and 4 at 0.7 V and 1.2 V. The Icarus bench case that changes MODE, SDN and SDL mid-access and fault 4 are not built yet | logic done; bench and fault pending |
| DR5 | CI time does not add up | lean bench drivers (sg13g2_inv_2, Q loads sg13g2_inv_1 + 5 fF); `minutes` of the pattern benches set from a measured run; measured times in the README | measured: about 18 to 24 min a macro run on one thread; whole CI in the README |
| DR6 | Write trip at 0.665 V short with a strong, minimum pull-up | `spice/st_cell.spice` (AX 0.40/0.13, PL 0.15/0.50; a 0.30 um AX was no stronger than 0.15 um near threshold); row `write_trip_0v665` at every corner, both temperatures, 40 seeds | met: 90.8 mV worst (sf_cold, -20 C), read SNM still 130.0 mV worst |
| DR7 | Hold: WL held only by junction leakage | `benches/standby.sp` prints `wl_max_mv` | 4.2 mV at ff_hot, 85 C, 0.4 V; the stored state held; 0.224 uA |
| R2-1 | Low-voltage function and read energy signed off on the Yosys netlist, not the routed one | not built yet: the OpenROAD flow comes later; its final netlist, with clock and hold buffers and extracted wire loads, is to replace `build/ctrl/mystram_ctrl.spice` in the macro benches | pending (`signoff/pending`) |
| R2-2 | The control structure exceeds the read energy limit by the plan's own flop figures | `rtl/mystram_ctrl.sv` budget block; `benches/ctrl_check.sp` `e_ctrl_read_pj`; row `read_energy_nom` | held: the logic still takes 1.41 pJ; the read is 2.18 pJ, pending |
