mystram periphery check at nominal-mode timing: decoder, precharge, sense amplifier
* At {vdd} with 2.5 ns ticks: mystram_dec selects row 0 (ra = 0) and drives all 16
* wordlines; row 0 carries the column's st_cell, the AX gates of 15 more cells and 8 fF of
* wire, rows 1..15 one st_cell of the column each plus a capacitor for the other 15 cells'
* gates and the wire. One column (16 cells, 6 fF of bitline wire, mystram_pre, mystram_wd,
* mystram_sa, Q load). Accesses: write 0, read (k = 1), write 1, read. Figures: WL rise
* and fall delay from wlen, precharge recovery after the write (bitline at 0 V), bitline
* split at sae, SA delays, SA, decoder and precharge energy.
* Supplies: vdec (decoder), vsa (sense amplifier of the column), vpc (precharge and equaliser),
* vdd (cells, write driver); the bench drivers run on vbench (not counted).

.include ../spice/st_cell.spice

.param tk=2.5n tr=0.1n
.param a0={1*tk} a1={9*tk} a2={17*tk} a3={25*tk}

vdd    vdd    0 {vdd}
vdec   vdec   0 {vdd}
vpc    vpc    0 {vdd}
vsa    vsa    0 {vdd}
vbench vbench 0 {vdd}

* ---- strobes through sg13g2_inv_2 drivers (each PWL is the complement) ----
vpre pre_i 0 pwl(0 {vdd}
+ {a0-tr/2} {vdd} {a0+tr/2} 0 {a0+7*tk-tr/2} 0 {a0+7*tk+tr/2} {vdd}
+ {a1-tr/2} {vdd} {a1+tr/2} 0 {a1+7*tk-tr/2} 0 {a1+7*tk+tr/2} {vdd}
+ {a2-tr/2} {vdd} {a2+tr/2} 0 {a2+7*tk-tr/2} 0 {a2+7*tk+tr/2} {vdd}
+ {a3-tr/2} {vdd} {a3+tr/2} 0 {a3+7*tk-tr/2} 0 {a3+7*tk+tr/2} {vdd})
xdpre pre_n pre_i vbench 0 sg13g2_inv_2
* wlen: writes ticks 1..5 (access 0, 2), reads ticks 1..2 (access 1, 3)
vwlen wlen_i 0 pwl(0 {vdd}
+ {a0+tk-tr/2} {vdd} {a0+tk+tr/2} 0 {a0+5*tk-tr/2} 0 {a0+5*tk+tr/2} {vdd}
+ {a1+tk-tr/2} {vdd} {a1+tk+tr/2} 0 {a1+2*tk-tr/2} 0 {a1+2*tk+tr/2} {vdd}
+ {a2+tk-tr/2} {vdd} {a2+tk+tr/2} 0 {a2+5*tk-tr/2} 0 {a2+5*tk+tr/2} {vdd}
+ {a3+tk-tr/2} {vdd} {a3+tk+tr/2} 0 {a3+2*tk-tr/2} 0 {a3+2*tk+tr/2} {vdd})
xdwlen wlen wlen_i vbench 0 sg13g2_inv_2
vwen wen_i 0 pwl(0 {vdd}
+ {a0+tk-tr/2} {vdd} {a0+tk+tr/2} 0 {a0+5*tk-tr/2} 0 {a0+5*tk+tr/2} {vdd}
+ {a2+tk-tr/2} {vdd} {a2+tk+tr/2} 0 {a2+5*tk-tr/2} 0 {a2+5*tk+tr/2} {vdd})
xdwen wen wen_i vbench 0 sg13g2_inv_2
* d: 0 for access 0, 1 from access 2 on
vd d_i 0 pwl(0 {vdd} {a2-tr/2} {vdd} {a2+tr/2} 0)
xdd d d_i vbench 0 sg13g2_inv_2
vsae sae_i 0 pwl(0 {vdd}
+ {a1+2*tk-tr/2} {vdd} {a1+2*tk+tr/2} 0 {a1+7*tk-tr/2} 0 {a1+7*tk+tr/2} {vdd}
+ {a3+2*tk-tr/2} {vdd} {a3+2*tk+tr/2} 0 {a3+7*tk-tr/2} 0 {a3+7*tk+tr/2} {vdd})
xdsae sae sae_i vbench 0 sg13g2_inv_2
* row address 0: each ra from a driver whose input sits at vbench
xdra0 ra0 vbench vbench 0 sg13g2_inv_2
xdra1 ra1 vbench vbench 0 sg13g2_inv_2
xdra2 ra2 vbench vbench 0 sg13g2_inv_2
xdra3 ra3 vbench vbench 0 sg13g2_inv_2

