* mystram_wd: NMOS write driver, one per column (sg13_lv devices).
* wen high and d low: bl pulled low (the cell stores 0). wen high and d high: br pulled low
* (the cell stores 1, q = 1 on the bl side). wen low: both stacks off, bitlines untouched.
.subckt mystram_wd wen d bl br vss vdd
* d's complement, inside: minimum inverter, it drives two small gates only
xdip dn d vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xdin dn d vss vss sg13_lv_nmos w=0.15u l=0.13u
* stacks: enable device on top (wen low leaves one drain junction on each line),
* data device below. 0.8/0.13 each: the two in series are about as strong as one 0.40 um
* device, the cell's AX (0.40/0.13), on the bitline side, and far stronger than the 0.15/0.50
* PL that the cell fights with, so the line lands within a few mV of vss; discharges 15 fF at
* 1.08 V ss cold in ~0.3 ns.
xbl1 bl  wen nbl vss sg13_lv_nmos w=0.80u l=0.13u
xbl2 nbl dn  vss vss sg13_lv_nmos w=0.80u l=0.13u
xbr1 br  wen nbr vss sg13_lv_nmos w=0.80u l=0.13u
xbr2 nbr d   vss vss sg13_lv_nmos w=0.80u l=0.13u
.ends mystram_wd
