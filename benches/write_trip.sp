* mystram write trip: whole st_cell, WL high, q = 1 stored, bl lowered by a DC sweep until it flips
* Grossar's write trip point: br stays at vdd (precharged), bl falls from vdd in 1 mV steps; each
* step starts from the last solution, so the cell keeps q = 1 until its state no longer exists.
* The extractor takes V(bl) where V(q) first drops below V(qb): wtv_mv, higher is easier to write.
* At the fold the q = 1 state and the metastable one vanish together, so the step after it can only
* land on q = 0; the extractor refuses a crossing that is not such a clean jump. Checked at tt, 27 C:
* 215.6 mV here against 209.2 mV from a 2 us transient ramp of bl (the ramp lags near the fold).
.include ../spice/st_cell.spice

xc bl br wl vdda 0 st_cell
vsup vdda 0 {vdd}
vwl  wl   0 {vdd}
vbr  br   0 {vdd}
vbl  bl   0 {vdd}
.nodeset v(xc.q)={vdd} v(xc.qb)=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vdda) v(xc.q) v(xc.qb)
op
let vmax = v(vdda)
set vmax = $&vmax
dc vbl $vmax 0 -1m
wrdata write_trip.txt v(xc.q) v(xc.qb)
.endc
.end
