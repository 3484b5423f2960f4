* mystram read SNM: two open-loop st_half in read (WL = BL = BR = vdd), butterfly
* Half 1 (xh1, the cell's xl) and half 2 (xh2, the cell's xr) are separate instances, each with its
* own mismatch draw, both inputs on one source.
*
* Sweep direction. A Schmitt-trigger half has two branches: input rising (output high, NF on and
* raising n: high threshold) and input falling (output low, NF off: lower threshold). In a stored
* state each half sits on the branch of its input's level, and a noise that flips the state raises
* the low node and lowers the high one. So the cell's margin takes, for q = 1 (lobe 1), half 1
* swept up from 0 and half 2 swept down from vdd, and for q = 0 (lobe 2) the reverse: the input
* rises 0 -> vdd and falls back, and the extractor pairs the branches. Checked at tt, 27 C against
* the closed cell with Seevinck's two series noise sources: it flips at 186.2 mV (read, 0.665 V)
* and 187.2 mV (hold, 0.4 V); the paired branches give 186.2 and 187.1 mV, both halves rising
* 186.2 and 164.8 mV, both falling 156.4 and 183.0 mV.
*
* The sweep is a slow transient triangle, not a DC sweep: in its hysteresis window a half has an
* unstable middle solution, which a DC sweep can land on and follow (seen in one seed in 80); node
* capacitance keeps a transient on the stable branch (gear: trapezoidal rang at the snap; the
* extractor bears gear's small undershoot there). 10 s a ramp is static at the weakest point
* (hold, 0.3 V, ss, -20 C, where the output settles in tens of ms); a step moves the input at
* most vdda/500 (read) or vdd/1000 (hold).

*
* Supplies: vdd is the wordline and the precharged bitline level (pin VDD), vdda the cell's supply
* (pin VDDA), which also bounds the swept input (the cell's nodes). vdda defaults to vdd, the locked
* rows' case; a row's at = {vdda = ...} sets it apart (VDD high against VDDA low is the read's worst
* skew: the access device pulls the low node harder against weaker pull-downs).
.param vdda = {vdd}

xh1 q1 in bl wl vdda 0 st_half
xh2 q2 in br wl vdda 0 st_half
* each output's load in the cell: the other half's PL, NL1 and NL2 gates, about 1 fF (the kit's
* cgg of an on 0.30/0.13 NMOS is 0.17 fF at 1.2 V, tt). Static curves do not see it. Without it
* and with a 10 ms largest step, ngspice stopped at the snap with 'timestep too small' in 1 of 40
* seeds (ss_cold, -20 C, VDD 0.735 V against VDDA 0.665 V, and VDD 1.32 V against VDDA 1.08 V);
* with it, in 1 of 40 at sf_cold, -20 C, VDD 1.32 / VDDA 1.08 V; with it and a 5 ms largest step,
* none of those 120 seeds stopped. The cause was the truncation-error test, which stops scaling
* below chgtol (ngspice's default 10 fC) while these nodes swing about 1 fC, so a step could span
* the snap; with chgtol at 0.1 fC the steps shorten there, and with a 20 ms largest step all 1,400
* samples of the five corners ran, each SNM within 0.1 mV of the 5 ms steps (signoff sim of
* read_snm, schematic, 2026-12-23), at two thirds of the CPU time.
cq1 q1 0 1f
cq2 q2 0 1f
vsup vdda 0 {vdda}
vwl  wl   0 {vdd}
vbl  bl   0 {vdd}
vbr  br   0 {vdd}
vin  in   0 pwl(0 0 10 {vdda} 20 0)
.tran 1m 20 0 20m
.option method=gear reltol=1e-4 chgtol=1e-16

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(in) v(q1) v(q2)
run
let vin = v(in)
setscale vin
wrdata read_sweep.txt v(q1) v(q2)
.endc
.end
