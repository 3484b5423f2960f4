* mystram_array: the 16 x 16 Schmitt-trigger bitcell array (st_cell), as drawn in
* layout/mystram_array.py and compared with it by LVS (signoff/mystram_array.toml).
* Rows share a wordline; columns share a bitline pair. No wire loads here: the drawn array's
* extracted netlist brings its own bitline and wordline capacitance. The edge rows of the layout
* hold only well and substrate ties (no dummy devices), so nothing is added for them.

.subckt mystram_row
+ bl0 br0 bl1 br1 bl2 br2 bl3 br3 bl4 br4 bl5 br5 bl6 br6 bl7 br7
+ bl8 br8 bl9 br9 bl10 br10 bl11 br11 bl12 br12 bl13 br13 bl14 br14 bl15 br15
+ wl vdda vss
xc0 bl0 br0 wl vdda vss st_cell
xc1 bl1 br1 wl vdda vss st_cell
xc2 bl2 br2 wl vdda vss st_cell
xc3 bl3 br3 wl vdda vss st_cell
xc4 bl4 br4 wl vdda vss st_cell
xc5 bl5 br5 wl vdda vss st_cell
xc6 bl6 br6 wl vdda vss st_cell
xc7 bl7 br7 wl vdda vss st_cell
xc8 bl8 br8 wl vdda vss st_cell
xc9 bl9 br9 wl vdda vss st_cell
xc10 bl10 br10 wl vdda vss st_cell
xc11 bl11 br11 wl vdda vss st_cell
xc12 bl12 br12 wl vdda vss st_cell
xc13 bl13 br13 wl vdda vss st_cell
xc14 bl14 br14 wl vdda vss st_cell
xc15 bl15 br15 wl vdda vss st_cell
.ends mystram_row

.subckt mystram_array
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ br0 br1 br2 br3 br4 br5 br6 br7 br8 br9 br10 br11 br12 br13 br14 br15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdda vss
xr0
+ bl0 br0 bl1 br1 bl2 br2 bl3 br3 bl4 br4 bl5 br5 bl6 br6 bl7 br7
+ bl8 br8 bl9 br9 bl10 br10 bl11 br11 bl12 br12 bl13 br13 bl14 br14 bl15 br15
+ wl0 vdda vss mystram_row
xr1
+ bl0 br0 bl1 br1 bl2 br2 bl3 br3 bl4 br4 bl5 br5 bl6 br6 bl7 br7
+ bl8 br8 bl9 br9 bl10 br10 bl11 br11 bl12 br12 bl13 br13 bl14 br14 bl15 br15
+ wl1 vdda vss mystram_row
xr2
+ bl0 br0 bl1 br1 bl2 br2 bl3 br3 bl4 br4 bl5 br5 bl6 br6 bl7 br7
+ bl8 br8 bl9 br9 bl10 br10 bl11 br11 bl12 br12 bl13 br13 bl14 br14 bl15 br15
+ wl2 vdda vss mystram_row
xr3
+ bl0 br0 bl1 br1 bl2 br2 bl3 br3 bl4 br4 bl5 br5 bl6 br6 bl7 br7
+ bl8 br8 bl9 br9 bl10 br10 bl11 br11 bl12 br12 bl13 br13 bl14 br14 bl15 br15
+ wl3 vdda vss mystram_row
xr4
+ bl0 br0 bl1 br1 bl2 br2 bl3 br3 bl4 br4 bl5 br5 bl6 br6 bl7 br7
+ bl8 br8 bl9 br9 bl10 br10 bl11 br11 bl12 br12 bl13 br13 bl14 br14 bl15 br15
+ wl4 vdda vss mystram_row
xr5
+ bl0 br0 bl1 br1 bl2 br2 bl3 br3 bl4 br4 bl5 br5 bl6 br6 bl7 br7
+ bl8 br8 bl9 br9 bl10 br10 bl11 br11 bl12 br12 bl13 br13 bl14 br14 bl15 br15
+ wl5 vdda vss mystram_row
xr6
+ bl0 br0 bl1 br1 bl2 br2 bl3 br3 bl4 br4 bl5 br5 bl6 br6 bl7 br7
+ bl8 br8 bl9 br9 bl10 br10 bl11 br11 bl12 br12 bl13 br13 bl14 br14 bl15 br15
+ wl6 vdda vss mystram_row
xr7
+ bl0 br0 bl1 br1 bl2 br2 bl3 br3 bl4 br4 bl5 br5 bl6 br6 bl7 br7
+ bl8 br8 bl9 br9 bl10 br10 bl11 br11 bl12 br12 bl13 br13 bl14 br14 bl15 br15
+ wl7 vdda vss mystram_row
xr8
+ bl0 br0 bl1 br1 bl2 br2 bl3 br3 bl4 br4 bl5 br5 bl6 br6 bl7 br7
+ bl8 br8 bl9 br9 bl10 br10 bl11 br11 bl12 br12 bl13 br13 bl14 br14 bl15 br15
+ wl8 vdda vss mystram_row
xr9
+ bl0 br0 bl1 br1 bl2 br2 bl3 br3 bl4 br4 bl5 br5 bl6 br6 bl7 br7
+ bl8 br8 bl9 br9 bl10 br10 bl11 br11 bl12 br12 bl13 br13 bl14 br14 bl15 br15
+ wl9 vdda vss mystram_row
xr10
+ bl0 br0 bl1 br1 bl2 br2 bl3 br3 bl4 br4 bl5 br5 bl6 br6 bl7 br7
+ bl8 br8 bl9 br9 bl10 br10 bl11 br11 bl12 br12 bl13 br13 bl14 br14 bl15 br15
+ wl10 vdda vss mystram_row
xr11
+ bl0 br0 bl1 br1 bl2 br2 bl3 br3 bl4 br4 bl5 br5 bl6 br6 bl7 br7
+ bl8 br8 bl9 br9 bl10 br10 bl11 br11 bl12 br12 bl13 br13 bl14 br14 bl15 br15
+ wl11 vdda vss mystram_row
xr12
+ bl0 br0 bl1 br1 bl2 br2 bl3 br3 bl4 br4 bl5 br5 bl6 br6 bl7 br7
+ bl8 br8 bl9 br9 bl10 br10 bl11 br11 bl12 br12 bl13 br13 bl14 br14 bl15 br15
+ wl12 vdda vss mystram_row
xr13
+ bl0 br0 bl1 br1 bl2 br2 bl3 br3 bl4 br4 bl5 br5 bl6 br6 bl7 br7
+ bl8 br8 bl9 br9 bl10 br10 bl11 br11 bl12 br12 bl13 br13 bl14 br14 bl15 br15
+ wl13 vdda vss mystram_row
xr14
+ bl0 br0 bl1 br1 bl2 br2 bl3 br3 bl4 br4 bl5 br5 bl6 br6 bl7 br7
+ bl8 br8 bl9 br9 bl10 br10 bl11 br11 bl12 br12 bl13 br13 bl14 br14 bl15 br15
+ wl14 vdda vss mystram_row
xr15
+ bl0 br0 bl1 br1 bl2 br2 bl3 br3 bl4 br4 bl5 br5 bl6 br6 bl7 br7
+ bl8 br8 bl9 br9 bl10 br10 bl11 br11 bl12 br12 bl13 br13 bl14 br14 bl15 br15
+ wl15 vdda vss mystram_row
.ends mystram_array
