* mystram_ctrl check: strobe ticks of reads and writes, reset state, every address and data
* pin told apart, energy per access. The body of benches ctrl_check (CLK duty 50 %),
* ctrl_duty_lo and ctrl_duty_hi, which set .param duty (the share of a tick that CLK is high)
* and include this file.
* The synthesised control logic (build/ctrl/mystram_ctrl.spice, kit cell transistors) runs nine
* accesses from {vdd}: one tick is 2.5 ns at 1.2 V (nominal mode) and 25 ns below 1 V (low-voltage
* mode). Inputs come from PWL through sg13g2_inv_2 drivers on their own supplies (clk alone on
* vbck), with edges of tick/25, and change 0.4 tick before the CLK edge that samples them, so
* each is held 0.6 tick after the edge before, as in the macro benches. At 35 % duty and ss_cold
* a 0.5-tick hold of CS lost the last access at the default reltol (notes/failures.md, item 44).
* Outputs carry the macro's loads.
*   tick  4 read,  a = 5,  mode 0, sdn 0 (sdl 3)   -> end tick E = 2 ; mode/sdn/sdl change at tick 5.6
*   tick 12 read,  a = 10, mode 1, sdl 4 (sdn 1)   -> E = 6          ; back to back, cs held high
*   tick 20 read,  a = 5,  mode 0, sdn 4 (sdl 0)   -> E = 6
*   tick 28 read,  a = 10, mode 1, sdl 0 (sdn 4)   -> E = 2
*   ticks 36..43 idle (cs low, inputs steady): idle energy
*   tick 46 write a = 3,  d = 5555h                -> wen, wlen ticks 1..5
*   tick 54 write a = 12, d = CCCCh
*   tick 62 read,  a = 6,  mode 0, sdn 0           -> E = 2
*   tick 70 write a = 9,  d = F0F0h
*   tick 78 write a = 0,  d = FF00h
* Every a and d pin has its own driver. Over the nine addresses each ra bit has its own sequence
* of values, and over the four words each wd bit has its own, so a swap of any two ra or wd nets,
* or of two a or d pins, changes a sampled value.
* Each strobe edge must fall in the tick after its clk edge; every strobe must cross 20 % and
* 80 % of vdd exactly as often as it should (a glitch adds crossings); ra, wd and the reset state
* are sampled. Prints strobe_errors, glitches, value_errors (all must be 0), clk-to-strobe delays,
* and the logic's vdd energy: e_ctrl_read_pj (mean of the frames of ticks 12..20 and 20..28,
* each holding one load of the next access), e_ctrl_write_pj (46..54), e_ctrl_idle_pj (36..44),
* and e_clkpin_read_pj, what the clk driver puts into the clk pin in a read frame (not counted).
* Every measure starts from a sentinel (unlet), so a failed one cannot keep a value of an
* earlier run.

.param tper = {vdd > 1 ? 2.5n : 25n}
.param tr = {tper/25}
.func tk(m) {(m+1)*tper}

* supplies: the logic, the input drivers, the clk driver
vdut vdd 0 {vdd}
vbench vbench 0 {vdd}
vbck vbck 0 {vdd}

* clk: rising edge of tick m at tk(m), high for duty x tper
vck clk_b 0 pulse({vdd} 0 {tper-tr/2} {tr} {tr} {duty*tper-tr} {tper})
xdck clk clk_b vbck 0 sg13g2_inv_2

