# Runs on modified copies

Each run below was made once, on 2026-12-24, in a copy of the project at commit 1965780 (the
worktree's files without their git history, built logic and GDS included) with one change, to
show that a project row fails on it. They are recorded runs, so no patch is kept in tests/faults.
The array is the extracted one, the periphery and the logic are schematic. Each command was run
from the copy's root, with `-j 1`.

| change in the copy | command | figures | rows | CPU |
|---|---|---|---|---|
| `ra1` and `ra3` swapped on `xdec` in spice/mystram.spice (`xdec ra0 ra3 ra2 ra1 wlen`), decks regenerated | `signoff sim signoff/mystram.toml wiring_nom --corner tt` | wiring_bits_ok 64, missing_edges 4, wl_wrong 4 | wiring_nom_bits and wiring_nom_wl_wrong fail, not measured: the addressed wordline's rise was not found, so signoff withheld the figures | 16.0 min |
| `wd2` and `wd4` swapped on `xcol2` and `xcol4` in spice/mystram.spice, decks regenerated | `signoff sim signoff/mystram.toml wiring_nom --corner tt` | wiring_bits_ok 60, missing_edges 0, wl_wrong 0 | wiring_nom_bits fails (60 of 64) | 17.3 min |
| `vvdda vdda 0 0` in benches/standby.sp | `signoff sim signoff/mystram.toml standby --corner ff_hot --at vdd=0.4` | cells_held 0, i_cells_ua -0.0097, wl_max_mv -10.8, no i_vdda_ua printed | standby_retention fails (0 of 256), standby_0v4 not measured | 3.0 min |

The address swap exchanges rows 2 and 8 for both the write and the read, so every bit reads back
right and only the wordline check sees it. The data swap exists on the write path only: bits 2
and 4 differ in 0F0Fh and 3333h, so four bits read wrong.

The same benches on the unmodified project (extracted array, 2026-12-24): wiring_nom at tt 64
of 64 bits, wl_wrong 0, 16.1 CPU-min; standby at ff_hot, 0.4 V, 256 cells held, 0.213 uA,
highest wordline 78.4 mV, 3.3 CPU-min.
