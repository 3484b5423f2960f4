* mystram_sa: sense amplifier of one column (sg13_lv devices).
* NMOS-input StrongARM latch, a NAND SR latch that holds the word while sae is low, and
* the Q output buffer. q = 1 when bl > br at the rising edge of sae.
* sae low: o1, o2 precharged to vdd (x1, x2 follow through the latch NMOS to about
* vdd - Vt), tail off, the SR latch holds.
* sae high: the input pair discharges x1/x2 at rates set by bl/br; the cross-coupled pair
* regenerates; the side whose input is higher (bl > br: o1) falls to vss.
* The bitlines precharge to vdd, so the pair starts with its gates at vdd; the split is
* a drop on one line.
.subckt mystram_sa sae bl br q vdd vss
* tail: a switch, minimum; the pair, not the tail, sets the current split
xtl  ns  sae vss vss sg13_lv_nmos w=0.20u l=0.13u
* input pair: sets the offset. The bitline split at sae is near the full supply at every
* corner (one 25 ns tick at 0.665 V, one 2.5 ns tick at 1.08 V), so the pair is sized for
* energy: 0.25/0.13, sigma(Vt) = 3.9/sqrt(0.0325) = 22 mV each, ~31 mV for the pair, and
* 3 sigma with the latch's share ~0.1 V, under a third of half the split. Each device its
* own instance, so each draws its own mismatch.
xin1 x1  bl  ns  vss sg13_lv_nmos w=0.25u l=0.13u
xin2 x2  br  ns  vss sg13_lv_nmos w=0.25u l=0.13u
* latch NMOS: cross-coupled, sources on the pair's drains; minimum 0.15/0.13, its mismatch
* is divided by the pair's gain at the moment it turns on
xn1  o1  o2  x1  vss sg13_lv_nmos w=0.15u l=0.13u
xn2  o2  o1  x2  vss sg13_lv_nmos w=0.15u l=0.13u
* latch PMOS: holds the high side at vdd after the decision; minimum, for the energy
* (o1 or o2 swings fully on every read)
xp1  o1  o2  vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xp2  o2  o1  vdd vdd sg13_lv_pmos w=0.15u l=0.13u
* reset: the outputs to vdd while sae is low; minimum width, they have the whole precharge
* tick. The pair's drains x1/x2 have no reset devices of their own: they charge through
* xn1/xn2 to about vdd - Vt, so a little of the last decision stays in them, which a split
* near the full supply (see the input pair) does not notice; column_lv reads 4 of 4 in
* every mismatch sample at sf_cold, ff_hot and ss_cold without them. Leaving them out took
* 19 fJ off a read (0.3 um of sae gate and the x-node swing in 16 columns; pattern_nom, tt,
* notes/failures.md 31).
xr1  o1  sae vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xr2  o2  sae vdd vdd sg13_lv_pmos w=0.15u l=0.13u
* isolation: o1/o2 each drive one minimum inverter (0.15/0.15), whose input load is the
* same on both sides whatever the SR latch holds. Straight into the NAND latch, o1 and o2 saw a load
* that depended on the stored state (the NAND whose output is low has its input device in
* inversion and Miller feedback from its output): ~55 mV of hysteresis toward the old Q.
* A second inverter restores the active-low sense for the NAND latch.
xi1p s1  o1  vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xi1n s1  o1  vss vss sg13_lv_nmos w=0.15u l=0.13u
xi2p r1  o2  vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xi2n r1  o2  vss vss sg13_lv_nmos w=0.15u l=0.13u
xj1p s1n s1  vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xj1n s1n s1  vss vss sg13_lv_nmos w=0.15u l=0.13u
xj2p r1n r1  vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xj2n r1n r1  vss vss sg13_lv_nmos w=0.15u l=0.13u
* NAND SR latch: set by s1n low (qi = 1), reset by r1n low (qbi = 1); both high holds.
* Near minimum: it flips only when the data changes and has until the next read to
* settle; series NMOS 0.20, PMOS 0.15; the set/reset input sits at the bottom of each stack
xs1p qi  s1n vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xs2p qi  qbi vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xs2n qi  qbi ns1 vss sg13_lv_nmos w=0.20u l=0.13u
xs1n ns1 s1n vss vss sg13_lv_nmos w=0.20u l=0.13u
xr1p qbi r1n vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xr2p qbi qi  vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xr2n qbi qi  nr1 vss sg13_lv_nmos w=0.20u l=0.13u
xr1n nr1 r1n vss vss sg13_lv_nmos w=0.20u l=0.13u
* output buffer: q = not qbi. Load: an sg13g2_inv_1 (1.86 um of gate, ~3 fF) and 5 fF of
* pin wire; 0.50/0.25 gives ~0.1 ns at 1.2 V, and its small gate keeps the latch's energy low
xbp  q   qbi vdd vdd sg13_lv_pmos w=0.50u l=0.13u
xbn  q   qbi vss vss sg13_lv_nmos w=0.25u l=0.13u
.ends mystram_sa
