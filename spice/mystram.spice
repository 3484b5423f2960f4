* mystram: 256-bit (16 words x 16 bits) Schmitt-trigger SRAM macro, top level.
* Wiring only, and the CLK input buffer. Supplies: VDD (periphery and logic), VDDA (array), VSS.
* Includes the levels below when used from a deck: st_cell, mystram_array, mystram_dec,
* mystram_pre, mystram_wd, mystram_sa and the synthesised build/ctrl/mystram_ctrl.spice.

* One column's periphery: precharge and equaliser, write driver, sense amplifier with latch and buffer.
.subckt mystram_col pre_n wen sae d bl br q vdd vss
xpre pre_n bl br vdd mystram_pre
xwd  wen d bl br vss vdd mystram_wd
xsa  sae bl br q vdd vss mystram_sa
.ends mystram_col

.subckt mystram
+ VDD VDDA VSS CLK RSTN CS WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ MODE SDN0 SDN1 SDN2 SDL0 SDL1 SDL2
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
* CLK input buffer: the pin sees one small gate (1.4 um of gate); the buffer drives the logic's
* clock gates (about 10 kit-cell inputs); the smallest kit buffer, for the read energy
xclkbuf clki CLK VDD VSS sg13g2_buf_1
xctrl clki RSTN CS WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ MODE SDN0 SDN1 SDN2 SDL0 SDL1 SDL2
+ ra0 ra1 ra2 ra3 wlen pre_n wen
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ sae VDD VSS mystram_ctrl
xdec ra0 ra1 ra2 ra3 wlen
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ VDD VSS mystram_dec
xarr
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ br0 br1 br2 br3 br4 br5 br6 br7 br8 br9 br10 br11 br12 br13 br14 br15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ VDDA VSS mystram_array
xcol0 pre_n wen sae wd0 bl0 br0 Q0 VDD VSS mystram_col
xcol1 pre_n wen sae wd1 bl1 br1 Q1 VDD VSS mystram_col
xcol2 pre_n wen sae wd2 bl2 br2 Q2 VDD VSS mystram_col
xcol3 pre_n wen sae wd3 bl3 br3 Q3 VDD VSS mystram_col
xcol4 pre_n wen sae wd4 bl4 br4 Q4 VDD VSS mystram_col
xcol5 pre_n wen sae wd5 bl5 br5 Q5 VDD VSS mystram_col
xcol6 pre_n wen sae wd6 bl6 br6 Q6 VDD VSS mystram_col
xcol7 pre_n wen sae wd7 bl7 br7 Q7 VDD VSS mystram_col
xcol8 pre_n wen sae wd8 bl8 br8 Q8 VDD VSS mystram_col
xcol9 pre_n wen sae wd9 bl9 br9 Q9 VDD VSS mystram_col
xcol10 pre_n wen sae wd10 bl10 br10 Q10 VDD VSS mystram_col
xcol11 pre_n wen sae wd11 bl11 br11 Q11 VDD VSS mystram_col
xcol12 pre_n wen sae wd12 bl12 br12 Q12 VDD VSS mystram_col
xcol13 pre_n wen sae wd13 bl13 br13 Q13 VDD VSS mystram_col
xcol14 pre_n wen sae wd14 bl14 br14 Q14 VDD VSS mystram_col
xcol15 pre_n wen sae wd15 bl15 br15 Q15 VDD VSS mystram_col

* Top-level wire loads
* Estimated from the floorplan until the periphery is drawn: the array top right, the 16 column
* peripheries below it at the cell's 5.49 um pitch, the decoder left of the array, and the logic in
* the lower left corner between the decoder and column 0, with CLK beside it. Each net is a
* minimum-width (0.20 um) Metal3 line. Isolated, it carries 92 aF/um (12.0 aF/um2 of area and
* 44.8 aF/um on each edge, CPERSQDIST and EDGECAPACITANCE of Metal3 in the kit's sg13g2_tech.lef).
* A neighbour adds 37.68 / (s - 0.045) aF/um at a spacing of s um (Metal3's sidewall figure in the
* kit's Magic extraction rules), 193 aF/um at 0.24 um, about what the drawn bitline shows.

* pre_n, sae and wen cross the 16 columns (88 um) at 1.0 um from their neighbours on both sides:
* 92 + 2 x 39.5 = 171 aF/um, 15.0 fF each
cw_pre_n pre_n VSS 15.0f
cw_sae sae VSS 15.0f
cw_wen wen VSS 15.0f

* wd[i] runs from the logic's right edge to the middle of column i, (i + 0.5) x 5.49 um, as a bus
* at 0.24 um spacing: 190 aF/um, the drawn bitline's figure
cw_wd0 wd0 VSS 0.52f
cw_wd1 wd1 VSS 1.56f
cw_wd2 wd2 VSS 2.61f
cw_wd3 wd3 VSS 3.65f
cw_wd4 wd4 VSS 4.69f
cw_wd5 wd5 VSS 5.74f
cw_wd6 wd6 VSS 6.78f
cw_wd7 wd7 VSS 7.82f
cw_wd8 wd8 VSS 8.87f
cw_wd9 wd9 VSS 9.91f
cw_wd10 wd10 VSS 10.95f
cw_wd11 wd11 VSS 12.00f
cw_wd12 wd12 VSS 13.04f
cw_wd13 wd13 VSS 14.08f
cw_wd14 wd14 VSS 15.12f
cw_wd15 wd15 VSS 16.17f

* wlen and the clock stay within the corner (20 um or less), isolated: 1.8 fF each; ra[3:0] run
* the same 20 um as a bus at 0.24 um spacing: 190 aF/um, 3.8 fF each
cw_clki clki VSS 1.8f
cw_wlen wlen VSS 1.8f
cw_ra0 ra0 VSS 3.8f
cw_ra1 ra1 VSS 3.8f
cw_ra2 ra2 VSS 3.8f
cw_ra3 ra3 VSS 3.8f
.ends mystram