* ---- decoder and wordlines ----
xdec ra0 ra1 ra2 ra3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+ wl14 wl15 vdec 0 mystram_dec
* row 0: the measured column's cell and 15 more cells' access devices on bitlines at vdd
* (AX 0.40/0.13 um as in st_half; one a cell with its source at a stored 0, one at a stored 1:
* the gate load of a real cell), and 8 fF of wire as 4 fF at each end
cw0a wl0 0 4f
cw0b wl0 0 4f
xr0a1  vdd wl0 0   0 sg13_lv_nmos w=0.40u l=0.13u
xr0b1  vdd wl0 vdd 0 sg13_lv_nmos w=0.40u l=0.13u
xr0a2  vdd wl0 0   0 sg13_lv_nmos w=0.40u l=0.13u
xr0b2  vdd wl0 vdd 0 sg13_lv_nmos w=0.40u l=0.13u
xr0a3  vdd wl0 0   0 sg13_lv_nmos w=0.40u l=0.13u
xr0b3  vdd wl0 vdd 0 sg13_lv_nmos w=0.40u l=0.13u
xr0a4  vdd wl0 0   0 sg13_lv_nmos w=0.40u l=0.13u
xr0b4  vdd wl0 vdd 0 sg13_lv_nmos w=0.40u l=0.13u
xr0a5  vdd wl0 0   0 sg13_lv_nmos w=0.40u l=0.13u
xr0b5  vdd wl0 vdd 0 sg13_lv_nmos w=0.40u l=0.13u
xr0a6  vdd wl0 0   0 sg13_lv_nmos w=0.40u l=0.13u
xr0b6  vdd wl0 vdd 0 sg13_lv_nmos w=0.40u l=0.13u
xr0a7  vdd wl0 0   0 sg13_lv_nmos w=0.40u l=0.13u
xr0b7  vdd wl0 vdd 0 sg13_lv_nmos w=0.40u l=0.13u
xr0a8  vdd wl0 0   0 sg13_lv_nmos w=0.40u l=0.13u
xr0b8  vdd wl0 vdd 0 sg13_lv_nmos w=0.40u l=0.13u
xr0a9  vdd wl0 0   0 sg13_lv_nmos w=0.40u l=0.13u
xr0b9  vdd wl0 vdd 0 sg13_lv_nmos w=0.40u l=0.13u
xr0a10 vdd wl0 0   0 sg13_lv_nmos w=0.40u l=0.13u
xr0b10 vdd wl0 vdd 0 sg13_lv_nmos w=0.40u l=0.13u
xr0a11 vdd wl0 0   0 sg13_lv_nmos w=0.40u l=0.13u
xr0b11 vdd wl0 vdd 0 sg13_lv_nmos w=0.40u l=0.13u
xr0a12 vdd wl0 0   0 sg13_lv_nmos w=0.40u l=0.13u
xr0b12 vdd wl0 vdd 0 sg13_lv_nmos w=0.40u l=0.13u
xr0a13 vdd wl0 0   0 sg13_lv_nmos w=0.40u l=0.13u
xr0b13 vdd wl0 vdd 0 sg13_lv_nmos w=0.40u l=0.13u
xr0a14 vdd wl0 0   0 sg13_lv_nmos w=0.40u l=0.13u
xr0b14 vdd wl0 vdd 0 sg13_lv_nmos w=0.40u l=0.13u
xr0a15 vdd wl0 0   0 sg13_lv_nmos w=0.40u l=0.13u
xr0b15 vdd wl0 vdd 0 sg13_lv_nmos w=0.40u l=0.13u
* rows 1..15: 8 fF of wire and 15 cells' AX gates (two 0.40/0.13 um, about 0.93 fF a cell,
* scaled by width from 0.7 fF for 0.30 um): 22 fF
cw1 wl1 0 22f
cw2 wl2 0 22f
cw3 wl3 0 22f
cw4 wl4 0 22f
cw5 wl5 0 22f
cw6 wl6 0 22f
cw7 wl7 0 22f
cw8 wl8 0 22f
cw9 wl9 0 22f
cw10 wl10 0 22f
cw11 wl11 0 22f
cw12 wl12 0 22f
cw13 wl13 0 22f
cw14 wl14 0 22f
cw15 wl15 0 22f

* ---- the column ----
cbl1 bl 0 3f
cbr1 br 0 3f
cbl2 bl 0 3f
cbr2 br 0 3f
xc0  bl br wl0  vdd 0 st_cell
xc1  bl br wl1  vdd 0 st_cell
xc2  bl br wl2  vdd 0 st_cell
xc3  bl br wl3  vdd 0 st_cell
xc4  bl br wl4  vdd 0 st_cell
xc5  bl br wl5  vdd 0 st_cell
xc6  bl br wl6  vdd 0 st_cell
xc7  bl br wl7  vdd 0 st_cell
xc8  bl br wl8  vdd 0 st_cell
xc9  bl br wl9  vdd 0 st_cell
xc10 bl br wl10 vdd 0 st_cell
xc11 bl br wl11 vdd 0 st_cell
xc12 bl br wl12 vdd 0 st_cell
xc13 bl br wl13 vdd 0 st_cell
xc14 bl br wl14 vdd 0 st_cell
xc15 bl br wl15 vdd 0 st_cell
xpre pre_n bl br vpc mystram_pre
xwd  wen d bl br 0 vdd mystram_wd
xsa  sae bl br q vsa 0 mystram_sa
xqload qn q vbench 0 sg13g2_inv_1
cq q 0 5f

