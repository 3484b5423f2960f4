mystram column at low-voltage-mode timing: 16 cells, precharge, write driver, sense amplifier
* One column: 16 st_cell on bl/br with the estimated bitline wire (6 fF as 3 fF at each end),
* mystram_pre, mystram_wd, mystram_sa and the Q pin load (sg13g2_inv_1 and 5 fF).
* Supply {vlv}, the corner's low-voltage-mode supply; 25 ns ticks, 8 ticks an access.
* Strobes from PWL sources through sg13g2_inv_2 drivers on vbench (same volts, not counted),
* with 1 ns edges; each PWL is the complement of its strobe.
* Sequence: write 0 to row 0, write 1 to row 15, read 0, read 15, write 1 to row 0, write 0
* to row 15, read 0, read 15. Q changes in the first, second and fourth reads and stays high
* into the third, so a sense amplifier that never fires scores 2 and a crossed one 0.
* Rows 1..14 hold fixed mixed data (.ic), their wordlines held low by a driver.
* Prints bits_ok (0..4) from Q sampled late in each read frame (a valid level only),
* and the bitline split bl - br at the sae edge of each read (split0_mv etc.), with the lowest
* low line and the highest high line at those edges (low_line_mv, high_line_mv).

.include ../spice/st_cell.spice

.param tk=25n tr=1n
* sense delay: sae at tick 1 + k
.param k=1
* access start times: one tick of precharge first, then 8 accesses of 8 ticks
.param a0={1*tk} a1={9*tk} a2={17*tk} a3={25*tk} a4={33*tk} a5={41*tk} a6={49*tk} a7={57*tk}
.param tend={65*tk}

vdd    vdd    0 {vlv}
vbench vbench 0 {vlv}

* ---- strobes: PWL (complement) -> sg13g2_inv_2 on vbench -> strobe ----
* pre_n high from tick 0 to tick 7 of every access (precharge off), low otherwise
vpre pre_i 0 pwl(0 {vlv}
+ {a0-tr/2} {vlv} {a0+tr/2} 0 {a0+7*tk-tr/2} 0 {a0+7*tk+tr/2} {vlv}
+ {a1-tr/2} {vlv} {a1+tr/2} 0 {a1+7*tk-tr/2} 0 {a1+7*tk+tr/2} {vlv}
+ {a2-tr/2} {vlv} {a2+tr/2} 0 {a2+7*tk-tr/2} 0 {a2+7*tk+tr/2} {vlv}
+ {a3-tr/2} {vlv} {a3+tr/2} 0 {a3+7*tk-tr/2} 0 {a3+7*tk+tr/2} {vlv}
+ {a4-tr/2} {vlv} {a4+tr/2} 0 {a4+7*tk-tr/2} 0 {a4+7*tk+tr/2} {vlv}
+ {a5-tr/2} {vlv} {a5+tr/2} 0 {a5+7*tk-tr/2} 0 {a5+7*tk+tr/2} {vlv}
+ {a6-tr/2} {vlv} {a6+tr/2} 0 {a6+7*tk-tr/2} 0 {a6+7*tk+tr/2} {vlv}
+ {a7-tr/2} {vlv} {a7+tr/2} 0 {a7+7*tk-tr/2} 0 {a7+7*tk+tr/2} {vlv})
xdpre pre_n pre_i vbench 0 sg13g2_inv_2

* wl0: writes (access 0, 4) ticks 1..5; reads (access 2, 6) ticks 1..1+k
vwl0 wl0_i 0 pwl(0 {vlv}
+ {a0+tk-tr/2} {vlv} {a0+tk+tr/2} 0 {a0+5*tk-tr/2} 0 {a0+5*tk+tr/2} {vlv}
+ {a2+tk-tr/2} {vlv} {a2+tk+tr/2} 0 {a2+(1+k)*tk-tr/2} 0 {a2+(1+k)*tk+tr/2} {vlv}
+ {a4+tk-tr/2} {vlv} {a4+tk+tr/2} 0 {a4+5*tk-tr/2} 0 {a4+5*tk+tr/2} {vlv}
+ {a6+tk-tr/2} {vlv} {a6+tk+tr/2} 0 {a6+(1+k)*tk-tr/2} 0 {a6+(1+k)*tk+tr/2} {vlv})
xdwl0 wl0 wl0_i vbench 0 sg13g2_inv_2

