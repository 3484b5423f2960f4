mystram_ctrl input hold: every input changes 0.4 tick before its edge and 0.2 tick after it
* A design bench of the logic alone. Run it with the duty given, e.g.
*   signoff sim signoff/mystram.toml ctrl_hold --corner ss_cold --at duty=0.35
* Two accesses after reset: a write of a = 0101, d = 5555h at edge 4, then a read of a = 1010 at
* edge 12 with MODE 0 and SDN 0 (strobe at tick 2). Each input is set 0.4 tick before its edge and
* changed 0.2 tick after it to what would show a late capture: CS and WE low and A, D flipped after
* the write; after the read A flipped, WE and the even d bits high, and MODE 1 with SDL 4 (strobe
* at tick 6). CLK comes through an sg13g2_inv_2 and the macro's sg13g2_buf_1, the inputs through
* sg13g2_inv_2 drivers, and the outputs carry the macro's loads, as in ctrl_check.
* Prints hold_errors (must be 0): ra and wd sampled in tick 1 and tick 5 of each access, one wen
* pulse, and each strobe edge in its tick.

.param tper = {vdd > 1 ? 2.5n : 25n}
.param tr = {tper/25}
.func et(k) {(k+1)*tper}
.func set(k) {et(k)-0.4*tper}
.func hld(k) {et(k)+0.2*tper}

vdut vdd 0 {vdd}
vbench vbench 0 {vdd}
vck clk_b 0 pulse({vdd} 0 {tper-tr/2} {tr} {tr} {duty*tper-tr} {tper})
xdck clkp clk_b vbench 0 sg13g2_inv_2
xclkbuf clk clkp vdd 0 sg13g2_buf_1

* driver inputs, the complements of the pins
vrstn rstn_b 0 pwl(0 {vdd} {et(1)+tper/4} {vdd} {et(1)+tper/4+tr} 0)
vcs cs_b 0 pwl(0 {vdd} {set(4)} {vdd} {set(4)+tr} 0 {hld(4)} 0 {hld(4)+tr} {vdd}
+ {set(12)} {vdd} {set(12)+tr} 0 {hld(12)} 0 {hld(12)+tr} {vdd})
vwe we_b 0 pwl(0 {vdd} {set(4)} {vdd} {set(4)+tr} 0 {hld(4)} 0 {hld(4)+tr} {vdd}
+ {hld(12)} {vdd} {hld(12)+tr} 0)
* a0, a2 and the even d bits: 1 for the write, 0 after it, 1 again after the read's edge
veven even_b 0 pwl(0 {vdd} {set(4)} {vdd} {set(4)+tr} 0 {hld(4)} 0 {hld(4)+tr} {vdd}
+ {hld(12)} {vdd} {hld(12)+tr} 0)
* a1, a3 and the odd d bits: 0 for the write, 1 after it, 0 after the read's edge
vodd odd_b 0 pwl(0 {vdd} {hld(4)} {vdd} {hld(4)+tr} 0 {hld(12)} 0 {hld(12)+tr} {vdd})
* mode and sdl2: low for the read, high after its edge
vlate late_b 0 pwl(0 {vdd} {hld(12)} {vdd} {hld(12)+tr} 0)

xdrstn rstn rstn_b vbench 0 sg13g2_inv_2
xdcs cs cs_b vbench 0 sg13g2_inv_2
xdwe we we_b vbench 0 sg13g2_inv_2
xdeven even even_b vbench 0 sg13g2_inv_2
xdodd odd odd_b vbench 0 sg13g2_inv_2
xdlate late late_b vbench 0 sg13g2_inv_2
xdlo lo vbench vbench 0 sg13g2_inv_2

xctrl clk rstn cs we even odd even odd
+ even odd even odd even odd even odd even odd even odd even odd even odd
+ late lo lo lo lo lo late
+ ra0 ra1 ra2 ra3 wlen pre_n wen
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 sae vdd 0 mystram_ctrl

* loads of the macro, as in ctrl_check
cra0 ra0 0 4f
cra1 ra1 0 4f
cra2 ra2 0 4f
cra3 ra3 0 4f
cwlen wlen 0 3f
cpre pre_n 0 48f
cwen wen 0 24f
csae sae 0 48f
cwd0 wd0 0 1.5f
cwd1 wd1 0 1.5f

.options method=gear reltol=1e-4
.tran {tper/125} {et(21)} 0 {tper/50}

