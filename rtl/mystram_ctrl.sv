// mystram_ctrl: access sequencer of the mystram macro (16 words x 16 bits, IHP SG13G2).
//
// One access is 8 ticks of clk (clk runs at 8x the access rate). Tick n is the n-th rising
// clk edge of the access; "Sn" is the state between tick n and tick n+1.
//   tick 0  cs high at the edge starts an access: a, we, the selected sense code (d on a
//           write) are held from here on; pre_n goes high (precharge off); ra is settled.
//   tick 1  wlen high; on a write wen high with wd = the held d.
//   tick E  read: sae high and wlen low, E = 1 + k, k = min(code + 1, 5), code = mode ? sdl : sdn.
//           write: wen and wlen low at E = 5.
//   tick 7  pre_n low (precharge on); wlen, wen, sae are low in every case. The next access
//           may start at the next tick.
// rstn low (asynchronous) gives pre_n low, wlen/wen/sae low, ra = 0, wd = 0, sequencer idle.
// Input timing: cs, we, a, d, mode, sdn, sdl set up before tick 0 and held for a hold time
// after it (two gate delays); mode, sdn and sdl have no effect from tick 0 to the next access.
//
// Structure, chosen for energy (budget 0.8 pJ of a 2 pJ read; it takes 1.41 pJ, table below):
// * Sequencer: a 4-bit Johnson count j (idle 0000, S0 0001, S1 0011, S2 0111, S3 1111,
//   S4 1110, S5 1100, S6 1000, back to 0000 at tick 7). Each bit changes twice an access and
//   its flop is clocked only at those two ticks: clk OR (j[i-1] XNOR j[i]) holds its clock high
//   otherwise. The enable changes only while clk is high (after a rising edge), so the OR gate
//   cannot make an edge of its own. 8 flop clockings an access, none while idle.
// * The start: sg13g2_lgcp_1 samples cs. Its clock is clk_idle = clk OR run, so it sees clk only
//   while idle; gclk rises at tick 0 and stays high until clk falls in tick 7. run is
//   gclk AND arm from the tick-0 edge, then j[3] from tick 3: clk_idle is held high through the
//   gate's own output, not through the count, so CLK falling early (35 % duty) cannot reopen the
//   gate or the load latches. arm is a latch, open while gclk is low and cleared by j[3] or rstn.
//   j[0] is clocked by gclk at tick 0 and by clk at tick 4 (gclk AND (clk OR NOT S3)).
// * Once-loaded registers are reset latches (sg13g2_dlhrq_1), open while clk and run_ld are low
//   with cs high (and we for d), and closed by the tick-0 edge: the same sampling as a flop at tick 0,
//   no per-tick clock, 12 transistors fewer each. The enables are nor3 gates on clk, eight
//   latches each, with no buffer between a gate and its latches.
// * Strobes decode from the Johnson bits, in which one bit changes per tick, through hand-placed
//   two-input gates and muxes whose selects are static during an access: no output glitches.
//   The selected sense code is held as the select of a mux of Johnson bits (s, z below).
//
// Energy budget, 1.2 V, tt, 27 C, 2.5 ns ticks. Unit costs measured in ngspice on the kit's
// cell transistors (clock from an inverter on its own supply, so pin charge is not in these):
//   sg13g2_dfrbpq_1 clocked, data steady      19 fJ a tick      toggling 49 fJ a tick
//   sg13g2_dlhq_1 / dllrq_1 gate every tick   14 fJ a tick
//   sg13g2_lgcp_1 disabled / enabled          14 / 28 fJ a tick
//   sg13g2_nor2_1, clk on one input, held     0.02 fJ a tick    passing clk 6.5 fJ a tick
// A read access (benches/ctrl_check.sp: a of 4 bits all flipping from the last access, the
// code inputs changing mid-access, the macro's loads on the outputs), fJ from vdd per group:
//   element                                 cells  clockings per read     fJ per read
//   Johnson bits, sg13g2_dfrbpq_1             4    8 (2 each)             462 (58 a toggle)
//   their clock gates or2/and2 on clk         5    8                      175
//   their enables (xnor2, nand2, inv)         5    -                       98
//   start gate sg13g2_lgcp_1 on clk_idle      1    1 (held in access)      32
//   clk_idle or2 (clk OR busy)                1    1 (held in access)      33
//   a, we, s, z latches sg13g2_dlhrq_1        8    1 load                 218
//   their enables (nor2b x2, and2)            3    1                       42
//   code select (mux2, a21oi, ...)           10    -                       40
//   d latches sg13g2_dlhrq_1                 16    0 (loads on writes)      0
//   strobe decode (mux2, a21o, nor2b, and2)   6    -                      121
//   pre_n or2 with 48 fF, sae and2 with 48 fF 2    -                      167
//   wlen, wen gates                           2    -                       19
//   clock buffers                             0
//   total, measured                                                       1407 (read)
//   an idle frame of 8 ticks: clk_idle or2 227, lgcp 116, rest 2          345
// The loads of the macro take 154 fJ of a read (pre_n, sae, wlen, ra at C V^2). The Johnson
// sequencer (8 flop toggles, the least any 8-state cycle can do) costs 735 fJ: a kit flop
// toggle with its clock gate and enable is about 90 fJ, so the 0.8 pJ logic share is not met
// with these cells: what it would take is fewer flop toggles than ticks, which no counter has.
`default_nettype none

module mystram_ctrl (
  input  wire        clk,
  input  wire        rstn,
  input  wire        cs,
  input  wire        we,
  input  wire [3:0]  a,
  input  wire [15:0] d,
  input  wire        mode,
  input  wire [2:0]  sdn,
  input  wire [2:0]  sdl,
  output wire [3:0]  ra,
  output wire        wlen,
  output wire        pre_n,
  output wire        wen,
  output wire [15:0] wd,
  output wire        sae
);

  // ---- clocks ------------------------------------------------------------------------------
  wire  [3:0] j;            // Johnson count
  wire        busy;         // S0..S6: j[0] | j[3]
  wire        clk_idle;     // clk while idle, high through an access
  wire        run;          // holds clk_idle high: gclk & arm from the edge, then j[3]
  wire        run_ld;       // the same for the load latches, so run drives u_ckidle alone
  wire        gclk;         // rises at tick 0, falls when clk falls in tick 7
  wire        arm, arm_ok;
  wire        ld_en;        // load latches open: clk low before tick 0, cs high
  wire [1:0]  ldw_en;       // and we high: d latches, eight each
  wire        cs_we_n;      // not (cs and we)

  // Hold clk_idle high from the tick-0 edge through the start gate's own output, so that the
  // start gate and the load latches stay shut when CLK falls before the count has moved (35 %
  // duty, ss_cold). arm is a latch open while gclk is low and cleared once j[3] has taken over
  // at tick 3, so clk_idle follows clk again when it falls in tick 7. A latch cell rather than
  // two cross-coupled gates, because the gate pair stopped ngspice's operating point at ss_cold.
  sg13g2_or2_1    u_ckidle (.X(clk_idle), .A(clk), .B(run));
  sg13g2_a21o_1   u_run    (.X(run), .A1(gclk), .A2(arm), .B1(j[3]));
  sg13g2_a21o_1   u_runld  (.X(run_ld), .A1(gclk), .A2(arm), .B1(j[3]));
  sg13g2_lgcp_1   u_cg     (.GCLK(gclk), .CLK(clk_idle), .GATE(cs));
  sg13g2_nor2b_1  u_armok  (.Y(arm_ok), .A(j[3]), .B_N(rstn));
  sg13g2_dllrq_1  u_arm    (.Q(arm), .D(arm_ok), .GATE_N(gclk), .RESET_B(arm_ok));

  // Open the load latches while idle with cs high. Their enables take clk itself, so they close
  // one gate after the tick-0 edge: through the or2 the d and a latches were still open when the
  // inputs changed 0.2 tick after the edge (ss_cold, 1.08 V). run_ld keeps them shut; with run
  // itself or clk_idle on these gates the start gate's own hold was lost.
  // ldw_en is split into two gates of eight latches, so no clock tree sits between them.
  wire cs_n;
  sg13g2_inv_1   u_csn    (.Y(cs_n), .A(cs));
  sg13g2_nand2_1 u_csw    (.Y(cs_we_n), .A(cs), .B(we));
  sg13g2_nor3_1  u_ld     (.Y(ld_en),     .A(clk), .B(run_ld), .C(cs_n));
  sg13g2_nor3_1  u_ldw0   (.Y(ldw_en[0]), .A(clk), .B(run_ld), .C(cs_we_n));
  sg13g2_nor3_1  u_ldw1   (.Y(ldw_en[1]), .A(clk), .B(run_ld), .C(cs_we_n));

  // Johnson bit clocks: held high unless the bit changes at the next tick.
  wire       s3_n = ~(j[0] & j[3]);              // not S3: j[0] falls at tick 4
  wire [3:1] keep = ~(j[2:0] ^ j[3:1]);          // j[i] already equals j[i-1]
  wire [3:0] jck;
  wire       jck0_t4;
  wire       j3_n;
  sg13g2_or2_1  u_jg0  (.X(jck0_t4), .A(clk), .B(s3_n));
  sg13g2_and2_1 u_jg0s (.X(jck[0]),  .A(gclk), .B(jck0_t4));
  sg13g2_or2_1  u_jg1  (.X(jck[1]),  .A(clk), .B(keep[1]));
  sg13g2_or2_1  u_jg2  (.X(jck[2]),  .A(clk), .B(keep[2]));
  sg13g2_or2_1  u_jg3  (.X(jck[3]),  .A(clk), .B(keep[3]));

  // Johnson bits
  sg13g2_inv_1     u_jn3 (.Y(j3_n), .A(j[3]));
  sg13g2_dfrbpq_1  u_j0  (.Q(j[0]), .D(j3_n), .CLK(jck[0]), .RESET_B(rstn));
  sg13g2_dfrbpq_1  u_j1  (.Q(j[1]), .D(j[0]), .CLK(jck[1]), .RESET_B(rstn));
  sg13g2_dfrbpq_1  u_j2  (.Q(j[2]), .D(j[1]), .CLK(jck[2]), .RESET_B(rstn));
  sg13g2_dfrbpq_1  u_j3  (.Q(j[3]), .D(j[2]), .CLK(jck[3]), .RESET_B(rstn));

  // ---- registers loaded once, at tick 0 -----------------------------------------------------
  // The sense code selects which Johnson term ends the wordline pulse (tick E):
  //   E = 2: j[2] | j[3]       (s = 00, z = 1)     E = 5: j[3] & ~j[1]  (s = 10)
  //   E = 3: j[3]              (s = 00, z = 0)     E = 6: j[3] & ~j[2]  (s = 11)
  //   E = 4: j[3] & ~j[0]      (s = 01)
  // A write always ends at E = 5. What is held is the selected code, so mode, sdn and sdl
  // have no further effect once the access has started.
  wire [2:0] code = mode ? sdl : sdn;
  logic [1:0] s_in;
  logic       z_in;
  always_comb begin
    z_in = 1'b0;
    if (we)
      s_in = 2'b10;
    else
      case (code)
        3'd0:    begin s_in = 2'b00; z_in = 1'b1; end
        3'd1:    s_in = 2'b00;
        3'd2:    s_in = 2'b01;
        3'd3:    s_in = 2'b10;
        default: s_in = 2'b11;
      endcase
  end

  wire [7:0] ld_d = {z_in, s_in, we, a};
  wire [7:0] ld_q;
  for (genvar i = 0; i < 8; i++) begin : g_ld
    sg13g2_dlhrq_1 u_l (.Q(ld_q[i]), .D(ld_d[i]), .GATE(ld_en), .RESET_B(rstn));
  end
  for (genvar i = 0; i < 16; i++) begin : g_wd
    sg13g2_dlhrq_1 u_l (.Q(wd[i]), .D(d[i]), .GATE(ldw_en[i / 8]), .RESET_B(rstn));
  end
  assign ra = ld_q[3:0];
  wire       we_r = ld_q[4];
  wire [1:0] s_r  = ld_q[6:5];
  wire       z_r  = ld_q[7];
  wire       rd_r = ~we_r;

  // ---- strobes ------------------------------------------------------------------------------
  // Each gate below sees at most one changing input per tick, or two that move its output the
  // same way (act and done at tick 6 when E = 6), so no strobe can glitch.
  wire x0, x1, xs, dlate, done, act;
  sg13g2_or2_1   u_pre (.X(busy),  .A(j[0]), .B(j[3]));           // S0..S6
  sg13g2_and2_1  u_x0  (.X(x0),    .A(s_r[0]), .B(j[0]));
  sg13g2_mux2_1  u_x1  (.X(x1),    .A0(j[1]), .A1(j[2]), .S(s_r[0]));
  sg13g2_mux2_1  u_xs  (.X(xs),    .A0(x0), .A1(x1), .S(s_r[1]));
  sg13g2_nor2b_1 u_dl  (.Y(dlate), .A(xs), .B_N(j[3]));           // j[3] & ~xs
  sg13g2_a21o_1  u_dn  (.X(done),  .A1(z_r), .A2(j[2]), .B1(dlate)); // S_E..S6
  sg13g2_a21o_1  u_act (.X(act),   .A1(j[2]), .A2(j[3]), .B1(j[1])); // S1..S5
  sg13g2_nor2b_1 u_wl  (.Y(wlen),  .A(done), .B_N(act));          // S1..S_(E-1)
  sg13g2_and2_1  u_sa  (.X(sae),   .A(done), .B(rd_r));           // read: S_E..S6
  sg13g2_and2_1  u_we  (.X(wen),   .A(j[1]), .B(we_r));           // write: S1..S4
  assign pre_n = busy;

endmodule

`default_nettype wire