* input drivers (each PWL is the inverse of its pin)
vrstn rstn_b 0 pwl(0 {vdd} {tk(2.6)} {vdd} {tk(2.6)+tr} 0)
vcs cs_b 0 pwl(0 {vdd} {tk(3.6)} {vdd} {tk(3.6)+tr} 0 {tk(29.6)} 0 {tk(29.6)+tr} {vdd}
+ {tk(45.6)} {vdd} {tk(45.6)+tr} 0 {tk(78.6)} 0 {tk(78.6)+tr} {vdd})
vwe we_b 0 pwl(0 {vdd} {tk(29.6)} {vdd} {tk(29.6)+tr} 0 {tk(55.6)} 0 {tk(55.6)+tr} {vdd}
+ {tk(69.6)} {vdd} {tk(69.6)+tr} 0)
va0 a0_b 0 pwl(0 0 {tk(5.6)} 0 {tk(5.6)+tr} {vdd} {tk(13.6)} {vdd} {tk(13.6)+tr} 0
+ {tk(21.6)} 0 {tk(21.6)+tr} {vdd} {tk(29.6)} {vdd} {tk(29.6)+tr} 0
+ {tk(47.6)} 0 {tk(47.6)+tr} {vdd} {tk(63.6)} {vdd} {tk(63.6)+tr} 0
+ {tk(71.6)} 0 {tk(71.6)+tr} {vdd})
va1 a1_b 0 pwl(0 {vdd} {tk(5.6)} {vdd} {tk(5.6)+tr} 0 {tk(13.6)} 0 {tk(13.6)+tr} {vdd}
+ {tk(21.6)} {vdd} {tk(21.6)+tr} 0 {tk(47.6)} 0 {tk(47.6)+tr} {vdd}
+ {tk(55.6)} {vdd} {tk(55.6)+tr} 0 {tk(63.6)} 0 {tk(63.6)+tr} {vdd})
va2 a2_b 0 pwl(0 0 {tk(5.6)} 0 {tk(5.6)+tr} {vdd} {tk(13.6)} {vdd} {tk(13.6)+tr} 0
+ {tk(21.6)} 0 {tk(21.6)+tr} {vdd} {tk(47.6)} {vdd} {tk(47.6)+tr} 0
+ {tk(63.6)} 0 {tk(63.6)+tr} {vdd})
va3 a3_b 0 pwl(0 {vdd} {tk(5.6)} {vdd} {tk(5.6)+tr} 0 {tk(13.6)} 0 {tk(13.6)+tr} {vdd}
+ {tk(21.6)} {vdd} {tk(21.6)+tr} 0 {tk(29.6)} 0 {tk(29.6)+tr} {vdd}
+ {tk(47.6)} {vdd} {tk(47.6)+tr} 0 {tk(55.6)} 0 {tk(55.6)+tr} {vdd}
+ {tk(63.6)} {vdd} {tk(63.6)+tr} 0 {tk(71.6)} 0 {tk(71.6)+tr} {vdd})
vd0 d0_b 0 pwl(0 {vdd} {tk(29.6)} {vdd} {tk(29.6)+tr} 0 {tk(47.6)} 0 {tk(47.6)+tr} {vdd})
vd1 d1_b 0 pwl(0 {vdd})
vd2 d2_b 0 pwl(0 {vdd} {tk(29.6)} {vdd} {tk(29.6)+tr} 0 {tk(63.6)} 0 {tk(63.6)+tr} {vdd})
vd3 d3_b 0 pwl(0 {vdd} {tk(47.6)} {vdd} {tk(47.6)+tr} 0 {tk(63.6)} 0 {tk(63.6)+tr} {vdd})
vd4 d4_b 0 pwl(0 {vdd} {tk(29.6)} {vdd} {tk(29.6)+tr} 0 {tk(47.6)} 0 {tk(47.6)+tr} {vdd}
+ {tk(63.6)} {vdd} {tk(63.6)+tr} 0 {tk(71.6)} 0 {tk(71.6)+tr} {vdd})
vd5 d5_b 0 pwl(0 {vdd} {tk(63.6)} {vdd} {tk(63.6)+tr} 0 {tk(71.6)} 0 {tk(71.6)+tr} {vdd})
vd6 d6_b 0 pwl(0 {vdd} {tk(29.6)} {vdd} {tk(29.6)+tr} 0 {tk(71.6)} 0 {tk(71.6)+tr} {vdd})
vd7 d7_b 0 pwl(0 {vdd} {tk(47.6)} {vdd} {tk(47.6)+tr} 0 {tk(71.6)} 0 {tk(71.6)+tr} {vdd})
vd8 d8_b 0 pwl(0 {vdd} {tk(29.6)} {vdd} {tk(29.6)+tr} 0 {tk(47.6)} 0 {tk(47.6)+tr} {vdd}
+ {tk(71.6)} {vdd} {tk(71.6)+tr} 0)
vd9 d9_b 0 pwl(0 {vdd} {tk(71.6)} {vdd} {tk(71.6)+tr} 0)
vd10 d10_b 0 pwl(0 {vdd} {tk(29.6)} {vdd} {tk(29.6)+tr} 0 {tk(63.6)} 0 {tk(63.6)+tr} {vdd}
+ {tk(71.6)} {vdd} {tk(71.6)+tr} 0)
vd11 d11_b 0 pwl(0 {vdd} {tk(47.6)} {vdd} {tk(47.6)+tr} 0 {tk(63.6)} 0 {tk(63.6)+tr} {vdd}
+ {tk(71.6)} {vdd} {tk(71.6)+tr} 0)
vd12 d12_b 0 pwl(0 {vdd} {tk(29.6)} {vdd} {tk(29.6)+tr} 0 {tk(47.6)} 0 {tk(47.6)+tr} {vdd}
+ {tk(63.6)} {vdd} {tk(63.6)+tr} 0)
vd13 d13_b 0 pwl(0 {vdd} {tk(63.6)} {vdd} {tk(63.6)+tr} 0)
vd14 d14_b 0 pwl(0 {vdd} {tk(29.6)} {vdd} {tk(29.6)+tr} 0)
vd15 d15_b 0 pwl(0 {vdd} {tk(47.6)} {vdd} {tk(47.6)+tr} 0)
vmode mode_b 0 pwl(0 {vdd} {tk(5.6)} {vdd} {tk(5.6)+tr} 0 {tk(13.6)} 0 {tk(13.6)+tr} {vdd}
+ {tk(21.6)} {vdd} {tk(21.6)+tr} 0 {tk(29.6)} 0 {tk(29.6)+tr} {vdd})
* sdn = 0, 1, 4, 4, 0 ; sdl = 3, 4, 0
vsdn0 sdn0_b 0 pwl(0 {vdd} {tk(5.6)} {vdd} {tk(5.6)+tr} 0 {tk(13.6)} 0 {tk(13.6)+tr} {vdd})
vsdn2 sdn2_b 0 pwl(0 {vdd} {tk(13.6)} {vdd} {tk(13.6)+tr} 0 {tk(29.6)} 0 {tk(29.6)+tr} {vdd})
vsdl01 sdl01_b 0 pwl(0 0 {tk(5.6)} 0 {tk(5.6)+tr} {vdd})
vsdl2 sdl2_b 0 pwl(0 {vdd} {tk(5.6)} {vdd} {tk(5.6)+tr} 0 {tk(13.6)} 0 {tk(13.6)+tr} {vdd})

