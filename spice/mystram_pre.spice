* mystram_pre: bitline precharge and equaliser, one per column (sg13_lv devices).
* pre_n low: bl and br pulled to vdd and shorted together. pre_n high: off.
* Load per bitline: 6 fF wire, 16 cell access junctions, SA input gate, write-driver drain,
* this block's own drains: about 12-15 fF. Restores a fully swung bitline in one 2.5 ns tick
* at 1.08 V, ss, -20 C (benches/periph_check.sp measures it).
.subckt mystram_pre pre_n bl br vdd
* pull-ups: 0.30/0.13 restore a fully swung line in 0.57 ns at ss, cold, 1.08 V
* (periph_check), under a quarter of the 2.5 ns precharge tick. The first cut's 0.50 took
* ~0.4 ns and cost 28 fJ more a read in pre_n gate load and bitline junction
* (pattern_nom, tt: 2.184 -> 2.156 pJ with the equaliser below, notes/failures.md 31)
xpl  bl  pre_n vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xpr  br  pre_n vdd vdd sg13_lv_pmos w=0.30u l=0.13u
* equaliser: the pull-ups do the work; this one only removes the last residual split
* between the lines, so it is minimum
xpeq bl  pre_n br  vdd sg13_lv_pmos w=0.15u l=0.13u
.ends mystram_pre
