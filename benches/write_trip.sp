* mystram write trip: whole st_cell, WL high, each side written in turn by a DC sweep of its bitline
* Grossar's write trip point, taken on both sides of one cell (one mismatch draw). One DC sweep of
* a control voltage s from 0 to 3 vdd drives both bitlines, so each step starts from the last
* solution and the cell keeps its state until that state no longer exists:
*   s 0 .. vdd:        bl falls vdd -> 0 with br at vdd, from q = 1 (write 0 through bl);
*   s vdd .. 2 vdd:    bl rises back to vdd, the cell holding q = 0 (a read with both bitlines high);
*   s 2 vdd .. 3 vdd:  br falls vdd -> 0 with bl at vdd, from q = 0 (write 1 through br).
* Steps of 1 mV. The extractor takes, on each side, the bitline voltage where the stored 1 first
* drops below the stored 0 (wtv_bl_mv, wtv_br_mv) and prints the smaller as wtv_mv: higher is
* easier to write. At the fold the old state and the metastable one vanish together, so the step
* after it can only land on the new state; the extractor refuses a crossing that is not such a clean
* jump. Checked at tt, 27 C, no mismatch, PL 0.15/0.50 (deck run by hand): 215.6 mV on each side,
* as the earlier one-sided sweep gave, against 209.2 mV from a 2 us transient ramp of bl (the ramp
* lags near the fold). The first point past each corner of the bitlines' clamped functions comes
* out one 1 mV step off (seen in nominal mode); the extractor bears two steps there.
*
* Supplies: vdd is the wordline and the precharged bitline level (pin VDD), vdda the cell's supply
* (pin VDDA). vdda defaults to vdd, the locked rows' case; a row's at = {vdda = ...} sets it apart
* (VDD low against VDDA high is the write's worst skew). The cell starts from q = vdda, qb = 0.
.include ../spice/st_cell.spice
.param vdda = {vdd}

xc bl br wl vdda 0 st_cell
vsup vdda 0 {vdda}
vwl  wl   0 {vdd}
vs   s    0 0
* bench drivers of the bitlines, functions of the swept s (clamped ramps)
bbl  bl   0 v = {vdd} - min(max(v(s), 0), {vdd}) + min(max(v(s) - {vdd}, 0), {vdd})
bbr  br   0 v = {vdd} - min(max(v(s) - 2 * {vdd}, 0), {vdd})
.nodeset v(xc.q)={vdda} v(xc.qb)=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(wl) v(bl) v(br) v(xc.q) v(xc.qb)
op
let send = 3 * v(wl)
set send = $&send
dc vs 0 $send 1m
wrdata write_trip.txt v(bl) v(br) v(xc.q) v(xc.qb)
.endc
.end