.control
save clk pre_n wlen sae wen ra0 ra1 ra2 ra3 wd0 wd1
run
let vv = v(vdd)[0]
let tper = 25e-9 - 22.5e-9*(vv gt 1)
let vh = vv/2
let hold_errors = 0

* ra and wd in ticks 1 and 5 of each access
foreach k 5.25 9.25
  let ts = ($k + 1)*tper
  foreach s ra0 ra2 wd0
    unlet s_v
    let s_v = -1
    meas tran s_v find v($s) at=$&ts
    let hold_errors = hold_errors + (s_v lt vh)
  end
  foreach s ra1 ra3 wd1
    unlet s_v
    let s_v = -1
    meas tran s_v find v($s) at=$&ts
    let hold_errors = hold_errors + (s_v gt vh) + (s_v lt -0.1*vv)
  end
end
foreach k 13.25 17.25
  let ts = ($k + 1)*tper
  foreach s ra1 ra3 wd0
    unlet s_v
    let s_v = -1
    meas tran s_v find v($s) at=$&ts
    let hold_errors = hold_errors + (s_v lt vh)
  end
  foreach s ra0 ra2 wd1
    unlet s_v
    let s_v = -1
    meas tran s_v find v($s) at=$&ts
    let hold_errors = hold_errors + (s_v gt vh) + (s_v lt -0.1*vv)
  end
end

* strobe edges, each in the tick after its clk edge
unlet t
let t = -1
meas tran t when v(wen)=$&vh rise=1
let x = (t - 6*tper)/tper
let hold_errors = hold_errors + (x le 0) + (x ge 1)
unlet t
let t = -1
meas tran t when v(wen)=$&vh fall=1
let x = (t - 10*tper)/tper
let hold_errors = hold_errors + (x le 0) + (x ge 1)
unlet t
let t = -1
meas tran t when v(pre_n)=$&vh rise=1
let x = (t - 5*tper)/tper
let hold_errors = hold_errors + (x le 0) + (x ge 1)
unlet t
let t = -1
meas tran t when v(pre_n)=$&vh fall=1
let x = (t - 12*tper)/tper
let hold_errors = hold_errors + (x le 0) + (x ge 1)
unlet t
let t = -1
meas tran t when v(pre_n)=$&vh rise=2
let x = (t - 13*tper)/tper
let hold_errors = hold_errors + (x le 0) + (x ge 1)
unlet t
let t = -1
meas tran t when v(pre_n)=$&vh fall=2
let x = (t - 20*tper)/tper
let hold_errors = hold_errors + (x le 0) + (x ge 1)
unlet t
let t = -1
meas tran t when v(wlen)=$&vh rise=1
let x = (t - 6*tper)/tper
let hold_errors = hold_errors + (x le 0) + (x ge 1)
unlet t
let t = -1
meas tran t when v(wlen)=$&vh fall=1
let x = (t - 10*tper)/tper
let hold_errors = hold_errors + (x le 0) + (x ge 1)
unlet t
let t = -1
meas tran t when v(wlen)=$&vh rise=2
let x = (t - 14*tper)/tper
let hold_errors = hold_errors + (x le 0) + (x ge 1)
unlet t
let t = -1
meas tran t when v(wlen)=$&vh fall=2
let x = (t - 15*tper)/tper
let hold_errors = hold_errors + (x le 0) + (x ge 1)
unlet t
let t = -1
meas tran t when v(sae)=$&vh rise=1
let x = (t - 15*tper)/tper
let hold_errors = hold_errors + (x le 0) + (x ge 1)
unlet t
let t = -1
meas tran t when v(sae)=$&vh fall=1
let x = (t - 20*tper)/tper
let hold_errors = hold_errors + (x le 0) + (x ge 1)

* one wen pulse and one sae pulse in all
let n = length(time)
let b = v(wen) gt vh
let dd = b[1,n-1] - b[0,n-2]
let wen_pulses = mean(dd gt 0)*(n-1)
let b = v(sae) gt vh
let dd = b[1,n-1] - b[0,n-2]
let sae_pulses = mean(dd gt 0)*(n-1)
let wen_pulses = floor(wen_pulses + 0.5)
let sae_pulses = floor(sae_pulses + 0.5)
let hold_errors = hold_errors + abs(wen_pulses - 1) + abs(sae_pulses - 1)
print hold_errors wen_pulses sae_pulses
.endc
.end
