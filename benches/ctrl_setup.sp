mystram_ctrl set-up: one write right after reset, inputs a set-up time su before the CLK edge
* A design bench for the input set-up and the CLK duty cycle (notes/failures.md items 19 and 20).
* Run it with both parameters given, e.g.
*   signoff sim signoff/mystram.toml ctrl_setup --corner ss_cold --at su=0.2,duty=0.5
* su: ticks between the inputs' change (CS, WE, A, D, at the drivers' inputs) and the CLK edge
* that samples them; duty: the share of a tick that CLK is high. One tick is 2.5 ns above 1 V and
* 25 ns below. CLK comes through an sg13g2_inv_2 and the macro's sg13g2_buf_1, the inputs through
* sg13g2_inv_2 drivers, as in the pattern benches. RSTN rises a quarter tick after edge 1; the write
* (a = 0101, d = 5555h) samples at edge 4. Prints whether the write was taken (wen pulse, wd0 and the
* held we and a0 at tick 3 of the access) and the peak of the d latches' enable before tick 1.
* write_ok = 1 when all four are right.

.param tper = {vdd > 1 ? 2.5n : 25n}
.param tr = {tper/25}
.func et(k) {(k+1)*tper}

vdut vdd 0 {vdd}
vbench vbench 0 {vdd}
vck clk_b 0 pulse({vdd} 0 {tper-tr} {tr} {tr} {duty*tper-tr} {tper})
xdck clkp clk_b vbench 0 sg13g2_inv_2
xclkbuf clk clkp vdd 0 sg13g2_buf_1
* driver inputs are the complements of the pins
vrstn rstn_b 0 pwl(0 {vdd} {et(1)+tper/4} {vdd} {et(1)+tper/4+tr} 0)
vcs cs_b 0 pwl(0 {vdd} {et(4)-su*tper} {vdd} {et(4)-su*tper+tr} 0 {et(12)-su*tper} 0 {et(12)-su*tper+tr} {vdd})
vin in_b 0 pwl(0 {vdd} {et(4)-su*tper} {vdd} {et(4)-su*tper+tr} 0)
xdrstn rstn rstn_b vbench 0 sg13g2_inv_2
xdcs cs cs_b vbench 0 sg13g2_inv_2
xdin hi in_b vbench 0 sg13g2_inv_2
* pins held low: a driver with its input high
xdlo lo vbench vbench 0 sg13g2_inv_2
* we, a0, a2, the even d bits and every pin of the write rise together with cs
xctrl clk rstn cs hi hi lo hi lo
+ hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo
+ lo lo lo lo lo lo lo
+ ra0 ra1 ra2 ra3 wlen pre_n wen
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 sae vdd 0 mystram_ctrl
* the macro's loads, as in ctrl_check
cpre pre_n 0 48f
cwen wen 0 24f
csae sae 0 48f
cwlen wlen 0 3f
cra0 ra0 0 4f
cra1 ra1 0 4f
cwd0 wd0 0 1.5f

.options method=gear reltol=1e-4
.tran {tper/125} {et(13)} 0 {tper/50}

.control
save vdd wen wd0 ra0 xctrl.ld_q4 xctrl.ldw_en
run
let vv = v(vdd)[0]
let tper = 25e-9 - 22.5e-9*(vv gt 1)
let ta = 5.2*tper
let tb = 12*tper
let tc = 8*tper
let td = 4*tper
let te = 5.44*tper
let wen_hi = -1
let wd0_v = -1
let we_v = -1
let ra0_v = -1
let ldw_peak = -1
meas tran wen_hi max v(wen) from=$&ta to=$&tb
meas tran wd0_v find v(wd0) at=$&tc
meas tran we_v find v(xctrl.ld_q4) at=$&tc
meas tran ra0_v find v(ra0) at=$&tc
meas tran ldw_peak max v(xctrl.ldw_en) from=$&td to=$&te
let write_ok = (wen_hi gt 0.8*vv) and (wd0_v gt 0.8*vv) and (we_v gt 0.8*vv) and (ra0_v gt 0.8*vv)
let ldw_peak_v = ldw_peak
echo "write_ok = $&write_ok"
echo "ldw_peak_v = $&ldw_peak_v"
.endc
.end
