seq_compare: 8-state counts on the kit's cells, energy of the count and of its clock
* Two counts run side by side from one CLK, each bit clocked only at the tick it toggles:
*   johnson  4 bits, next j0 = not j3, j(i) = j(i-1); clock of bit i held by (D xor Q) = 0
*   gray     3 bits, one bit toggling each tick; clock of bit i held by its toggle term
* Each count and its clock buffer have their own supplies, so the count's cells and the clock's
* load on the buffer are read apart. Cells only, no wire: run with signoff sim at tt.

.param tper = 2.5n
.param tr = 0.1n

vbench vbench 0 {vdd}
vseq_j seq_j 0 {vdd}
vclk_j clk_j 0 {vdd}
vseq_g seq_g 0 {vdd}
vclk_g clk_g 0 {vdd}

* clock and reset from bench drivers
vck ck_s 0 pulse({vdd} 0 {tper-tr/2} {tr} {tr} {tper/2-tr} {tper})
xdck ckp ck_s vbench 0 sg13g2_inv_2
vrst rst_s 0 pwl(0 {vdd} {2.25*tper} {vdd} {2.25*tper+tr} 0)
xdrst rstn rst_s vbench 0 sg13g2_inv_2

* johnson count
xbj ckj ckp clk_j 0 sg13g2_buf_1
xj0 j0 gj0 dj0 rstn seq_j 0 sg13g2_dfrbpq_1
xj1 j1 gj1 j0 rstn seq_j 0 sg13g2_dfrbpq_1
xj2 j2 gj2 j1 rstn seq_j 0 sg13g2_dfrbpq_1
xj3 j3 gj3 j2 rstn seq_j 0 sg13g2_dfrbpq_1
xnj3 dj0 j3 seq_j 0 sg13g2_inv_1
xkj0 kj0 dj0 j0 seq_j 0 sg13g2_xnor2_1
xkj1 kj1 j0 j1 seq_j 0 sg13g2_xnor2_1
xkj2 kj2 j1 j2 seq_j 0 sg13g2_xnor2_1
xkj3 kj3 j2 j3 seq_j 0 sg13g2_xnor2_1
xgj0 gj0 ckj kj0 seq_j 0 sg13g2_or2_1
xgj1 gj1 ckj kj1 seq_j 0 sg13g2_or2_1
xgj2 gj2 ckj kj2 seq_j 0 sg13g2_or2_1
xgj3 gj3 ckj kj3 seq_j 0 sg13g2_or2_1

* gray count: parity p even toggles g0, odd toggles the bit left of the lowest one
xbg ckg ckp clk_g 0 sg13g2_buf_1
xg0 g0 gg0 dg0 rstn seq_g 0 sg13g2_dfrbpq_1
xg1 g1 gg1 dg1 rstn seq_g 0 sg13g2_dfrbpq_1
xg2 g2 gg2 dg2 rstn seq_g 0 sg13g2_dfrbpq_1
xng0 dg0 g0 seq_g 0 sg13g2_inv_1
xng1 dg1 g1 seq_g 0 sg13g2_inv_1
xng2 dg2 g2 seq_g 0 sg13g2_inv_1
xp01 p01 g0 g1 seq_g 0 sg13g2_xor2_1
xp p p01 g2 seq_g 0 sg13g2_xor2_1
xh1 h1 p g0 seq_g 0 sg13g2_nand2_1
xh2 h2 g0 p seq_g 0 sg13g2_nand2b_1
xgg0 gg0 ckg p seq_g 0 sg13g2_or2_1
xgg1 gg1 ckg h1 seq_g 0 sg13g2_or2_1
xgg2 gg2 ckg h2 seq_g 0 sg13g2_or2_1

.options method=gear reltol=1e-4
.tran {tper/100} {43*tper} 0 {tper/50}

.control
save ckp j0 j1 j2 j3 g0 g1 g2 i(vseq_j) i(vclk_j) i(vseq_g) i(vclk_g) vbench
run
let vv = v(vbench)[0]
let tper = 2.5e-9

* check both counts: over 32 ticks each bit toggles 8 times (johnson) or 16, 8, 8 (gray)
let t1 = 10.5 * tper
let t2 = 42.5 * tper
let n = length(time)
let inside = (time[1,n-1] ge t1) and (time[1,n-1] le t2)
foreach s j0 j1 j2 j3 g0 g1 g2
  let b = v($s) gt 0.5 * vv
  let dd = b[1,n-1] - b[0,n-2]
  let toggles_$s = mean(abs(dd) * inside) * (n - 1)
end
let errors = abs(toggles_j0 - 8) + abs(toggles_j1 - 8) + abs(toggles_j2 - 8) + abs(toggles_j3 - 8)
let errors = errors + abs(toggles_g0 - 16) + abs(toggles_g1 - 8) + abs(toggles_g2 - 8)

* energy of the same 32 ticks, a cycle of 8 ticks being one access
meas tran q_seq_j integ i(vseq_j) from=$&t1 to=$&t2
meas tran q_clk_j integ i(vclk_j) from=$&t1 to=$&t2
meas tran q_seq_g integ i(vseq_g) from=$&t1 to=$&t2
meas tran q_clk_g integ i(vclk_g) from=$&t1 to=$&t2
let e_johnson_count_fj = -q_seq_j * vv / 4 * 1e15
let e_johnson_clock_fj = -q_clk_j * vv / 4 * 1e15
let e_gray_count_fj = -q_seq_g * vv / 4 * 1e15
let e_gray_clock_fj = -q_clk_g * vv / 4 * 1e15
let e_johnson_fj = e_johnson_count_fj + e_johnson_clock_fj
let e_gray_fj = e_gray_count_fj + e_gray_clock_fj
let errors = floor(errors + 0.5)
echo "count_errors = $&errors"
echo "e_johnson_count_fj = $&e_johnson_count_fj"
echo "e_johnson_clock_fj = $&e_johnson_clock_fj"
echo "e_johnson_fj = $&e_johnson_fj"
echo "e_gray_count_fj = $&e_gray_count_fj"
echo "e_gray_clock_fj = $&e_gray_clock_fj"
echo "e_gray_fj = $&e_gray_fj"
.endc
.end
