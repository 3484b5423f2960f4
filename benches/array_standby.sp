array_standby: the mystram array alone in hold, VDDA {vdd}, every wordline and bitline at 0 V
* The drawn array (extracted by signoff; --schematic: spice/mystram_array.spice) keeps a checkerboard
* set by .ic (cell r,c holds q high where r + c is even), so both states are exercised in every row
* and column. Retention is counted: a cell has held when s * (q - qb) > VDDA / 2 at the end, with
* s = +1 where q was set high and -1 where it was set low (VDDA here is the bench's {vdd}). i_vdda_ua (mean over the last 200 ns) is
* printed only if all 256 held and the current is above i_floor_ua (see below); otherwise the row
* has no figure and fails. uic: a failed operating point would silently start the transient anyway,
* so the states are set, not found.
.include ../spice/st_cell.spice
.include ../spice/mystram_array.spice
vvdda vdda 0 {vdd}
* the level that retention is judged against: the bench's own {vdd}, not VDDA as the array pulls it
vref vref 0 {vdd}
* bench terminations: every bitline and wordline held at 0 V by a plain source
vbl0 bl0 0 0
vbl1 bl1 0 0
vbl2 bl2 0 0
vbl3 bl3 0 0
vbl4 bl4 0 0
vbl5 bl5 0 0
vbl6 bl6 0 0
vbl7 bl7 0 0
vbl8 bl8 0 0
vbl9 bl9 0 0
vbl10 bl10 0 0
vbl11 bl11 0 0
vbl12 bl12 0 0
vbl13 bl13 0 0
vbl14 bl14 0 0
vbl15 bl15 0 0
vbr0 br0 0 0
vbr1 br1 0 0
vbr2 br2 0 0
vbr3 br3 0 0
vbr4 br4 0 0
vbr5 br5 0 0
vbr6 br6 0 0
vbr7 br7 0 0
vbr8 br8 0 0
vbr9 br9 0 0
vbr10 br10 0 0
vbr11 br11 0 0
vbr12 br12 0 0
vbr13 br13 0 0
vbr14 br14 0 0
vbr15 br15 0 0
vwl0 wl0 0 0
vwl1 wl1 0 0
vwl2 wl2 0 0
vwl3 wl3 0 0
vwl4 wl4 0 0
vwl5 wl5 0 0
vwl6 wl6 0 0
vwl7 wl7 0 0
vwl8 wl8 0 0
vwl9 wl9 0 0
vwl10 wl10 0 0
vwl11 wl11 0 0
vwl12 wl12 0 0
vwl13 wl13 0 0
vwl14 wl14 0 0
vwl15 wl15 0 0
xdut
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ br0 br1 br2 br3 br4 br5 br6 br7 br8 br9 br10 br11 br12 br13 br14 br15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdda 0
+ mystram_array
.ic v(xdut.xr0.xc0.q)={vdd} v(xdut.xr0.xc0.qb)=0
.ic v(xdut.xr0.xc1.qb)={vdd} v(xdut.xr0.xc1.q)=0
.ic v(xdut.xr0.xc2.q)={vdd} v(xdut.xr0.xc2.qb)=0
.ic v(xdut.xr0.xc3.qb)={vdd} v(xdut.xr0.xc3.q)=0
.ic v(xdut.xr0.xc4.q)={vdd} v(xdut.xr0.xc4.qb)=0
.ic v(xdut.xr0.xc5.qb)={vdd} v(xdut.xr0.xc5.q)=0
.ic v(xdut.xr0.xc6.q)={vdd} v(xdut.xr0.xc6.qb)=0
.ic v(xdut.xr0.xc7.qb)={vdd} v(xdut.xr0.xc7.q)=0
.ic v(xdut.xr0.xc8.q)={vdd} v(xdut.xr0.xc8.qb)=0
.ic v(xdut.xr0.xc9.qb)={vdd} v(xdut.xr0.xc9.q)=0
.ic v(xdut.xr0.xc10.q)={vdd} v(xdut.xr0.xc10.qb)=0
.ic v(xdut.xr0.xc11.qb)={vdd} v(xdut.xr0.xc11.q)=0
.ic v(xdut.xr0.xc12.q)={vdd} v(xdut.xr0.xc12.qb)=0
.ic v(xdut.xr0.xc13.qb)={vdd} v(xdut.xr0.xc13.q)=0
.ic v(xdut.xr0.xc14.q)={vdd} v(xdut.xr0.xc14.qb)=0
.ic v(xdut.xr0.xc15.qb)={vdd} v(xdut.xr0.xc15.q)=0
.ic v(xdut.xr1.xc0.qb)={vdd} v(xdut.xr1.xc0.q)=0
.ic v(xdut.xr1.xc1.q)={vdd} v(xdut.xr1.xc1.qb)=0
.ic v(xdut.xr1.xc2.qb)={vdd} v(xdut.xr1.xc2.q)=0
.ic v(xdut.xr1.xc3.q)={vdd} v(xdut.xr1.xc3.qb)=0
.ic v(xdut.xr1.xc4.qb)={vdd} v(xdut.xr1.xc4.q)=0
.ic v(xdut.xr1.xc5.q)={vdd} v(xdut.xr1.xc5.qb)=0
.ic v(xdut.xr1.xc6.qb)={vdd} v(xdut.xr1.xc6.q)=0
.ic v(xdut.xr1.xc7.q)={vdd} v(xdut.xr1.xc7.qb)=0
.ic v(xdut.xr1.xc8.qb)={vdd} v(xdut.xr1.xc8.q)=0
.ic v(xdut.xr1.xc9.q)={vdd} v(xdut.xr1.xc9.qb)=0
.ic v(xdut.xr1.xc10.qb)={vdd} v(xdut.xr1.xc10.q)=0
.ic v(xdut.xr1.xc11.q)={vdd} v(xdut.xr1.xc11.qb)=0
.ic v(xdut.xr1.xc12.qb)={vdd} v(xdut.xr1.xc12.q)=0
.ic v(xdut.xr1.xc13.q)={vdd} v(xdut.xr1.xc13.qb)=0
.ic v(xdut.xr1.xc14.qb)={vdd} v(xdut.xr1.xc14.q)=0
.ic v(xdut.xr1.xc15.q)={vdd} v(xdut.xr1.xc15.qb)=0
.ic v(xdut.xr2.xc0.q)={vdd} v(xdut.xr2.xc0.qb)=0
.ic v(xdut.xr2.xc1.qb)={vdd} v(xdut.xr2.xc1.q)=0
.ic v(xdut.xr2.xc2.q)={vdd} v(xdut.xr2.xc2.qb)=0
.ic v(xdut.xr2.xc3.qb)={vdd} v(xdut.xr2.xc3.q)=0
.ic v(xdut.xr2.xc4.q)={vdd} v(xdut.xr2.xc4.qb)=0
.ic v(xdut.xr2.xc5.qb)={vdd} v(xdut.xr2.xc5.q)=0
.ic v(xdut.xr2.xc6.q)={vdd} v(xdut.xr2.xc6.qb)=0
.ic v(xdut.xr2.xc7.qb)={vdd} v(xdut.xr2.xc7.q)=0
.ic v(xdut.xr2.xc8.q)={vdd} v(xdut.xr2.xc8.qb)=0
.ic v(xdut.xr2.xc9.qb)={vdd} v(xdut.xr2.xc9.q)=0
.ic v(xdut.xr2.xc10.q)={vdd} v(xdut.xr2.xc10.qb)=0
.ic v(xdut.xr2.xc11.qb)={vdd} v(xdut.xr2.xc11.q)=0
.ic v(xdut.xr2.xc12.q)={vdd} v(xdut.xr2.xc12.qb)=0
.ic v(xdut.xr2.xc13.qb)={vdd} v(xdut.xr2.xc13.q)=0
.ic v(xdut.xr2.xc14.q)={vdd} v(xdut.xr2.xc14.qb)=0
.ic v(xdut.xr2.xc15.qb)={vdd} v(xdut.xr2.xc15.q)=0
.ic v(xdut.xr3.xc0.qb)={vdd} v(xdut.xr3.xc0.q)=0
.ic v(xdut.xr3.xc1.q)={vdd} v(xdut.xr3.xc1.qb)=0
.ic v(xdut.xr3.xc2.qb)={vdd} v(xdut.xr3.xc2.q)=0
.ic v(xdut.xr3.xc3.q)={vdd} v(xdut.xr3.xc3.qb)=0
.ic v(xdut.xr3.xc4.qb)={vdd} v(xdut.xr3.xc4.q)=0
.ic v(xdut.xr3.xc5.q)={vdd} v(xdut.xr3.xc5.qb)=0
.ic v(xdut.xr3.xc6.qb)={vdd} v(xdut.xr3.xc6.q)=0
.ic v(xdut.xr3.xc7.q)={vdd} v(xdut.xr3.xc7.qb)=0
.ic v(xdut.xr3.xc8.qb)={vdd} v(xdut.xr3.xc8.q)=0
.ic v(xdut.xr3.xc9.q)={vdd} v(xdut.xr3.xc9.qb)=0
.ic v(xdut.xr3.xc10.qb)={vdd} v(xdut.xr3.xc10.q)=0
.ic v(xdut.xr3.xc11.q)={vdd} v(xdut.xr3.xc11.qb)=0
.ic v(xdut.xr3.xc12.qb)={vdd} v(xdut.xr3.xc12.q)=0
.ic v(xdut.xr3.xc13.q)={vdd} v(xdut.xr3.xc13.qb)=0
.ic v(xdut.xr3.xc14.qb)={vdd} v(xdut.xr3.xc14.q)=0
.ic v(xdut.xr3.xc15.q)={vdd} v(xdut.xr3.xc15.qb)=0
.ic v(xdut.xr4.xc0.q)={vdd} v(xdut.xr4.xc0.qb)=0
.ic v(xdut.xr4.xc1.qb)={vdd} v(xdut.xr4.xc1.q)=0
.ic v(xdut.xr4.xc2.q)={vdd} v(xdut.xr4.xc2.qb)=0
.ic v(xdut.xr4.xc3.qb)={vdd} v(xdut.xr4.xc3.q)=0
.ic v(xdut.xr4.xc4.q)={vdd} v(xdut.xr4.xc4.qb)=0
.ic v(xdut.xr4.xc5.qb)={vdd} v(xdut.xr4.xc5.q)=0
.ic v(xdut.xr4.xc6.q)={vdd} v(xdut.xr4.xc6.qb)=0
.ic v(xdut.xr4.xc7.qb)={vdd} v(xdut.xr4.xc7.q)=0
.ic v(xdut.xr4.xc8.q)={vdd} v(xdut.xr4.xc8.qb)=0
.ic v(xdut.xr4.xc9.qb)={vdd} v(xdut.xr4.xc9.q)=0
.ic v(xdut.xr4.xc10.q)={vdd} v(xdut.xr4.xc10.qb)=0
.ic v(xdut.xr4.xc11.qb)={vdd} v(xdut.xr4.xc11.q)=0
.ic v(xdut.xr4.xc12.q)={vdd} v(xdut.xr4.xc12.qb)=0
.ic v(xdut.xr4.xc13.qb)={vdd} v(xdut.xr4.xc13.q)=0
.ic v(xdut.xr4.xc14.q)={vdd} v(xdut.xr4.xc14.qb)=0
.ic v(xdut.xr4.xc15.qb)={vdd} v(xdut.xr4.xc15.q)=0
.ic v(xdut.xr5.xc0.qb)={vdd} v(xdut.xr5.xc0.q)=0
.ic v(xdut.xr5.xc1.q)={vdd} v(xdut.xr5.xc1.qb)=0
.ic v(xdut.xr5.xc2.qb)={vdd} v(xdut.xr5.xc2.q)=0
.ic v(xdut.xr5.xc3.q)={vdd} v(xdut.xr5.xc3.qb)=0
.ic v(xdut.xr5.xc4.qb)={vdd} v(xdut.xr5.xc4.q)=0
.ic v(xdut.xr5.xc5.q)={vdd} v(xdut.xr5.xc5.qb)=0
.ic v(xdut.xr5.xc6.qb)={vdd} v(xdut.xr5.xc6.q)=0
.ic v(xdut.xr5.xc7.q)={vdd} v(xdut.xr5.xc7.qb)=0
.ic v(xdut.xr5.xc8.qb)={vdd} v(xdut.xr5.xc8.q)=0
.ic v(xdut.xr5.xc9.q)={vdd} v(xdut.xr5.xc9.qb)=0
.ic v(xdut.xr5.xc10.qb)={vdd} v(xdut.xr5.xc10.q)=0
.ic v(xdut.xr5.xc11.q)={vdd} v(xdut.xr5.xc11.qb)=0
.ic v(xdut.xr5.xc12.qb)={vdd} v(xdut.xr5.xc12.q)=0
.ic v(xdut.xr5.xc13.q)={vdd} v(xdut.xr5.xc13.qb)=0
.ic v(xdut.xr5.xc14.qb)={vdd} v(xdut.xr5.xc14.q)=0
.ic v(xdut.xr5.xc15.q)={vdd} v(xdut.xr5.xc15.qb)=0
.ic v(xdut.xr6.xc0.q)={vdd} v(xdut.xr6.xc0.qb)=0
.ic v(xdut.xr6.xc1.qb)={vdd} v(xdut.xr6.xc1.q)=0
.ic v(xdut.xr6.xc2.q)={vdd} v(xdut.xr6.xc2.qb)=0
.ic v(xdut.xr6.xc3.qb)={vdd} v(xdut.xr6.xc3.q)=0
.ic v(xdut.xr6.xc4.q)={vdd} v(xdut.xr6.xc4.qb)=0
.ic v(xdut.xr6.xc5.qb)={vdd} v(xdut.xr6.xc5.q)=0
.ic v(xdut.xr6.xc6.q)={vdd} v(xdut.xr6.xc6.qb)=0
.ic v(xdut.xr6.xc7.qb)={vdd} v(xdut.xr6.xc7.q)=0
.ic v(xdut.xr6.xc8.q)={vdd} v(xdut.xr6.xc8.qb)=0
.ic v(xdut.xr6.xc9.qb)={vdd} v(xdut.xr6.xc9.q)=0
.ic v(xdut.xr6.xc10.q)={vdd} v(xdut.xr6.xc10.qb)=0
.ic v(xdut.xr6.xc11.qb)={vdd} v(xdut.xr6.xc11.q)=0
.ic v(xdut.xr6.xc12.q)={vdd} v(xdut.xr6.xc12.qb)=0
.ic v(xdut.xr6.xc13.qb)={vdd} v(xdut.xr6.xc13.q)=0
.ic v(xdut.xr6.xc14.q)={vdd} v(xdut.xr6.xc14.qb)=0
.ic v(xdut.xr6.xc15.qb)={vdd} v(xdut.xr6.xc15.q)=0
.ic v(xdut.xr7.xc0.qb)={vdd} v(xdut.xr7.xc0.q)=0
.ic v(xdut.xr7.xc1.q)={vdd} v(xdut.xr7.xc1.qb)=0
.ic v(xdut.xr7.xc2.qb)={vdd} v(xdut.xr7.xc2.q)=0
.ic v(xdut.xr7.xc3.q)={vdd} v(xdut.xr7.xc3.qb)=0
.ic v(xdut.xr7.xc4.qb)={vdd} v(xdut.xr7.xc4.q)=0
.ic v(xdut.xr7.xc5.q)={vdd} v(xdut.xr7.xc5.qb)=0
.ic v(xdut.xr7.xc6.qb)={vdd} v(xdut.xr7.xc6.q)=0
.ic v(xdut.xr7.xc7.q)={vdd} v(xdut.xr7.xc7.qb)=0
.ic v(xdut.xr7.xc8.qb)={vdd} v(xdut.xr7.xc8.q)=0
.ic v(xdut.xr7.xc9.q)={vdd} v(xdut.xr7.xc9.qb)=0
.ic v(xdut.xr7.xc10.qb)={vdd} v(xdut.xr7.xc10.q)=0
.ic v(xdut.xr7.xc11.q)={vdd} v(xdut.xr7.xc11.qb)=0
.ic v(xdut.xr7.xc12.qb)={vdd} v(xdut.xr7.xc12.q)=0
.ic v(xdut.xr7.xc13.q)={vdd} v(xdut.xr7.xc13.qb)=0
.ic v(xdut.xr7.xc14.qb)={vdd} v(xdut.xr7.xc14.q)=0
.ic v(xdut.xr7.xc15.q)={vdd} v(xdut.xr7.xc15.qb)=0
.ic v(xdut.xr8.xc0.q)={vdd} v(xdut.xr8.xc0.qb)=0
.ic v(xdut.xr8.xc1.qb)={vdd} v(xdut.xr8.xc1.q)=0
.ic v(xdut.xr8.xc2.q)={vdd} v(xdut.xr8.xc2.qb)=0
.ic v(xdut.xr8.xc3.qb)={vdd} v(xdut.xr8.xc3.q)=0
.ic v(xdut.xr8.xc4.q)={vdd} v(xdut.xr8.xc4.qb)=0
.ic v(xdut.xr8.xc5.qb)={vdd} v(xdut.xr8.xc5.q)=0
.ic v(xdut.xr8.xc6.q)={vdd} v(xdut.xr8.xc6.qb)=0
.ic v(xdut.xr8.xc7.qb)={vdd} v(xdut.xr8.xc7.q)=0
.ic v(xdut.xr8.xc8.q)={vdd} v(xdut.xr8.xc8.qb)=0
.ic v(xdut.xr8.xc9.qb)={vdd} v(xdut.xr8.xc9.q)=0
.ic v(xdut.xr8.xc10.q)={vdd} v(xdut.xr8.xc10.qb)=0
.ic v(xdut.xr8.xc11.qb)={vdd} v(xdut.xr8.xc11.q)=0
.ic v(xdut.xr8.xc12.q)={vdd} v(xdut.xr8.xc12.qb)=0
.ic v(xdut.xr8.xc13.qb)={vdd} v(xdut.xr8.xc13.q)=0
.ic v(xdut.xr8.xc14.q)={vdd} v(xdut.xr8.xc14.qb)=0
.ic v(xdut.xr8.xc15.qb)={vdd} v(xdut.xr8.xc15.q)=0
.ic v(xdut.xr9.xc0.qb)={vdd} v(xdut.xr9.xc0.q)=0
.ic v(xdut.xr9.xc1.q)={vdd} v(xdut.xr9.xc1.qb)=0
.ic v(xdut.xr9.xc2.qb)={vdd} v(xdut.xr9.xc2.q)=0
.ic v(xdut.xr9.xc3.q)={vdd} v(xdut.xr9.xc3.qb)=0
.ic v(xdut.xr9.xc4.qb)={vdd} v(xdut.xr9.xc4.q)=0
.ic v(xdut.xr9.xc5.q)={vdd} v(xdut.xr9.xc5.qb)=0
.ic v(xdut.xr9.xc6.qb)={vdd} v(xdut.xr9.xc6.q)=0
.ic v(xdut.xr9.xc7.q)={vdd} v(xdut.xr9.xc7.qb)=0
.ic v(xdut.xr9.xc8.qb)={vdd} v(xdut.xr9.xc8.q)=0
.ic v(xdut.xr9.xc9.q)={vdd} v(xdut.xr9.xc9.qb)=0
.ic v(xdut.xr9.xc10.qb)={vdd} v(xdut.xr9.xc10.q)=0
.ic v(xdut.xr9.xc11.q)={vdd} v(xdut.xr9.xc11.qb)=0
.ic v(xdut.xr9.xc12.qb)={vdd} v(xdut.xr9.xc12.q)=0
.ic v(xdut.xr9.xc13.q)={vdd} v(xdut.xr9.xc13.qb)=0
.ic v(xdut.xr9.xc14.qb)={vdd} v(xdut.xr9.xc14.q)=0
.ic v(xdut.xr9.xc15.q)={vdd} v(xdut.xr9.xc15.qb)=0
.ic v(xdut.xr10.xc0.q)={vdd} v(xdut.xr10.xc0.qb)=0
.ic v(xdut.xr10.xc1.qb)={vdd} v(xdut.xr10.xc1.q)=0
.ic v(xdut.xr10.xc2.q)={vdd} v(xdut.xr10.xc2.qb)=0
.ic v(xdut.xr10.xc3.qb)={vdd} v(xdut.xr10.xc3.q)=0
.ic v(xdut.xr10.xc4.q)={vdd} v(xdut.xr10.xc4.qb)=0
.ic v(xdut.xr10.xc5.qb)={vdd} v(xdut.xr10.xc5.q)=0
.ic v(xdut.xr10.xc6.q)={vdd} v(xdut.xr10.xc6.qb)=0
.ic v(xdut.xr10.xc7.qb)={vdd} v(xdut.xr10.xc7.q)=0
.ic v(xdut.xr10.xc8.q)={vdd} v(xdut.xr10.xc8.qb)=0
.ic v(xdut.xr10.xc9.qb)={vdd} v(xdut.xr10.xc9.q)=0
.ic v(xdut.xr10.xc10.q)={vdd} v(xdut.xr10.xc10.qb)=0
.ic v(xdut.xr10.xc11.qb)={vdd} v(xdut.xr10.xc11.q)=0
.ic v(xdut.xr10.xc12.q)={vdd} v(xdut.xr10.xc12.qb)=0
.ic v(xdut.xr10.xc13.qb)={vdd} v(xdut.xr10.xc13.q)=0
.ic v(xdut.xr10.xc14.q)={vdd} v(xdut.xr10.xc14.qb)=0
.ic v(xdut.xr10.xc15.qb)={vdd} v(xdut.xr10.xc15.q)=0
.ic v(xdut.xr11.xc0.qb)={vdd} v(xdut.xr11.xc0.q)=0
.ic v(xdut.xr11.xc1.q)={vdd} v(xdut.xr11.xc1.qb)=0
.ic v(xdut.xr11.xc2.qb)={vdd} v(xdut.xr11.xc2.q)=0
.ic v(xdut.xr11.xc3.q)={vdd} v(xdut.xr11.xc3.qb)=0
.ic v(xdut.xr11.xc4.qb)={vdd} v(xdut.xr11.xc4.q)=0
.ic v(xdut.xr11.xc5.q)={vdd} v(xdut.xr11.xc5.qb)=0
.ic v(xdut.xr11.xc6.qb)={vdd} v(xdut.xr11.xc6.q)=0
.ic v(xdut.xr11.xc7.q)={vdd} v(xdut.xr11.xc7.qb)=0
.ic v(xdut.xr11.xc8.qb)={vdd} v(xdut.xr11.xc8.q)=0
.ic v(xdut.xr11.xc9.q)={vdd} v(xdut.xr11.xc9.qb)=0
.ic v(xdut.xr11.xc10.qb)={vdd} v(xdut.xr11.xc10.q)=0
.ic v(xdut.xr11.xc11.q)={vdd} v(xdut.xr11.xc11.qb)=0
.ic v(xdut.xr11.xc12.qb)={vdd} v(xdut.xr11.xc12.q)=0
.ic v(xdut.xr11.xc13.q)={vdd} v(xdut.xr11.xc13.qb)=0
.ic v(xdut.xr11.xc14.qb)={vdd} v(xdut.xr11.xc14.q)=0
.ic v(xdut.xr11.xc15.q)={vdd} v(xdut.xr11.xc15.qb)=0
.ic v(xdut.xr12.xc0.q)={vdd} v(xdut.xr12.xc0.qb)=0
.ic v(xdut.xr12.xc1.qb)={vdd} v(xdut.xr12.xc1.q)=0
.ic v(xdut.xr12.xc2.q)={vdd} v(xdut.xr12.xc2.qb)=0
.ic v(xdut.xr12.xc3.qb)={vdd} v(xdut.xr12.xc3.q)=0
.ic v(xdut.xr12.xc4.q)={vdd} v(xdut.xr12.xc4.qb)=0
.ic v(xdut.xr12.xc5.qb)={vdd} v(xdut.xr12.xc5.q)=0
.ic v(xdut.xr12.xc6.q)={vdd} v(xdut.xr12.xc6.qb)=0
.ic v(xdut.xr12.xc7.qb)={vdd} v(xdut.xr12.xc7.q)=0
.ic v(xdut.xr12.xc8.q)={vdd} v(xdut.xr12.xc8.qb)=0
.ic v(xdut.xr12.xc9.qb)={vdd} v(xdut.xr12.xc9.q)=0
.ic v(xdut.xr12.xc10.q)={vdd} v(xdut.xr12.xc10.qb)=0
.ic v(xdut.xr12.xc11.qb)={vdd} v(xdut.xr12.xc11.q)=0
.ic v(xdut.xr12.xc12.q)={vdd} v(xdut.xr12.xc12.qb)=0
.ic v(xdut.xr12.xc13.qb)={vdd} v(xdut.xr12.xc13.q)=0
.ic v(xdut.xr12.xc14.q)={vdd} v(xdut.xr12.xc14.qb)=0
.ic v(xdut.xr12.xc15.qb)={vdd} v(xdut.xr12.xc15.q)=0
.ic v(xdut.xr13.xc0.qb)={vdd} v(xdut.xr13.xc0.q)=0
.ic v(xdut.xr13.xc1.q)={vdd} v(xdut.xr13.xc1.qb)=0
.ic v(xdut.xr13.xc2.qb)={vdd} v(xdut.xr13.xc2.q)=0
.ic v(xdut.xr13.xc3.q)={vdd} v(xdut.xr13.xc3.qb)=0
.ic v(xdut.xr13.xc4.qb)={vdd} v(xdut.xr13.xc4.q)=0
.ic v(xdut.xr13.xc5.q)={vdd} v(xdut.xr13.xc5.qb)=0
.ic v(xdut.xr13.xc6.qb)={vdd} v(xdut.xr13.xc6.q)=0
.ic v(xdut.xr13.xc7.q)={vdd} v(xdut.xr13.xc7.qb)=0
.ic v(xdut.xr13.xc8.qb)={vdd} v(xdut.xr13.xc8.q)=0
.ic v(xdut.xr13.xc9.q)={vdd} v(xdut.xr13.xc9.qb)=0
.ic v(xdut.xr13.xc10.qb)={vdd} v(xdut.xr13.xc10.q)=0
.ic v(xdut.xr13.xc11.q)={vdd} v(xdut.xr13.xc11.qb)=0
.ic v(xdut.xr13.xc12.qb)={vdd} v(xdut.xr13.xc12.q)=0
.ic v(xdut.xr13.xc13.q)={vdd} v(xdut.xr13.xc13.qb)=0
.ic v(xdut.xr13.xc14.qb)={vdd} v(xdut.xr13.xc14.q)=0
.ic v(xdut.xr13.xc15.q)={vdd} v(xdut.xr13.xc15.qb)=0
.ic v(xdut.xr14.xc0.q)={vdd} v(xdut.xr14.xc0.qb)=0
.ic v(xdut.xr14.xc1.qb)={vdd} v(xdut.xr14.xc1.q)=0
.ic v(xdut.xr14.xc2.q)={vdd} v(xdut.xr14.xc2.qb)=0
.ic v(xdut.xr14.xc3.qb)={vdd} v(xdut.xr14.xc3.q)=0
.ic v(xdut.xr14.xc4.q)={vdd} v(xdut.xr14.xc4.qb)=0
.ic v(xdut.xr14.xc5.qb)={vdd} v(xdut.xr14.xc5.q)=0
.ic v(xdut.xr14.xc6.q)={vdd} v(xdut.xr14.xc6.qb)=0
.ic v(xdut.xr14.xc7.qb)={vdd} v(xdut.xr14.xc7.q)=0
.ic v(xdut.xr14.xc8.q)={vdd} v(xdut.xr14.xc8.qb)=0
.ic v(xdut.xr14.xc9.qb)={vdd} v(xdut.xr14.xc9.q)=0
.ic v(xdut.xr14.xc10.q)={vdd} v(xdut.xr14.xc10.qb)=0
.ic v(xdut.xr14.xc11.qb)={vdd} v(xdut.xr14.xc11.q)=0
.ic v(xdut.xr14.xc12.q)={vdd} v(xdut.xr14.xc12.qb)=0
.ic v(xdut.xr14.xc13.qb)={vdd} v(xdut.xr14.xc13.q)=0
.ic v(xdut.xr14.xc14.q)={vdd} v(xdut.xr14.xc14.qb)=0
.ic v(xdut.xr14.xc15.qb)={vdd} v(xdut.xr14.xc15.q)=0
.ic v(xdut.xr15.xc0.qb)={vdd} v(xdut.xr15.xc0.q)=0
.ic v(xdut.xr15.xc1.q)={vdd} v(xdut.xr15.xc1.qb)=0
.ic v(xdut.xr15.xc2.qb)={vdd} v(xdut.xr15.xc2.q)=0
.ic v(xdut.xr15.xc3.q)={vdd} v(xdut.xr15.xc3.qb)=0
.ic v(xdut.xr15.xc4.qb)={vdd} v(xdut.xr15.xc4.q)=0
.ic v(xdut.xr15.xc5.q)={vdd} v(xdut.xr15.xc5.qb)=0
.ic v(xdut.xr15.xc6.qb)={vdd} v(xdut.xr15.xc6.q)=0
.ic v(xdut.xr15.xc7.q)={vdd} v(xdut.xr15.xc7.qb)=0
.ic v(xdut.xr15.xc8.qb)={vdd} v(xdut.xr15.xc8.q)=0
.ic v(xdut.xr15.xc9.q)={vdd} v(xdut.xr15.xc9.qb)=0
.ic v(xdut.xr15.xc10.qb)={vdd} v(xdut.xr15.xc10.q)=0
.ic v(xdut.xr15.xc11.q)={vdd} v(xdut.xr15.xc11.qb)=0
.ic v(xdut.xr15.xc12.qb)={vdd} v(xdut.xr15.xc12.q)=0
.ic v(xdut.xr15.xc13.q)={vdd} v(xdut.xr15.xc13.qb)=0
.ic v(xdut.xr15.xc14.qb)={vdd} v(xdut.xr15.xc14.q)=0
.ic v(xdut.xr15.xc15.q)={vdd} v(xdut.xr15.xc15.qb)=0
.options method=gear reltol=1e-4
.tran 1n 1000n uic
.control
save vvdda#branch vdda vref
save xdut.xr0.xc0.q xdut.xr0.xc0.qb xdut.xr0.xc1.q xdut.xr0.xc1.qb xdut.xr0.xc2.q xdut.xr0.xc2.qb xdut.xr0.xc3.q xdut.xr0.xc3.qb xdut.xr0.xc4.q xdut.xr0.xc4.qb xdut.xr0.xc5.q xdut.xr0.xc5.qb xdut.xr0.xc6.q xdut.xr0.xc6.qb xdut.xr0.xc7.q xdut.xr0.xc7.qb xdut.xr0.xc8.q xdut.xr0.xc8.qb xdut.xr0.xc9.q xdut.xr0.xc9.qb xdut.xr0.xc10.q xdut.xr0.xc10.qb xdut.xr0.xc11.q xdut.xr0.xc11.qb xdut.xr0.xc12.q xdut.xr0.xc12.qb xdut.xr0.xc13.q xdut.xr0.xc13.qb xdut.xr0.xc14.q xdut.xr0.xc14.qb xdut.xr0.xc15.q xdut.xr0.xc15.qb
save xdut.xr1.xc0.q xdut.xr1.xc0.qb xdut.xr1.xc1.q xdut.xr1.xc1.qb xdut.xr1.xc2.q xdut.xr1.xc2.qb xdut.xr1.xc3.q xdut.xr1.xc3.qb xdut.xr1.xc4.q xdut.xr1.xc4.qb xdut.xr1.xc5.q xdut.xr1.xc5.qb xdut.xr1.xc6.q xdut.xr1.xc6.qb xdut.xr1.xc7.q xdut.xr1.xc7.qb xdut.xr1.xc8.q xdut.xr1.xc8.qb xdut.xr1.xc9.q xdut.xr1.xc9.qb xdut.xr1.xc10.q xdut.xr1.xc10.qb xdut.xr1.xc11.q xdut.xr1.xc11.qb xdut.xr1.xc12.q xdut.xr1.xc12.qb xdut.xr1.xc13.q xdut.xr1.xc13.qb xdut.xr1.xc14.q xdut.xr1.xc14.qb xdut.xr1.xc15.q xdut.xr1.xc15.qb
save xdut.xr2.xc0.q xdut.xr2.xc0.qb xdut.xr2.xc1.q xdut.xr2.xc1.qb xdut.xr2.xc2.q xdut.xr2.xc2.qb xdut.xr2.xc3.q xdut.xr2.xc3.qb xdut.xr2.xc4.q xdut.xr2.xc4.qb xdut.xr2.xc5.q xdut.xr2.xc5.qb xdut.xr2.xc6.q xdut.xr2.xc6.qb xdut.xr2.xc7.q xdut.xr2.xc7.qb xdut.xr2.xc8.q xdut.xr2.xc8.qb xdut.xr2.xc9.q xdut.xr2.xc9.qb xdut.xr2.xc10.q xdut.xr2.xc10.qb xdut.xr2.xc11.q xdut.xr2.xc11.qb xdut.xr2.xc12.q xdut.xr2.xc12.qb xdut.xr2.xc13.q xdut.xr2.xc13.qb xdut.xr2.xc14.q xdut.xr2.xc14.qb xdut.xr2.xc15.q xdut.xr2.xc15.qb
save xdut.xr3.xc0.q xdut.xr3.xc0.qb xdut.xr3.xc1.q xdut.xr3.xc1.qb xdut.xr3.xc2.q xdut.xr3.xc2.qb xdut.xr3.xc3.q xdut.xr3.xc3.qb xdut.xr3.xc4.q xdut.xr3.xc4.qb xdut.xr3.xc5.q xdut.xr3.xc5.qb xdut.xr3.xc6.q xdut.xr3.xc6.qb xdut.xr3.xc7.q xdut.xr3.xc7.qb xdut.xr3.xc8.q xdut.xr3.xc8.qb xdut.xr3.xc9.q xdut.xr3.xc9.qb xdut.xr3.xc10.q xdut.xr3.xc10.qb xdut.xr3.xc11.q xdut.xr3.xc11.qb xdut.xr3.xc12.q xdut.xr3.xc12.qb xdut.xr3.xc13.q xdut.xr3.xc13.qb xdut.xr3.xc14.q xdut.xr3.xc14.qb xdut.xr3.xc15.q xdut.xr3.xc15.qb
save xdut.xr4.xc0.q xdut.xr4.xc0.qb xdut.xr4.xc1.q xdut.xr4.xc1.qb xdut.xr4.xc2.q xdut.xr4.xc2.qb xdut.xr4.xc3.q xdut.xr4.xc3.qb xdut.xr4.xc4.q xdut.xr4.xc4.qb xdut.xr4.xc5.q xdut.xr4.xc5.qb xdut.xr4.xc6.q xdut.xr4.xc6.qb xdut.xr4.xc7.q xdut.xr4.xc7.qb xdut.xr4.xc8.q xdut.xr4.xc8.qb xdut.xr4.xc9.q xdut.xr4.xc9.qb xdut.xr4.xc10.q xdut.xr4.xc10.qb xdut.xr4.xc11.q xdut.xr4.xc11.qb xdut.xr4.xc12.q xdut.xr4.xc12.qb xdut.xr4.xc13.q xdut.xr4.xc13.qb xdut.xr4.xc14.q xdut.xr4.xc14.qb xdut.xr4.xc15.q xdut.xr4.xc15.qb
save xdut.xr5.xc0.q xdut.xr5.xc0.qb xdut.xr5.xc1.q xdut.xr5.xc1.qb xdut.xr5.xc2.q xdut.xr5.xc2.qb xdut.xr5.xc3.q xdut.xr5.xc3.qb xdut.xr5.xc4.q xdut.xr5.xc4.qb xdut.xr5.xc5.q xdut.xr5.xc5.qb xdut.xr5.xc6.q xdut.xr5.xc6.qb xdut.xr5.xc7.q xdut.xr5.xc7.qb xdut.xr5.xc8.q xdut.xr5.xc8.qb xdut.xr5.xc9.q xdut.xr5.xc9.qb xdut.xr5.xc10.q xdut.xr5.xc10.qb xdut.xr5.xc11.q xdut.xr5.xc11.qb xdut.xr5.xc12.q xdut.xr5.xc12.qb xdut.xr5.xc13.q xdut.xr5.xc13.qb xdut.xr5.xc14.q xdut.xr5.xc14.qb xdut.xr5.xc15.q xdut.xr5.xc15.qb
save xdut.xr6.xc0.q xdut.xr6.xc0.qb xdut.xr6.xc1.q xdut.xr6.xc1.qb xdut.xr6.xc2.q xdut.xr6.xc2.qb xdut.xr6.xc3.q xdut.xr6.xc3.qb xdut.xr6.xc4.q xdut.xr6.xc4.qb xdut.xr6.xc5.q xdut.xr6.xc5.qb xdut.xr6.xc6.q xdut.xr6.xc6.qb xdut.xr6.xc7.q xdut.xr6.xc7.qb xdut.xr6.xc8.q xdut.xr6.xc8.qb xdut.xr6.xc9.q xdut.xr6.xc9.qb xdut.xr6.xc10.q xdut.xr6.xc10.qb xdut.xr6.xc11.q xdut.xr6.xc11.qb xdut.xr6.xc12.q xdut.xr6.xc12.qb xdut.xr6.xc13.q xdut.xr6.xc13.qb xdut.xr6.xc14.q xdut.xr6.xc14.qb xdut.xr6.xc15.q xdut.xr6.xc15.qb
save xdut.xr7.xc0.q xdut.xr7.xc0.qb xdut.xr7.xc1.q xdut.xr7.xc1.qb xdut.xr7.xc2.q xdut.xr7.xc2.qb xdut.xr7.xc3.q xdut.xr7.xc3.qb xdut.xr7.xc4.q xdut.xr7.xc4.qb xdut.xr7.xc5.q xdut.xr7.xc5.qb xdut.xr7.xc6.q xdut.xr7.xc6.qb xdut.xr7.xc7.q xdut.xr7.xc7.qb xdut.xr7.xc8.q xdut.xr7.xc8.qb xdut.xr7.xc9.q xdut.xr7.xc9.qb xdut.xr7.xc10.q xdut.xr7.xc10.qb xdut.xr7.xc11.q xdut.xr7.xc11.qb xdut.xr7.xc12.q xdut.xr7.xc12.qb xdut.xr7.xc13.q xdut.xr7.xc13.qb xdut.xr7.xc14.q xdut.xr7.xc14.qb xdut.xr7.xc15.q xdut.xr7.xc15.qb
save xdut.xr8.xc0.q xdut.xr8.xc0.qb xdut.xr8.xc1.q xdut.xr8.xc1.qb xdut.xr8.xc2.q xdut.xr8.xc2.qb xdut.xr8.xc3.q xdut.xr8.xc3.qb xdut.xr8.xc4.q xdut.xr8.xc4.qb xdut.xr8.xc5.q xdut.xr8.xc5.qb xdut.xr8.xc6.q xdut.xr8.xc6.qb xdut.xr8.xc7.q xdut.xr8.xc7.qb xdut.xr8.xc8.q xdut.xr8.xc8.qb xdut.xr8.xc9.q xdut.xr8.xc9.qb xdut.xr8.xc10.q xdut.xr8.xc10.qb xdut.xr8.xc11.q xdut.xr8.xc11.qb xdut.xr8.xc12.q xdut.xr8.xc12.qb xdut.xr8.xc13.q xdut.xr8.xc13.qb xdut.xr8.xc14.q xdut.xr8.xc14.qb xdut.xr8.xc15.q xdut.xr8.xc15.qb
save xdut.xr9.xc0.q xdut.xr9.xc0.qb xdut.xr9.xc1.q xdut.xr9.xc1.qb xdut.xr9.xc2.q xdut.xr9.xc2.qb xdut.xr9.xc3.q xdut.xr9.xc3.qb xdut.xr9.xc4.q xdut.xr9.xc4.qb xdut.xr9.xc5.q xdut.xr9.xc5.qb xdut.xr9.xc6.q xdut.xr9.xc6.qb xdut.xr9.xc7.q xdut.xr9.xc7.qb xdut.xr9.xc8.q xdut.xr9.xc8.qb xdut.xr9.xc9.q xdut.xr9.xc9.qb xdut.xr9.xc10.q xdut.xr9.xc10.qb xdut.xr9.xc11.q xdut.xr9.xc11.qb xdut.xr9.xc12.q xdut.xr9.xc12.qb xdut.xr9.xc13.q xdut.xr9.xc13.qb xdut.xr9.xc14.q xdut.xr9.xc14.qb xdut.xr9.xc15.q xdut.xr9.xc15.qb
save xdut.xr10.xc0.q xdut.xr10.xc0.qb xdut.xr10.xc1.q xdut.xr10.xc1.qb xdut.xr10.xc2.q xdut.xr10.xc2.qb xdut.xr10.xc3.q xdut.xr10.xc3.qb xdut.xr10.xc4.q xdut.xr10.xc4.qb xdut.xr10.xc5.q xdut.xr10.xc5.qb xdut.xr10.xc6.q xdut.xr10.xc6.qb xdut.xr10.xc7.q xdut.xr10.xc7.qb xdut.xr10.xc8.q xdut.xr10.xc8.qb xdut.xr10.xc9.q xdut.xr10.xc9.qb xdut.xr10.xc10.q xdut.xr10.xc10.qb xdut.xr10.xc11.q xdut.xr10.xc11.qb xdut.xr10.xc12.q xdut.xr10.xc12.qb xdut.xr10.xc13.q xdut.xr10.xc13.qb xdut.xr10.xc14.q xdut.xr10.xc14.qb xdut.xr10.xc15.q xdut.xr10.xc15.qb
save xdut.xr11.xc0.q xdut.xr11.xc0.qb xdut.xr11.xc1.q xdut.xr11.xc1.qb xdut.xr11.xc2.q xdut.xr11.xc2.qb xdut.xr11.xc3.q xdut.xr11.xc3.qb xdut.xr11.xc4.q xdut.xr11.xc4.qb xdut.xr11.xc5.q xdut.xr11.xc5.qb xdut.xr11.xc6.q xdut.xr11.xc6.qb xdut.xr11.xc7.q xdut.xr11.xc7.qb xdut.xr11.xc8.q xdut.xr11.xc8.qb xdut.xr11.xc9.q xdut.xr11.xc9.qb xdut.xr11.xc10.q xdut.xr11.xc10.qb xdut.xr11.xc11.q xdut.xr11.xc11.qb xdut.xr11.xc12.q xdut.xr11.xc12.qb xdut.xr11.xc13.q xdut.xr11.xc13.qb xdut.xr11.xc14.q xdut.xr11.xc14.qb xdut.xr11.xc15.q xdut.xr11.xc15.qb
save xdut.xr12.xc0.q xdut.xr12.xc0.qb xdut.xr12.xc1.q xdut.xr12.xc1.qb xdut.xr12.xc2.q xdut.xr12.xc2.qb xdut.xr12.xc3.q xdut.xr12.xc3.qb xdut.xr12.xc4.q xdut.xr12.xc4.qb xdut.xr12.xc5.q xdut.xr12.xc5.qb xdut.xr12.xc6.q xdut.xr12.xc6.qb xdut.xr12.xc7.q xdut.xr12.xc7.qb xdut.xr12.xc8.q xdut.xr12.xc8.qb xdut.xr12.xc9.q xdut.xr12.xc9.qb xdut.xr12.xc10.q xdut.xr12.xc10.qb xdut.xr12.xc11.q xdut.xr12.xc11.qb xdut.xr12.xc12.q xdut.xr12.xc12.qb xdut.xr12.xc13.q xdut.xr12.xc13.qb xdut.xr12.xc14.q xdut.xr12.xc14.qb xdut.xr12.xc15.q xdut.xr12.xc15.qb
save xdut.xr13.xc0.q xdut.xr13.xc0.qb xdut.xr13.xc1.q xdut.xr13.xc1.qb xdut.xr13.xc2.q xdut.xr13.xc2.qb xdut.xr13.xc3.q xdut.xr13.xc3.qb xdut.xr13.xc4.q xdut.xr13.xc4.qb xdut.xr13.xc5.q xdut.xr13.xc5.qb xdut.xr13.xc6.q xdut.xr13.xc6.qb xdut.xr13.xc7.q xdut.xr13.xc7.qb xdut.xr13.xc8.q xdut.xr13.xc8.qb xdut.xr13.xc9.q xdut.xr13.xc9.qb xdut.xr13.xc10.q xdut.xr13.xc10.qb xdut.xr13.xc11.q xdut.xr13.xc11.qb xdut.xr13.xc12.q xdut.xr13.xc12.qb xdut.xr13.xc13.q xdut.xr13.xc13.qb xdut.xr13.xc14.q xdut.xr13.xc14.qb xdut.xr13.xc15.q xdut.xr13.xc15.qb
save xdut.xr14.xc0.q xdut.xr14.xc0.qb xdut.xr14.xc1.q xdut.xr14.xc1.qb xdut.xr14.xc2.q xdut.xr14.xc2.qb xdut.xr14.xc3.q xdut.xr14.xc3.qb xdut.xr14.xc4.q xdut.xr14.xc4.qb xdut.xr14.xc5.q xdut.xr14.xc5.qb xdut.xr14.xc6.q xdut.xr14.xc6.qb xdut.xr14.xc7.q xdut.xr14.xc7.qb xdut.xr14.xc8.q xdut.xr14.xc8.qb xdut.xr14.xc9.q xdut.xr14.xc9.qb xdut.xr14.xc10.q xdut.xr14.xc10.qb xdut.xr14.xc11.q xdut.xr14.xc11.qb xdut.xr14.xc12.q xdut.xr14.xc12.qb xdut.xr14.xc13.q xdut.xr14.xc13.qb xdut.xr14.xc14.q xdut.xr14.xc14.qb xdut.xr14.xc15.q xdut.xr14.xc15.qb
save xdut.xr15.xc0.q xdut.xr15.xc0.qb xdut.xr15.xc1.q xdut.xr15.xc1.qb xdut.xr15.xc2.q xdut.xr15.xc2.qb xdut.xr15.xc3.q xdut.xr15.xc3.qb xdut.xr15.xc4.q xdut.xr15.xc4.qb xdut.xr15.xc5.q xdut.xr15.xc5.qb xdut.xr15.xc6.q xdut.xr15.xc6.qb xdut.xr15.xc7.q xdut.xr15.xc7.qb xdut.xr15.xc8.q xdut.xr15.xc8.qb xdut.xr15.xc9.q xdut.xr15.xc9.qb xdut.xr15.xc10.q xdut.xr15.xc10.qb xdut.xr15.xc11.q xdut.xr15.xc11.qb xdut.xr15.xc12.q xdut.xr15.xc12.qb xdut.xr15.xc13.q xdut.xr15.xc13.qb xdut.xr15.xc14.q xdut.xr15.xc14.qb xdut.xr15.xc15.q xdut.xr15.xc15.qb
run
meas tran i_vdda avg vvdda#branch from=800n to=1000n
let i_ua = -i_vdda * 1e6
let last = length(v(vdda)) - 1
let vhalf = v(vref)[last] / 2
let held = 0
let held = held + ((v(xdut.xr0.xc0.q)[last] - v(xdut.xr0.xc0.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr0.xc1.q)[last] - v(xdut.xr0.xc1.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr0.xc2.q)[last] - v(xdut.xr0.xc2.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr0.xc3.q)[last] - v(xdut.xr0.xc3.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr0.xc4.q)[last] - v(xdut.xr0.xc4.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr0.xc5.q)[last] - v(xdut.xr0.xc5.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr0.xc6.q)[last] - v(xdut.xr0.xc6.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr0.xc7.q)[last] - v(xdut.xr0.xc7.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr0.xc8.q)[last] - v(xdut.xr0.xc8.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr0.xc9.q)[last] - v(xdut.xr0.xc9.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr0.xc10.q)[last] - v(xdut.xr0.xc10.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr0.xc11.q)[last] - v(xdut.xr0.xc11.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr0.xc12.q)[last] - v(xdut.xr0.xc12.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr0.xc13.q)[last] - v(xdut.xr0.xc13.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr0.xc14.q)[last] - v(xdut.xr0.xc14.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr0.xc15.q)[last] - v(xdut.xr0.xc15.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr1.xc0.q)[last] - v(xdut.xr1.xc0.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr1.xc1.q)[last] - v(xdut.xr1.xc1.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr1.xc2.q)[last] - v(xdut.xr1.xc2.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr1.xc3.q)[last] - v(xdut.xr1.xc3.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr1.xc4.q)[last] - v(xdut.xr1.xc4.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr1.xc5.q)[last] - v(xdut.xr1.xc5.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr1.xc6.q)[last] - v(xdut.xr1.xc6.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr1.xc7.q)[last] - v(xdut.xr1.xc7.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr1.xc8.q)[last] - v(xdut.xr1.xc8.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr1.xc9.q)[last] - v(xdut.xr1.xc9.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr1.xc10.q)[last] - v(xdut.xr1.xc10.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr1.xc11.q)[last] - v(xdut.xr1.xc11.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr1.xc12.q)[last] - v(xdut.xr1.xc12.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr1.xc13.q)[last] - v(xdut.xr1.xc13.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr1.xc14.q)[last] - v(xdut.xr1.xc14.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr1.xc15.q)[last] - v(xdut.xr1.xc15.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr2.xc0.q)[last] - v(xdut.xr2.xc0.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr2.xc1.q)[last] - v(xdut.xr2.xc1.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr2.xc2.q)[last] - v(xdut.xr2.xc2.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr2.xc3.q)[last] - v(xdut.xr2.xc3.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr2.xc4.q)[last] - v(xdut.xr2.xc4.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr2.xc5.q)[last] - v(xdut.xr2.xc5.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr2.xc6.q)[last] - v(xdut.xr2.xc6.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr2.xc7.q)[last] - v(xdut.xr2.xc7.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr2.xc8.q)[last] - v(xdut.xr2.xc8.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr2.xc9.q)[last] - v(xdut.xr2.xc9.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr2.xc10.q)[last] - v(xdut.xr2.xc10.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr2.xc11.q)[last] - v(xdut.xr2.xc11.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr2.xc12.q)[last] - v(xdut.xr2.xc12.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr2.xc13.q)[last] - v(xdut.xr2.xc13.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr2.xc14.q)[last] - v(xdut.xr2.xc14.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr2.xc15.q)[last] - v(xdut.xr2.xc15.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr3.xc0.q)[last] - v(xdut.xr3.xc0.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr3.xc1.q)[last] - v(xdut.xr3.xc1.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr3.xc2.q)[last] - v(xdut.xr3.xc2.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr3.xc3.q)[last] - v(xdut.xr3.xc3.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr3.xc4.q)[last] - v(xdut.xr3.xc4.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr3.xc5.q)[last] - v(xdut.xr3.xc5.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr3.xc6.q)[last] - v(xdut.xr3.xc6.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr3.xc7.q)[last] - v(xdut.xr3.xc7.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr3.xc8.q)[last] - v(xdut.xr3.xc8.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr3.xc9.q)[last] - v(xdut.xr3.xc9.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr3.xc10.q)[last] - v(xdut.xr3.xc10.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr3.xc11.q)[last] - v(xdut.xr3.xc11.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr3.xc12.q)[last] - v(xdut.xr3.xc12.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr3.xc13.q)[last] - v(xdut.xr3.xc13.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr3.xc14.q)[last] - v(xdut.xr3.xc14.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr3.xc15.q)[last] - v(xdut.xr3.xc15.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr4.xc0.q)[last] - v(xdut.xr4.xc0.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr4.xc1.q)[last] - v(xdut.xr4.xc1.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr4.xc2.q)[last] - v(xdut.xr4.xc2.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr4.xc3.q)[last] - v(xdut.xr4.xc3.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr4.xc4.q)[last] - v(xdut.xr4.xc4.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr4.xc5.q)[last] - v(xdut.xr4.xc5.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr4.xc6.q)[last] - v(xdut.xr4.xc6.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr4.xc7.q)[last] - v(xdut.xr4.xc7.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr4.xc8.q)[last] - v(xdut.xr4.xc8.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr4.xc9.q)[last] - v(xdut.xr4.xc9.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr4.xc10.q)[last] - v(xdut.xr4.xc10.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr4.xc11.q)[last] - v(xdut.xr4.xc11.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr4.xc12.q)[last] - v(xdut.xr4.xc12.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr4.xc13.q)[last] - v(xdut.xr4.xc13.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr4.xc14.q)[last] - v(xdut.xr4.xc14.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr4.xc15.q)[last] - v(xdut.xr4.xc15.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr5.xc0.q)[last] - v(xdut.xr5.xc0.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr5.xc1.q)[last] - v(xdut.xr5.xc1.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr5.xc2.q)[last] - v(xdut.xr5.xc2.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr5.xc3.q)[last] - v(xdut.xr5.xc3.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr5.xc4.q)[last] - v(xdut.xr5.xc4.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr5.xc5.q)[last] - v(xdut.xr5.xc5.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr5.xc6.q)[last] - v(xdut.xr5.xc6.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr5.xc7.q)[last] - v(xdut.xr5.xc7.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr5.xc8.q)[last] - v(xdut.xr5.xc8.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr5.xc9.q)[last] - v(xdut.xr5.xc9.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr5.xc10.q)[last] - v(xdut.xr5.xc10.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr5.xc11.q)[last] - v(xdut.xr5.xc11.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr5.xc12.q)[last] - v(xdut.xr5.xc12.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr5.xc13.q)[last] - v(xdut.xr5.xc13.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr5.xc14.q)[last] - v(xdut.xr5.xc14.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr5.xc15.q)[last] - v(xdut.xr5.xc15.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr6.xc0.q)[last] - v(xdut.xr6.xc0.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr6.xc1.q)[last] - v(xdut.xr6.xc1.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr6.xc2.q)[last] - v(xdut.xr6.xc2.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr6.xc3.q)[last] - v(xdut.xr6.xc3.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr6.xc4.q)[last] - v(xdut.xr6.xc4.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr6.xc5.q)[last] - v(xdut.xr6.xc5.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr6.xc6.q)[last] - v(xdut.xr6.xc6.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr6.xc7.q)[last] - v(xdut.xr6.xc7.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr6.xc8.q)[last] - v(xdut.xr6.xc8.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr6.xc9.q)[last] - v(xdut.xr6.xc9.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr6.xc10.q)[last] - v(xdut.xr6.xc10.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr6.xc11.q)[last] - v(xdut.xr6.xc11.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr6.xc12.q)[last] - v(xdut.xr6.xc12.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr6.xc13.q)[last] - v(xdut.xr6.xc13.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr6.xc14.q)[last] - v(xdut.xr6.xc14.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr6.xc15.q)[last] - v(xdut.xr6.xc15.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr7.xc0.q)[last] - v(xdut.xr7.xc0.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr7.xc1.q)[last] - v(xdut.xr7.xc1.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr7.xc2.q)[last] - v(xdut.xr7.xc2.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr7.xc3.q)[last] - v(xdut.xr7.xc3.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr7.xc4.q)[last] - v(xdut.xr7.xc4.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr7.xc5.q)[last] - v(xdut.xr7.xc5.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr7.xc6.q)[last] - v(xdut.xr7.xc6.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr7.xc7.q)[last] - v(xdut.xr7.xc7.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr7.xc8.q)[last] - v(xdut.xr7.xc8.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr7.xc9.q)[last] - v(xdut.xr7.xc9.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr7.xc10.q)[last] - v(xdut.xr7.xc10.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr7.xc11.q)[last] - v(xdut.xr7.xc11.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr7.xc12.q)[last] - v(xdut.xr7.xc12.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr7.xc13.q)[last] - v(xdut.xr7.xc13.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr7.xc14.q)[last] - v(xdut.xr7.xc14.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr7.xc15.q)[last] - v(xdut.xr7.xc15.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr8.xc0.q)[last] - v(xdut.xr8.xc0.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr8.xc1.q)[last] - v(xdut.xr8.xc1.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr8.xc2.q)[last] - v(xdut.xr8.xc2.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr8.xc3.q)[last] - v(xdut.xr8.xc3.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr8.xc4.q)[last] - v(xdut.xr8.xc4.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr8.xc5.q)[last] - v(xdut.xr8.xc5.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr8.xc6.q)[last] - v(xdut.xr8.xc6.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr8.xc7.q)[last] - v(xdut.xr8.xc7.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr8.xc8.q)[last] - v(xdut.xr8.xc8.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr8.xc9.q)[last] - v(xdut.xr8.xc9.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr8.xc10.q)[last] - v(xdut.xr8.xc10.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr8.xc11.q)[last] - v(xdut.xr8.xc11.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr8.xc12.q)[last] - v(xdut.xr8.xc12.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr8.xc13.q)[last] - v(xdut.xr8.xc13.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr8.xc14.q)[last] - v(xdut.xr8.xc14.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr8.xc15.q)[last] - v(xdut.xr8.xc15.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr9.xc0.q)[last] - v(xdut.xr9.xc0.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr9.xc1.q)[last] - v(xdut.xr9.xc1.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr9.xc2.q)[last] - v(xdut.xr9.xc2.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr9.xc3.q)[last] - v(xdut.xr9.xc3.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr9.xc4.q)[last] - v(xdut.xr9.xc4.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr9.xc5.q)[last] - v(xdut.xr9.xc5.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr9.xc6.q)[last] - v(xdut.xr9.xc6.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr9.xc7.q)[last] - v(xdut.xr9.xc7.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr9.xc8.q)[last] - v(xdut.xr9.xc8.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr9.xc9.q)[last] - v(xdut.xr9.xc9.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr9.xc10.q)[last] - v(xdut.xr9.xc10.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr9.xc11.q)[last] - v(xdut.xr9.xc11.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr9.xc12.q)[last] - v(xdut.xr9.xc12.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr9.xc13.q)[last] - v(xdut.xr9.xc13.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr9.xc14.q)[last] - v(xdut.xr9.xc14.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr9.xc15.q)[last] - v(xdut.xr9.xc15.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr10.xc0.q)[last] - v(xdut.xr10.xc0.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr10.xc1.q)[last] - v(xdut.xr10.xc1.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr10.xc2.q)[last] - v(xdut.xr10.xc2.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr10.xc3.q)[last] - v(xdut.xr10.xc3.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr10.xc4.q)[last] - v(xdut.xr10.xc4.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr10.xc5.q)[last] - v(xdut.xr10.xc5.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr10.xc6.q)[last] - v(xdut.xr10.xc6.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr10.xc7.q)[last] - v(xdut.xr10.xc7.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr10.xc8.q)[last] - v(xdut.xr10.xc8.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr10.xc9.q)[last] - v(xdut.xr10.xc9.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr10.xc10.q)[last] - v(xdut.xr10.xc10.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr10.xc11.q)[last] - v(xdut.xr10.xc11.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr10.xc12.q)[last] - v(xdut.xr10.xc12.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr10.xc13.q)[last] - v(xdut.xr10.xc13.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr10.xc14.q)[last] - v(xdut.xr10.xc14.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr10.xc15.q)[last] - v(xdut.xr10.xc15.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr11.xc0.q)[last] - v(xdut.xr11.xc0.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr11.xc1.q)[last] - v(xdut.xr11.xc1.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr11.xc2.q)[last] - v(xdut.xr11.xc2.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr11.xc3.q)[last] - v(xdut.xr11.xc3.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr11.xc4.q)[last] - v(xdut.xr11.xc4.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr11.xc5.q)[last] - v(xdut.xr11.xc5.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr11.xc6.q)[last] - v(xdut.xr11.xc6.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr11.xc7.q)[last] - v(xdut.xr11.xc7.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr11.xc8.q)[last] - v(xdut.xr11.xc8.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr11.xc9.q)[last] - v(xdut.xr11.xc9.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr11.xc10.q)[last] - v(xdut.xr11.xc10.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr11.xc11.q)[last] - v(xdut.xr11.xc11.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr11.xc12.q)[last] - v(xdut.xr11.xc12.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr11.xc13.q)[last] - v(xdut.xr11.xc13.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr11.xc14.q)[last] - v(xdut.xr11.xc14.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr11.xc15.q)[last] - v(xdut.xr11.xc15.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr12.xc0.q)[last] - v(xdut.xr12.xc0.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr12.xc1.q)[last] - v(xdut.xr12.xc1.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr12.xc2.q)[last] - v(xdut.xr12.xc2.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr12.xc3.q)[last] - v(xdut.xr12.xc3.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr12.xc4.q)[last] - v(xdut.xr12.xc4.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr12.xc5.q)[last] - v(xdut.xr12.xc5.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr12.xc6.q)[last] - v(xdut.xr12.xc6.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr12.xc7.q)[last] - v(xdut.xr12.xc7.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr12.xc8.q)[last] - v(xdut.xr12.xc8.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr12.xc9.q)[last] - v(xdut.xr12.xc9.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr12.xc10.q)[last] - v(xdut.xr12.xc10.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr12.xc11.q)[last] - v(xdut.xr12.xc11.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr12.xc12.q)[last] - v(xdut.xr12.xc12.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr12.xc13.q)[last] - v(xdut.xr12.xc13.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr12.xc14.q)[last] - v(xdut.xr12.xc14.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr12.xc15.q)[last] - v(xdut.xr12.xc15.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr13.xc0.q)[last] - v(xdut.xr13.xc0.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr13.xc1.q)[last] - v(xdut.xr13.xc1.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr13.xc2.q)[last] - v(xdut.xr13.xc2.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr13.xc3.q)[last] - v(xdut.xr13.xc3.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr13.xc4.q)[last] - v(xdut.xr13.xc4.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr13.xc5.q)[last] - v(xdut.xr13.xc5.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr13.xc6.q)[last] - v(xdut.xr13.xc6.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr13.xc7.q)[last] - v(xdut.xr13.xc7.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr13.xc8.q)[last] - v(xdut.xr13.xc8.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr13.xc9.q)[last] - v(xdut.xr13.xc9.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr13.xc10.q)[last] - v(xdut.xr13.xc10.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr13.xc11.q)[last] - v(xdut.xr13.xc11.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr13.xc12.q)[last] - v(xdut.xr13.xc12.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr13.xc13.q)[last] - v(xdut.xr13.xc13.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr13.xc14.q)[last] - v(xdut.xr13.xc14.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr13.xc15.q)[last] - v(xdut.xr13.xc15.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr14.xc0.q)[last] - v(xdut.xr14.xc0.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr14.xc1.q)[last] - v(xdut.xr14.xc1.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr14.xc2.q)[last] - v(xdut.xr14.xc2.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr14.xc3.q)[last] - v(xdut.xr14.xc3.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr14.xc4.q)[last] - v(xdut.xr14.xc4.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr14.xc5.q)[last] - v(xdut.xr14.xc5.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr14.xc6.q)[last] - v(xdut.xr14.xc6.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr14.xc7.q)[last] - v(xdut.xr14.xc7.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr14.xc8.q)[last] - v(xdut.xr14.xc8.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr14.xc9.q)[last] - v(xdut.xr14.xc9.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr14.xc10.q)[last] - v(xdut.xr14.xc10.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr14.xc11.q)[last] - v(xdut.xr14.xc11.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr14.xc12.q)[last] - v(xdut.xr14.xc12.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr14.xc13.q)[last] - v(xdut.xr14.xc13.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr14.xc14.q)[last] - v(xdut.xr14.xc14.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr14.xc15.q)[last] - v(xdut.xr14.xc15.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr15.xc0.q)[last] - v(xdut.xr15.xc0.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr15.xc1.q)[last] - v(xdut.xr15.xc1.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr15.xc2.q)[last] - v(xdut.xr15.xc2.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr15.xc3.q)[last] - v(xdut.xr15.xc3.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr15.xc4.q)[last] - v(xdut.xr15.xc4.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr15.xc5.q)[last] - v(xdut.xr15.xc5.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr15.xc6.q)[last] - v(xdut.xr15.xc6.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr15.xc7.q)[last] - v(xdut.xr15.xc7.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr15.xc8.q)[last] - v(xdut.xr15.xc8.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr15.xc9.q)[last] - v(xdut.xr15.xc9.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr15.xc10.q)[last] - v(xdut.xr15.xc10.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr15.xc11.q)[last] - v(xdut.xr15.xc11.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr15.xc12.q)[last] - v(xdut.xr15.xc12.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr15.xc13.q)[last] - v(xdut.xr15.xc13.qb)[last]) gt vhalf)
let held = held + (-(v(xdut.xr15.xc14.q)[last] - v(xdut.xr15.xc14.qb)[last]) gt vhalf)
let held = held + ((v(xdut.xr15.xc15.q)[last] - v(xdut.xr15.xc15.qb)[last]) gt vhalf)
* floor: 5 nA, an eighth of the tt figure of the schematic array (43 nA, array_standby, tt, 0.4 V,
* 85 C) and half of the slow corner's on the extracted array (10.3 nA, array_standby, ss_cold,
* 0.4 V, 85 C); an unpowered array, or one whose cells hang off another supply, draws only pA
* (or a negative current, as its stored charge flows back) from VDDA.
let i_floor_ua = 0.005
echo "cells_held = $&held"
echo "i_floor_ua = $&i_floor_ua"
if held = 256
  if i_ua > i_floor_ua
    echo "i_vdda_ua = $&i_ua"
  else
    echo "standby current $&i_ua uA is under the floor: array unpowered or mis-wired"
  end
else
  echo "not every cell held its state: no standby figure"
end
.endc
.end