* wl15: writes (access 1, 5), reads (access 3, 7)
vwl15 wl15_i 0 pwl(0 {vlv}
+ {a1+tk-tr/2} {vlv} {a1+tk+tr/2} 0 {a1+5*tk-tr/2} 0 {a1+5*tk+tr/2} {vlv}
+ {a3+tk-tr/2} {vlv} {a3+tk+tr/2} 0 {a3+(1+k)*tk-tr/2} 0 {a3+(1+k)*tk+tr/2} {vlv}
+ {a5+tk-tr/2} {vlv} {a5+tk+tr/2} 0 {a5+5*tk-tr/2} 0 {a5+5*tk+tr/2} {vlv}
+ {a7+tk-tr/2} {vlv} {a7+tk+tr/2} 0 {a7+(1+k)*tk-tr/2} 0 {a7+(1+k)*tk+tr/2} {vlv})
xdwl15 wl15 wl15_i vbench 0 sg13g2_inv_2

* wen: ticks 1..5 of the writes (access 0, 1, 4, 5)
vwen wen_i 0 pwl(0 {vlv}
+ {a0+tk-tr/2} {vlv} {a0+tk+tr/2} 0 {a0+5*tk-tr/2} 0 {a0+5*tk+tr/2} {vlv}
+ {a1+tk-tr/2} {vlv} {a1+tk+tr/2} 0 {a1+5*tk-tr/2} 0 {a1+5*tk+tr/2} {vlv}
+ {a4+tk-tr/2} {vlv} {a4+tk+tr/2} 0 {a4+5*tk-tr/2} 0 {a4+5*tk+tr/2} {vlv}
+ {a5+tk-tr/2} {vlv} {a5+tk+tr/2} 0 {a5+5*tk-tr/2} 0 {a5+5*tk+tr/2} {vlv})
xdwen wen wen_i vbench 0 sg13g2_inv_2

* d: registered at tick 0 of each write: 0 (access 0), 1 (access 1, 4), 0 (access 5)
vd d_i 0 pwl(0 {vlv}
+ {a1-tr/2} {vlv} {a1+tr/2} 0
+ {a5-tr/2} 0 {a5+tr/2} {vlv})
xdd d d_i vbench 0 sg13g2_inv_2

* sae: tick 1+k to tick 7 of the reads (access 2, 3, 6, 7)
vsae sae_i 0 pwl(0 {vlv}
+ {a2+(1+k)*tk-tr/2} {vlv} {a2+(1+k)*tk+tr/2} 0 {a2+7*tk-tr/2} 0 {a2+7*tk+tr/2} {vlv}
+ {a3+(1+k)*tk-tr/2} {vlv} {a3+(1+k)*tk+tr/2} 0 {a3+7*tk-tr/2} 0 {a3+7*tk+tr/2} {vlv}
+ {a6+(1+k)*tk-tr/2} {vlv} {a6+(1+k)*tk+tr/2} 0 {a6+7*tk-tr/2} 0 {a6+7*tk+tr/2} {vlv}
+ {a7+(1+k)*tk-tr/2} {vlv} {a7+(1+k)*tk+tr/2} 0 {a7+7*tk-tr/2} 0 {a7+7*tk+tr/2} {vlv})
xdsae sae sae_i vbench 0 sg13g2_inv_2

* wordlines of rows 1..14: held low by one driver (input at vbench)
xdwloff wloff vbench vbench 0 sg13g2_inv_2

* ---- the column ----
* wordline wire of rows 0 and 15 (8 fF a row)
cwl0  wl0  0 8f
cwl15 wl15 0 8f
* bitline wire: 6 fF a line, half at each end
cbl1 bl 0 3f
cbr1 br 0 3f
cbl2 bl 0 3f
cbr2 br 0 3f

xc0  bl br wl0   vdd 0 st_cell
xc1  bl br wloff vdd 0 st_cell
xc2  bl br wloff vdd 0 st_cell
xc3  bl br wloff vdd 0 st_cell
xc4  bl br wloff vdd 0 st_cell
xc5  bl br wloff vdd 0 st_cell
xc6  bl br wloff vdd 0 st_cell
xc7  bl br wloff vdd 0 st_cell
xc8  bl br wloff vdd 0 st_cell
xc9  bl br wloff vdd 0 st_cell
xc10 bl br wloff vdd 0 st_cell
xc11 bl br wloff vdd 0 st_cell
xc12 bl br wloff vdd 0 st_cell
xc13 bl br wloff vdd 0 st_cell
xc14 bl br wloff vdd 0 st_cell
xc15 bl br wl15  vdd 0 st_cell

xpre pre_n bl br vdd mystram_pre
xwd  wen d bl br 0 vdd mystram_wd
xsa  sae bl br q vdd 0 mystram_sa

* Q pin load: an sg13g2_inv_1 on vbench and 5 fF of wire
xqload qn q vbench 0 sg13g2_inv_1
cq q 0 5f

