* mystram_array: the 16 x 16 Schmitt-trigger bitcell array (st_cell), with estimated wire loads.
* Rows share a wordline; columns share a bitline pair. Until the array is drawn, each line carries
* an estimated wire capacitance, split in halves at its two ends:
*   bitline: 16 cells x ~2 um pitch on Metal2 at ~0.19 fF/um, with fringe -> 6 fF (3 fF + 3 fF);
*   wordline: 16 cells x ~2.6 um pitch on Metal1/Metal3 -> 8 fF (4 fF + 4 fF).
* The cells' own junction and gate loads come from the devices themselves.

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
* wordline wire, far and near end
cwln wl vss 4f
cwlf wl vss 4f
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
* bitline wires: 3 fF at the precharge end (n) and 3 fF at the far end (f)
cbln0 bl0 vss 3f
cblf0 bl0 vss 3f
cbrn0 br0 vss 3f
cbrf0 br0 vss 3f
cbln1 bl1 vss 3f
cblf1 bl1 vss 3f
cbrn1 br1 vss 3f
cbrf1 br1 vss 3f
cbln2 bl2 vss 3f
cblf2 bl2 vss 3f
cbrn2 br2 vss 3f
cbrf2 br2 vss 3f
cbln3 bl3 vss 3f
cblf3 bl3 vss 3f
cbrn3 br3 vss 3f
cbrf3 br3 vss 3f
cbln4 bl4 vss 3f
cblf4 bl4 vss 3f
cbrn4 br4 vss 3f
cbrf4 br4 vss 3f
cbln5 bl5 vss 3f
cblf5 bl5 vss 3f
cbrn5 br5 vss 3f
cbrf5 br5 vss 3f
cbln6 bl6 vss 3f
cblf6 bl6 vss 3f
cbrn6 br6 vss 3f
cbrf6 br6 vss 3f
cbln7 bl7 vss 3f
cblf7 bl7 vss 3f
cbrn7 br7 vss 3f
cbrf7 br7 vss 3f
cbln8 bl8 vss 3f
cblf8 bl8 vss 3f
cbrn8 br8 vss 3f
cbrf8 br8 vss 3f
cbln9 bl9 vss 3f
cblf9 bl9 vss 3f
cbrn9 br9 vss 3f
cbrf9 br9 vss 3f
cbln10 bl10 vss 3f
cblf10 bl10 vss 3f
cbrn10 br10 vss 3f
cbrf10 br10 vss 3f
cbln11 bl11 vss 3f
cblf11 bl11 vss 3f
cbrn11 br11 vss 3f
cbrf11 br11 vss 3f
cbln12 bl12 vss 3f
cblf12 bl12 vss 3f
cbrn12 br12 vss 3f
cbrf12 br12 vss 3f
cbln13 bl13 vss 3f
cblf13 bl13 vss 3f
cbrn13 br13 vss 3f
cbrf13 br13 vss 3f
cbln14 bl14 vss 3f
cblf14 bl14 vss 3f
cbrn14 br14 vss 3f
cbrf14 br14 vss 3f
cbln15 bl15 vss 3f
cblf15 bl15 vss 3f
cbrn15 br15 vss 3f
cbrf15 br15 vss 3f
.ends mystram_array
