* mystram bitcell: Schmitt-trigger 10T cell (Kulkarni, Kim, Roy, JSSC 2007), sg13_lv devices.
* Sized at 0.665 V, near threshold (sg13_lv_nmos ID/W at VGS = 0.5 V is 5-9 uA/um), from the tables
* of scripts/gmid.py (tt, 27 C, |VDS| = 0.7 V, |VGS| = 0.665 V, quoted below), then checked over the
* five corners at -20 and 85 C with 40 mismatch seeds (read_snm, write_trip, hold_snm benches).
* The write trip sets AX and PL, at its worst with VDD (wordline, bitlines) at 0.665 V against VDDA
* (this cell's vdda) at 0.735 V, ss_cold and sf_cold, -20 C: the keeper's gate then sees the higher
* supply. Read and hold SNM have room to spare.
* sigma(VT) from the kit's A_VT (3.9 mV um NMOS, 2.2 mV um PMOS) is noted per device.
* Every device is its own instance: copies made with m share one mismatch draw.

* st_half: one Schmitt-trigger inverter (input qb, output q) and its access device.
.subckt st_half q qb bl wl vdda vss
* PL: long and narrow, a weak keeper the access device overcomes in a write. 0.15/0.80 gives
*  6.14 uA/um (0.92 uA), against 9.06 uA/um at L = 0.50, 15.1 at L = 0.26 and 32 at L = 0.13:
*  AX/PL about 13. L 0.26 -> 0.50 raised the sf_cold -20 C write trip by 15 mV; 0.50 -> 0.80
*  raised it by 15 mV more with VDD 0.665 V against VDDA 0.735 V (write_trip, sf_cold, -20 C, 40
*  seeds, schematic: mean 105.0 -> 120.0 mV, the worse side) and lowered read SNM by 2.3 mV
*  (read_snm_0v665, fs_hot, 85 C, mean - 3 sigma of 40 seeds, schematic: 130.0 -> 127.7 mV).
*  sigma(VT) 6.3 mV.
xpl  q    qb vdda vdda sg13_lv_pmos w=0.15u l=0.80u
* NL1: upper pull-down, holds the read-disturbed 0 against AX; 0.60/0.13 gives 31.2 uA/um
*  (18.7 uA), 1.5x AX. Read SNM moved under 2 mV for NL1 from 0.45 to 0.80 um; 0.60 for sigma(VT) 14 mV.
xnl1 q    qb n    vss  sg13_lv_nmos w=0.60u l=0.13u
* NL2: lower pull-down, carries the read current; NF lifts its drain n when q is high.
*  0.30/0.13 gives 30.8 uA/um (9.2 uA). sigma(VT) 20 mV.
xnl2 n    qb vss  vss  sg13_lv_nmos w=0.30u l=0.13u
* NF: feedback, on while q is high, raises n and with it the input threshold for a rising qb
*  (the Schmitt action that keeps a stored 1 through a read). Minimum width: a 0.15 um NMOS gives
*  62.4 uA/um, twice the 0.30 um figure (narrow-width boost), 9.4 uA, as strong as NL2.
xnf  vdda q  n    vss  sg13_lv_nmos w=0.15u l=0.13u
* AX: access. 0.30/0.13 gives 30.8 uA/um, 9.2 uA: no more than the 0.15 um device's 9.4 uA (the
*  narrow-width boost); 0.40/0.13 gives 12.4 uA and raised the sf_cold -20 C write trip by 17 mV
*  over 0.30 (read SNM fell 9 mV). Intrinsic delay about 9 ps at 0.665 V. sigma(VT) 17 mV, the
*  largest term of the write trip's spread.
xax  bl   wl q    vss  sg13_lv_nmos w=0.40u l=0.13u
.ends st_half

* st_cell: two halves cross-coupled; stored bit = V(q), on the bl side.
.subckt st_cell bl br wl vdda vss
xl q  qb bl wl vdda vss st_half
xr qb q  br wl vdda vss st_half
.ends st_cell