* ---- start states ----
* rows 0 and 15 start opposite to what is first written, so each write must flip them;
* rows 1..14: 1 0 0 1 1 1 0 1 0 0 1 0 1 0 (q, bl side); the SR latch starts at q = 1,
* so the first read (0) flips it
.ic v(xc0.q)=vlv  v(xc0.qb)=0   v(xc15.q)=0   v(xc15.qb)=vlv
.ic v(xc1.q)=vlv  v(xc1.qb)=0   v(xc2.q)=0    v(xc2.qb)=vlv
.ic v(xc3.q)=0    v(xc3.qb)=vlv v(xc4.q)=vlv  v(xc4.qb)=0
.ic v(xc5.q)=vlv  v(xc5.qb)=0   v(xc6.q)=vlv  v(xc6.qb)=0
.ic v(xc7.q)=0    v(xc7.qb)=vlv v(xc8.q)=vlv  v(xc8.qb)=0
.ic v(xc9.q)=0    v(xc9.qb)=vlv v(xc10.q)=0   v(xc10.qb)=vlv
.ic v(xc11.q)=vlv v(xc11.qb)=0  v(xc12.q)=0   v(xc12.qb)=vlv
.ic v(xc13.q)=vlv v(xc13.qb)=0  v(xc14.q)=0   v(xc14.qb)=vlv
.ic v(xsa.qi)=vlv v(xsa.qbi)=0

* Time steps: set by the truncation error, with chgtol (the charge below which the error test
* stops scaling) at 0.1 fC, under the 0.5 to 1 fC that a cell or sense-amplifier node swings at
* 0.7 V; at ngspice's default of 10 fC those nodes were not watched, a step could span a cell's
* flip, and ngspice stopped with 'timestep too small' (notes/failures.md, item 30). Largest step
* tk/10; 0.2 ns is the print step. Against the former 0.2 ns steps at reltol 1e-4, the 100
* samples read the same bits and the same splits and lines within 1.4 mV (signoff sim of
* column_lv at the five corners, schematic, 2026-12-23), at about 40 % of the CPU time.
.options method=gear chgtol=1e-16
.tran 0.2n {tend} 0 {tk/10}
.save v(bl) v(br) v(q) v(sae) v(vdd)

.csparam tk={tk} k={k} vlvc={vlv}

.control
run
let vv = vlvc
let half = vv/2
* times: access n starts at (1 + 8 n) ticks; Q is read at tick 7.8 of each read frame,
* after sae fell at tick 7, from the SR latch
let t0 = (17 + 7.8)*tk
let t1 = (25 + 7.8)*tk
let t2 = (49 + 7.8)*tk
let t3 = (57 + 7.8)*tk
* a figure that cannot come from an earlier run: every value starts impossible
let q0 = -1
let q1 = -1
let q2 = -1
let q3 = -1
let s0 = -1
let s1 = -1
let s2 = -1
let s3 = -1
meas tran q0 find v(q) at=$&t0
meas tran q1 find v(q) at=$&t1
meas tran q2 find v(q) at=$&t2
meas tran q3 find v(q) at=$&t3
* bitline split at the sae edge of each read (sae rises only in reads)
let vsplit = v(bl) - v(br)
meas tran s0 find vsplit when v(sae)=$&half rise=1
meas tran s1 find vsplit when v(sae)=$&half rise=2
meas tran s2 find vsplit when v(sae)=$&half rise=3
meas tran s3 find vsplit when v(sae)=$&half rise=4
* the two lines apart at the same edges: the split is their difference, so a split above the
* supply is a low line below 0 V or a high line above the supply (edge coupling)
let vlow = (v(bl) + v(br) - abs(v(bl) - v(br)))/2
let vhigh = (v(bl) + v(br) + abs(v(bl) - v(br)))/2
let lo_min = 1e3
let hi_max = -1e3
foreach n 1 2 3 4
  let l = 1e3
  let h = -1e3
  meas tran l find vlow when v(sae)=$&half rise=$n
  meas tran h find vhigh when v(sae)=$&half rise=$n
  if l lt lo_min
    let lo_min = l
  end
  if h gt hi_max
    let hi_max = h
  end
end
* expected: read row 0 -> 0, row 15 -> 1, row 0 -> 1, row 15 -> 0; a level counts only if
* it is a valid logic level (below 20 % or above 80 % of the supply)
let lo = 0.2*vv
let hi = 0.8*vv
let b0 = (q0 ge 0) and (q0 lt lo)
let b1 = q1 gt hi
let b2 = q2 gt hi
let b3 = (q3 ge 0) and (q3 lt lo)
let bits_ok = b0 + b1 + b2 + b3
let split0_mv = 1000*s0
let split1_mv = 1000*s1
let split2_mv = 1000*s2
let split3_mv = 1000*s3
let low_line_mv = 1000*lo_min
let high_line_mv = 1000*hi_max
let q0_v = q0
let q1_v = q1
let q2_v = q2
let q3_v = q3
print bits_ok split0_mv split1_mv split2_mv split3_mv low_line_mv high_line_mv q0_v q1_v q2_v q3_v
.endc
.end
