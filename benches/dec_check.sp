mystram_dec check: every address code selects its own wordline and no other
* mystram_dec from {vdd}, one tick is 2.5 ns above 1 V (nominal mode) and 25 ns below (low-voltage
* mode). The 16 codes are applied in binary order, so every ra input toggles; for each code ra
* settles in tick 0 and wlen is high in tick 1 (as the logic drives them). ra and wlen come from
* PWL through sg13g2_inv_2 drivers on their own supply, with edges of tick/25.
* Loads: each wordline carries 16 cells' AX gate pairs (32 x 0.40/0.13 um, about 16 fF from the
* kit's gate capacitance) and 8 fF of wire, as one 24 fF capacitor; periph_check has row 0 with
* its real access devices.
* A code is wrong when its own wordline stays under 80 % of vdd, or any other wordline passes
* 50 % of vdd, in its 4-tick frame. Prints not_one_hot (codes wrong, of 16) and the slowest
* wordline rise from wlen (50 % to 50 %).

.param tper = {vdd > 1 ? 2.5n : 25n}
.param tr = {tper/25}
* code n: ra changes at the start of tick 4n, wlen high through tick 4n+1
.func tc(n) {(4*n+1)*tper}

vdec vdec 0 {vdd}
vbench vbench 0 {vdd}

* driver inputs are the complements of the pins; bit i of the code is 1 in runs of 2^i codes
vra0 ra0_b 0 pulse({vdd} 0 {tc(1)-tr/2} {tr} {tr} {4*tper-tr} {8*tper})
vra1 ra1_b 0 pulse({vdd} 0 {tc(2)-tr/2} {tr} {tr} {8*tper-tr} {16*tper})
vra2 ra2_b 0 pulse({vdd} 0 {tc(4)-tr/2} {tr} {tr} {16*tper-tr} {32*tper})
vra3 ra3_b 0 pulse({vdd} 0 {tc(8)-tr/2} {tr} {tr} {32*tper-tr} {64*tper})
vwlen wlen_b 0 pulse({vdd} 0 {tc(0)+tper-tr/2} {tr} {tr} {tper-tr} {4*tper})
xdra0 ra0 ra0_b vbench 0 sg13g2_inv_2
xdra1 ra1 ra1_b vbench 0 sg13g2_inv_2
xdra2 ra2 ra2_b vbench 0 sg13g2_inv_2
xdra3 ra3 ra3_b vbench 0 sg13g2_inv_2
xdwlen wlen wlen_b vbench 0 sg13g2_inv_2

xdec ra0 ra1 ra2 ra3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+ wl14 wl15 vdec 0 mystram_dec

cwl0 wl0 0 24f
cwl1 wl1 0 24f
cwl2 wl2 0 24f
cwl3 wl3 0 24f
cwl4 wl4 0 24f
cwl5 wl5 0 24f
cwl6 wl6 0 24f
cwl7 wl7 0 24f
cwl8 wl8 0 24f
cwl9 wl9 0 24f
cwl10 wl10 0 24f
cwl11 wl11 0 24f
cwl12 wl12 0 24f
cwl13 wl13 0 24f
cwl14 wl14 0 24f
cwl15 wl15 0 24f

.options method=gear
.tran {tper/50} {tc(16)} 0 {tper/20}

.control
save vdec wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
run
let vv = v(vdec)[0]
let vh = vv / 2
let vhi = 0.8 * vv
let tper = 25e-9 - 22.5e-9 * (vv gt 1)
let not_one_hot = 0
let d_wl_max = 0
let n = 0
while n lt 16
  let ts = (4 * n + 1) * tper
  let te = ts + 4 * tper
  let wrong = 0
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let wl_hi = -1
    meas tran wl_hi max v(wl$r) from=$&ts to=$&te
    if $r eq n
      if wl_hi lt vhi
        let wrong = 1
      end
    else
      if wl_hi gt vh
        let wrong = 1
      end
    end
  end
  let not_one_hot = not_one_hot + wrong
  * the delay is timed only on a code whose own wordline rose
  if wrong eq 0
    set nn = $&n
    let t_en = -1
    let t_wl = -1
    meas tran t_en when v(wlen)=$&vh rise=1 from=$&ts to=$&te
    meas tran t_wl when v(wl$nn)=$&vh rise=1 from=$&ts to=$&te
    if t_wl - t_en gt d_wl_max
      let d_wl_max = t_wl - t_en
    end
  end
  let n = n + 1
end
let d_wl_rise_max_ns = d_wl_max * 1e9
echo "not_one_hot = $&not_one_hot"
echo "d_wl_rise_max_ns = $&d_wl_rise_max_ns"
.endc
.end