* start states: cell 0 holds 1 (the first write must flip it), the others mixed; the SR
* latch starts at q = 1, so the first read (0) flips it
.ic v(xc0.q)={vdd} v(xc0.qb)=0
.ic v(xc1.q)={vdd} v(xc1.qb)=0 v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)={vdd} v(xc5.qb)=0 v(xc6.q)={vdd} v(xc6.qb)=0
.ic v(xc7.q)=0 v(xc7.qb)={vdd} v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)=0 v(xc9.qb)={vdd}
.ic v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)={vdd} v(xc11.qb)=0 v(xc12.q)=0 v(xc12.qb)={vdd}
.ic v(xc13.q)={vdd} v(xc13.qb)=0 v(xc14.q)=0 v(xc14.qb)={vdd} v(xc15.q)=0 v(xc15.qb)={vdd}
.ic v(xsa.qi)={vdd} v(xsa.qbi)=0

.options method=gear reltol=1e-4
.tran 0.1n {33*tk}
.save v(wlen) v(wl0) v(wl1) v(wl15) v(pre_n) v(bl) v(br) v(sae) v(q) v(xsa.o1) v(xsa.o2) i(vsa) i(vdec) i(vpc)
.csparam tk={tk} vdc={vdd}

.control
run
let half = vdc/2
* every figure starts at an impossible value, so a failed measurement cannot pass
let twr = -1
let twf = -1
let tpre = -1
let tsa0 = -1
let tsa1 = -1
let tdec0 = -1
let tdec1 = -1
let spl0 = -1
let spl1 = -1
let ta1 = 9*tk
let ta2 = 17*tk
let ta3 = 25*tk
let ta4 = 33*tk
* WL rise and fall from wlen (read of access 1)
meas tran twr trig v(wlen) val=$&half rise=2 targ v(wl0) val=$&half rise=2
meas tran twf trig v(wlen) val=$&half fall=2 targ v(wl0) val=$&half fall=2
* precharge recovery after the write of 0 (bl at 0 V): pre_n 50 % fall to bl within 1 %
let vpre = 0.99*vdc
meas tran tpre trig v(pre_n) val=$&half fall=1 targ v(bl) val=$&vpre rise=1
* bitline split at the sae edge
let vsplit = v(bl) - v(br)
meas tran spl0 find vsplit when v(sae)=$&half rise=1
meas tran spl1 find vsplit when v(sae)=$&half rise=2
* SA: decision (sae to the falling output node) and sae to Q, read of 0 then of 1
meas tran tdec0 trig v(sae) val=$&half rise=1 targ v(xsa.o2) val=$&half fall=1
meas tran tdec1 trig v(sae) val=$&half rise=2 targ v(xsa.o1) val=$&half fall=1
meas tran tsa0 trig v(sae) val=$&half rise=1 targ v(q) val=$&half fall=1
meas tran tsa1 trig v(sae) val=$&half rise=2 targ v(q) val=$&half rise=1
* SA energy (StrongARM, SR latch and Q buffer into its load) in each read frame
let esa0 = -1
let esa1 = -1
let edec = -1
let epc0 = -1
let epc1 = -1
meas tran esa0 integ i(vsa) from=$&ta1 to=$&ta2
meas tran esa1 integ i(vsa) from=$&ta3 to=$&ta4
meas tran edec integ i(vdec) from=$&ta1 to=$&ta2
* precharge: restores the bitline that the read let down, at the end of each read frame
meas tran epc0 integ i(vpc) from=$&ta1 to=$&ta2
meas tran epc1 integ i(vpc) from=$&ta3 to=$&ta4
* unselected rows stay low (coupling only)
let wloff = -1
meas tran wloff max v(wl1)
let wloff15 = -1
meas tran wloff15 max v(wl15)
let t_wl_rise_ns = twr*1e9
let t_wl_fall_ns = twf*1e9
let t_pre_ns = tpre*1e9
let split_rd0_mv = spl0*1000
let split_rd1_mv = spl1*1000
let t_sa_dec0_ns = tdec0*1e9
let t_sa_dec1_ns = tdec1*1e9
let t_sa_q0_ns = tsa0*1e9
let t_sa_q1_ns = tsa1*1e9
let e_sa_rd0_fj = -esa0*vdc*1e15
let e_sa_rd1_fj = -esa1*vdc*1e15
let e_sa16_pj = 16*(e_sa_rd0_fj + e_sa_rd1_fj)/2/1000
let e_dec_rd_fj = -edec*vdc*1e15
let e_pre_rd0_fj = -epc0*vdc*1e15
let e_pre_rd1_fj = -epc1*vdc*1e15
let wl_off_max_mv = 1000*((wloff gt wloff15)*wloff + (wloff le wloff15)*wloff15)
print t_wl_rise_ns t_wl_fall_ns wl_off_max_mv t_pre_ns split_rd0_mv split_rd1_mv
print t_sa_dec0_ns t_sa_dec1_ns t_sa_q0_ns t_sa_q1_ns
print e_sa_rd0_fj e_sa_rd1_fj e_sa16_pj e_dec_rd_fj e_pre_rd0_fj e_pre_rd1_fj
.endc
.end