xdrstn rstn rstn_b vbench 0 sg13g2_inv_2
xdcs cs cs_b vbench 0 sg13g2_inv_2
xdwe we we_b vbench 0 sg13g2_inv_2
xda0 a0 a0_b vbench 0 sg13g2_inv_2
xda1 a1 a1_b vbench 0 sg13g2_inv_2
xda2 a2 a2_b vbench 0 sg13g2_inv_2
xda3 a3 a3_b vbench 0 sg13g2_inv_2
xdd0 d0 d0_b vbench 0 sg13g2_inv_2
xdd1 d1 d1_b vbench 0 sg13g2_inv_2
xdd2 d2 d2_b vbench 0 sg13g2_inv_2
xdd3 d3 d3_b vbench 0 sg13g2_inv_2
xdd4 d4 d4_b vbench 0 sg13g2_inv_2
xdd5 d5 d5_b vbench 0 sg13g2_inv_2
xdd6 d6 d6_b vbench 0 sg13g2_inv_2
xdd7 d7 d7_b vbench 0 sg13g2_inv_2
xdd8 d8 d8_b vbench 0 sg13g2_inv_2
xdd9 d9 d9_b vbench 0 sg13g2_inv_2
xdd10 d10 d10_b vbench 0 sg13g2_inv_2
xdd11 d11 d11_b vbench 0 sg13g2_inv_2
xdd12 d12 d12_b vbench 0 sg13g2_inv_2
xdd13 d13 d13_b vbench 0 sg13g2_inv_2
xdd14 d14 d14_b vbench 0 sg13g2_inv_2
xdd15 d15 d15_b vbench 0 sg13g2_inv_2
xdmode mode mode_b vbench 0 sg13g2_inv_2
xdsdn0 sdn0 sdn0_b vbench 0 sg13g2_inv_2
xdsdn2 sdn2 sdn2_b vbench 0 sg13g2_inv_2
xdsdl01 sdl01 sdl01_b vbench 0 sg13g2_inv_2
xdsdl2 sdl2 sdl2_b vbench 0 sg13g2_inv_2
* sdn1 stays low: a driver with its input high
xdlo lo vbench vbench 0 sg13g2_inv_2

xctrl clk rstn cs we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ mode sdn0 lo sdn2 sdl01 sdl01 sdl2
+ ra0 ra1 ra2 ra3 wlen pre_n wen
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 sae vdd 0 mystram_ctrl

* loads of the macro: ra -> two predecoder NAND2 inputs and wire; wlen -> the decoder's wlen
* inverter; pre_n -> 16 precharge units (3 PMOS gates each); wen -> 16 write-driver gate
* pairs; sae -> 16 StrongARM tail gates; wd -> one write-driver data input each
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
cwd2 wd2 0 1.5f
cwd3 wd3 0 1.5f
cwd4 wd4 0 1.5f
cwd5 wd5 0 1.5f
cwd6 wd6 0 1.5f
cwd7 wd7 0 1.5f
cwd8 wd8 0 1.5f
cwd9 wd9 0 1.5f
cwd10 wd10 0 1.5f
cwd11 wd11 0 1.5f
cwd12 wd12 0 1.5f
cwd13 wd13 0 1.5f
cwd14 wd14 0 1.5f
cwd15 wd15 0 1.5f

.options method=gear reltol=1e-4
.tran {tper/50} {tk(87)} 0 {tper/25}

.control
save v(vdd) v(clk) v(pre_n) v(wlen) v(sae) v(wen) v(ra0) v(ra1) v(ra2) v(ra3)
+ v(wd0) v(wd1) v(wd2) v(wd3) v(wd4) v(wd5) v(wd6) v(wd7) v(wd8) v(wd9) v(wd10) v(wd11)
+ v(wd12) v(wd13) v(wd14) v(wd15) i(vdut) i(vbck)
run
let vv = v(vdd)[0]
let tper = 25e-9 - 22.5e-9*(vv gt 1)
let vh = vv/2
compose pw values 1 2 4 8 16 32 64 128 256 512 1024 2048 4096 8192 16384 32768

* ---- each strobe edge in the tick after its clk edge ----
let strobe_errors = 0
compose e_pr values 4 12 20 28 46 54 62 70 78
compose e_pf values 11 19 27 35 53 61 69 77 85
compose e_wr values 5 13 21 29 47 55 63 71 79
compose e_wf values 6 18 26 30 51 59 64 75 83
compose e_sr values 6 18 26 30 64
compose e_sf values 11 19 27 35 69
compose e_er values 47 55 71 79
compose e_ef values 51 59 75 83
let i = 0
foreach k 1 2 3 4 5 6 7 8 9
  unlet t
  let t = -1
  meas tran t when v(pre_n)=$&vh rise=$k
  let x = (t - (e_pr[i]+1)*tper)/tper
  let strobe_errors = strobe_errors + (x le 0) + (x ge 1)
  unlet t
  let t = -1
  meas tran t when v(pre_n)=$&vh fall=$k
  let x = (t - (e_pf[i]+1)*tper)/tper
  let strobe_errors = strobe_errors + (x le 0) + (x ge 1)
  unlet t
  let t = -1
  meas tran t when v(wlen)=$&vh rise=$k
  let x = (t - (e_wr[i]+1)*tper)/tper
  let strobe_errors = strobe_errors + (x le 0) + (x ge 1)
  unlet t
  let t = -1
  meas tran t when v(wlen)=$&vh fall=$k
  let x = (t - (e_wf[i]+1)*tper)/tper
  let strobe_errors = strobe_errors + (x le 0) + (x ge 1)
  let i = i + 1
end
let i = 0
foreach k 1 2 3 4 5
  unlet t
  let t = -1
  meas tran t when v(sae)=$&vh rise=$k
  let x = (t - (e_sr[i]+1)*tper)/tper
  let strobe_errors = strobe_errors + (x le 0) + (x ge 1)
  unlet t
  let t = -1
  meas tran t when v(sae)=$&vh fall=$k
  let x = (t - (e_sf[i]+1)*tper)/tper
  let strobe_errors = strobe_errors + (x le 0) + (x ge 1)
  let i = i + 1
end
let i = 0
foreach k 1 2 3 4
  unlet t
  let t = -1
  meas tran t when v(wen)=$&vh rise=$k
  let x = (t - (e_er[i]+1)*tper)/tper
  let strobe_errors = strobe_errors + (x le 0) + (x ge 1)
  unlet t
  let t = -1
  meas tran t when v(wen)=$&vh fall=$k
  let x = (t - (e_ef[i]+1)*tper)/tper
  let strobe_errors = strobe_errors + (x le 0) + (x ge 1)
  let i = i + 1
end

* ---- clk edge (at vdd/2 on the pin) to strobe delays, first read (tick 4) and first write ----
meas tran tc4 when v(clk)=$&vh rise=5
meas tran tc5 when v(clk)=$&vh rise=6
meas tran tc6 when v(clk)=$&vh rise=7
meas tran tc11 when v(clk)=$&vh rise=12
meas tran tc47 when v(clk)=$&vh rise=48
meas tran tp4 when v(pre_n)=$&vh rise=1
meas tran tw5 when v(wlen)=$&vh rise=1
meas tran tw6 when v(wlen)=$&vh fall=1
meas tran ts6 when v(sae)=$&vh rise=1
meas tran tp11 when v(pre_n)=$&vh fall=1
meas tran te47 when v(wen)=$&vh rise=1
let d_pre_n_rise_ns = (tp4 - tc4)*1e9
let d_wlen_rise_ns = (tw5 - tc5)*1e9
let d_wlen_fall_ns = (tw6 - tc6)*1e9
let d_sae_rise_ns = (ts6 - tc6)*1e9
let d_pre_n_fall_ns = (tp11 - tc11)*1e9
let d_wen_rise_ns = (te47 - tc47)*1e9
let vlo = 0.1*vv
let vhi = 0.9*vv
meas tran tsae10 when v(sae)=$&vlo rise=1
meas tran tsae90 when v(sae)=$&vhi rise=1
meas tran tpre10 when v(pre_n)=$&vlo rise=1
meas tran tpre90 when v(pre_n)=$&vhi rise=1
let slew_sae_ns = (tsae90 - tsae10)*1e9
let slew_pre_n_ns = (tpre90 - tpre10)*1e9

* ---- glitches: crossings of 20 % and 80 % of vdd beyond the expected edges ----
let glitches = 0
let n = length(time)
let b = v(pre_n) gt 0.2*vv
let dd = b[1,n-1] - b[0,n-2]
let glitches = glitches + abs(mean(dd gt 0)*(n-1) - 9) + abs(mean(dd lt 0)*(n-1) - 9)
let b = v(pre_n) gt 0.8*vv
let dd = b[1,n-1] - b[0,n-2]
let glitches = glitches + abs(mean(dd gt 0)*(n-1) - 9) + abs(mean(dd lt 0)*(n-1) - 9)
let b = v(wlen) gt 0.2*vv
let dd = b[1,n-1] - b[0,n-2]
let glitches = glitches + abs(mean(dd gt 0)*(n-1) - 9) + abs(mean(dd lt 0)*(n-1) - 9)
let b = v(wlen) gt 0.8*vv
let dd = b[1,n-1] - b[0,n-2]
let glitches = glitches + abs(mean(dd gt 0)*(n-1) - 9) + abs(mean(dd lt 0)*(n-1) - 9)
let b = v(sae) gt 0.2*vv
let dd = b[1,n-1] - b[0,n-2]
let glitches = glitches + abs(mean(dd gt 0)*(n-1) - 5) + abs(mean(dd lt 0)*(n-1) - 5)
let b = v(sae) gt 0.8*vv
let dd = b[1,n-1] - b[0,n-2]
let glitches = glitches + abs(mean(dd gt 0)*(n-1) - 5) + abs(mean(dd lt 0)*(n-1) - 5)
let b = v(wen) gt 0.2*vv
let dd = b[1,n-1] - b[0,n-2]
let glitches = glitches + abs(mean(dd gt 0)*(n-1) - 4) + abs(mean(dd lt 0)*(n-1) - 4)
let b = v(wen) gt 0.8*vv
let dd = b[1,n-1] - b[0,n-2]
let glitches = glitches + abs(mean(dd gt 0)*(n-1) - 4) + abs(mean(dd lt 0)*(n-1) - 4)

* ---- sampled values: reset state at tick 2 (rstn low, clk running), every ra at tick 1 of each
* access, every wd at tick 1 of each write ----
let value_errors = 0
let ts = (2+1)*tper
foreach s pre_n wlen sae wen ra0 ra1 ra2 ra3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
  let s_v = -1
  meas tran s_v find v($s) at=$&ts
  let value_errors = value_errors + (s_v gt vh) + (s_v lt -0.1*vv)
end
compose e_acc values 4 12 20 28 46 54 62 70 78
compose e_a values 5 10 5 10 3 12 6 9 0
let i = 0
while i lt length(e_acc)
  let ts = (e_acc[i] + 1.25 + 1)*tper
  let a = e_a[i]
  foreach b 0 1 2 3
    let bit = floor(a / pw[$b]) - 2 * floor(a / (2 * pw[$b]))
    let s_v = -1
    meas tran s_v find v(ra$b) at=$&ts
    let value_errors = value_errors + ((s_v gt vh) ne bit) + (s_v lt -0.1*vv)
  end
  let i = i + 1
end
compose e_wt values 46 54 70 78
compose e_d values 21845 52428 61680 65280
let i = 0
while i lt length(e_wt)
  let ts = (e_wt[i] + 1.25 + 1)*tper
  let w = e_d[i]
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let bit = floor(w / pw[$b]) - 2 * floor(w / (2 * pw[$b]))
    let s_v = -1
    meas tran s_v find v(wd$b) at=$&ts
    let value_errors = value_errors + ((s_v gt vh) ne bit) + (s_v lt -0.1*vv)
  end
  let i = i + 1
end

* ---- energy from the logic's supply ----
let t1 = 13*tper
let t2 = 21*tper
let t3 = 29*tper
meas tran q_rd1 integ i(vdut) from=$&t1 to=$&t2
meas tran q_rd2 integ i(vdut) from=$&t2 to=$&t3
meas tran q_ck integ i(vbck) from=$&t1 to=$&t3
let t1 = 37*tper
let t2 = 45*tper
meas tran q_idle integ i(vdut) from=$&t1 to=$&t2
let t1 = 47*tper
let t2 = 55*tper
meas tran q_wr integ i(vdut) from=$&t1 to=$&t2
let e_ctrl_read_pj = -(q_rd1 + q_rd2)/2*vv*1e12
let e_ctrl_read_a_pj = -q_rd1*vv*1e12
let e_ctrl_read_b_pj = -q_rd2*vv*1e12
let e_ctrl_write_pj = -q_wr*vv*1e12
let e_ctrl_idle_pj = -q_idle*vv*1e12
let e_clkpin_read_pj = -q_ck/2*vv*1e12

let glitches = floor(glitches + 0.5)
print strobe_errors glitches value_errors
print d_pre_n_rise_ns d_wlen_rise_ns d_wlen_fall_ns d_sae_rise_ns d_pre_n_fall_ns d_wen_rise_ns
print slew_sae_ns slew_pre_n_ns
print e_ctrl_read_pj e_ctrl_read_a_pj e_ctrl_read_b_pj e_ctrl_write_pj e_ctrl_idle_pj e_clkpin_read_pj
.endc
