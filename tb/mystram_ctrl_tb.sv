// Control logic testbench
`timescale 1ns/10ps
`default_nettype none

module mystram_ctrl_tb;

  localparam real TICK = 2.5;
  localparam int  SEED = 20261224;

  logic        clk = 1'b0;
  logic        rstn;
  logic        cs, we, mode;
  logic [3:0]  a;
  logic [15:0] d;
  logic [2:0]  sdn, sdl;

  wire  [3:0]  ra;
  wire         wlen, pre_n, wen, sae;
  wire  [15:0] wd;
  wire  [15:0] q;

  mystram_ctrl dut (
    .clk(clk), .rstn(rstn), .cs(cs), .we(we), .a(a), .d(d), .mode(mode), .sdn(sdn), .sdl(sdl),
    .ra(ra), .wlen(wlen), .pre_n(pre_n), .wen(wen), .wd(wd), .sae(sae)
  );

  array_model core (
    .ra(ra), .wlen(wlen), .pre_n(pre_n), .wen(wen), .wd(wd), .sae(sae), .q(q)
  );

  always #(TICK / 2) clk = ~clk;

  int          seed = SEED;
  int          failures = 0;
  int          x_outputs = 0;
  int          checks = 0;
  int          accesses = 0;
  int          reads = 0;
  logic [15:0] ref_mem [0:15];

  // Count strobe edges per access
  int wlen_rises, sae_rises, wen_rises, pre_rises;
  always @(posedge wlen)  wlen_rises++;
  always @(posedge sae)   sae_rises++;
  always @(posedge wen)   wen_rises++;
  always @(posedge pre_n) pre_rises++;

  task automatic fail(input string what);
    failures++;
    if (failures <= 30) $display("FAIL at %0.2f ns: %s", $realtime, what);
  endtask

  task automatic expect_bit(input string name, input logic got, input logic want);
    checks++;
    if (got !== want) fail($sformatf("%s is %b, expected %b", name, got, want));
  endtask

  // Count unknown output bits
  task automatic count_x();
    logic [38:0] outs;
    outs = {ra, wlen, pre_n, wen, wd, sae};
    for (int i = 0; i < $bits(outs); i++)
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) x_outputs++;
  endtask

  task automatic expect_idle(input string where);
    count_x();
    expect_bit({where, ": pre_n"}, pre_n, 1'b0);
    expect_bit({where, ": wlen"}, wlen, 1'b0);
    expect_bit({where, ": wen"}, wen, 1'b0);
    expect_bit({where, ": sae"}, sae, 1'b0);
  endtask

  task automatic expect_reset(input string where);
    expect_idle(where);
    checks++;
    if (ra !== 4'd0 || wd !== 16'd0) fail($sformatf("%s: ra %h, wd %h after reset", where, ra, wd));
  endtask

  // Each task below starts and ends half a tick after a rising edge, with clk low.

  task automatic idle(input int ticks);
    repeat (ticks) begin
      #(0.1 * TICK);
      cs = 1'b0;
      @(posedge clk);
      @(negedge clk);
      expect_idle("idle");
    end
  endtask

  // One access: inputs set 0.4 tick before tick 0 and held 0.6 tick after it
  task automatic access(input logic write, input logic [3:0] addr, input logic [15:0] data,
                        input logic m, input logic [2:0] n, input logic [2:0] l,
                        input bit scramble);
    logic [2:0] code;
    int         last;
    string      tag;

    #(0.1 * TICK);
    cs = 1'b1; we = write; a = addr; d = data; mode = m; sdn = n; sdl = l;
    code = m ? l : n;
    last = write ? 5 : 1 + ((code + 1 > 5) ? 5 : code + 1);
    tag = $sformatf("%s row %0d mode %0d code %0d", write ? "write" : "read", addr, m, code);

    wlen_rises = 0; sae_rises = 0; wen_rises = 0; pre_rises = 0;
    @(posedge clk);
    accesses++;

    for (int s = 0; s < 8; s++) begin
      if (s > 0) @(posedge clk);
      @(negedge clk);
      count_x();
      expect_bit($sformatf("%s S%0d pre_n", tag, s), pre_n, s < 7);
      expect_bit($sformatf("%s S%0d wlen", tag, s), wlen, s >= 1 && s < last);
      expect_bit($sformatf("%s S%0d wen", tag, s), wen, write && s >= 1 && s <= 4);
      expect_bit($sformatf("%s S%0d sae", tag, s), sae, !write && s >= last && s <= 6);
      if (s < 7) begin
        checks++;
        if (ra !== addr) fail($sformatf("%s S%0d: ra %h", tag, s, ra));
        if (write && wd !== data) fail($sformatf("%s S%0d: wd %h, expected %h", tag, s, wd, data));
      end

      // Release or disturb the inputs after the hold time
      if (s == 0) begin
        #(0.1 * TICK);
        cs = 1'b0;
      end
      if (scramble && s < 7) begin
        #(0.05 * TICK);
        mode = $random(seed); sdn = $random(seed); sdl = $random(seed);
        a = $random(seed); we = $random(seed); d = $random(seed);
        #(0.3 * TICK);
        mode = $random(seed); sdn = $random(seed); sdl = $random(seed);
      end
    end

    // Score the edges and the word read
    checks++;
    if (wlen_rises != 1 || pre_rises != 1 || sae_rises != !write || wen_rises != write)
      fail($sformatf("%s: edges wlen %0d, sae %0d, wen %0d, pre_n %0d", tag, wlen_rises,
                     sae_rises, wen_rises, pre_rises));
    if (write) begin
      ref_mem[addr] = data;
    end else begin
      reads++;
      checks++;
      if (q !== ref_mem[addr]) fail($sformatf("%s: Q %h, expected %h", tag, q, ref_mem[addr]));
    end
  endtask

  // The other pin set gets a code of another length
  function automatic logic [2:0] other_code(input logic [2:0] code);
    return code < 4 ? 3'd7 : 3'd0;
  endfunction

  task automatic report(input string phase);
    $display("logic_tb: %-34s %4d accesses, %6d checks, %0d failures, %0d unknown output bits",
             phase, accesses, checks, failures, x_outputs);
  endtask

  initial begin
    logic [15:0] word;
    logic [2:0]  code;
    logic        m, w;

    // Reset with unknown inputs, then at 0 V
    rstn = 1'b0;
    {cs, we, mode, a, d, sdn, sdl} = 'x;
    @(posedge clk);
    @(negedge clk);
    expect_reset("reset, inputs unknown");
    {cs, we, mode, a, d, sdn, sdl} = '0;
    repeat (2) begin
      @(posedge clk);
      @(negedge clk);
      expect_reset("reset, inputs low");
    end
    #(0.1 * TICK);
    rstn = 1'b1;
    @(posedge clk);
    @(negedge clk);
    expect_reset("reset released");
    report("reset");

    // Write every row, nominal mode
    for (int r = 0; r < 16; r++) begin
      word = $random(seed);
      code = $random(seed);
      access(1'b1, r, word, 1'b0, code, other_code(code), 0);
    end
    report("write every row, MODE 0");

    // Read every row at every SDN code
    for (int c = 0; c < 8; c++) begin
      for (int r = 0; r < 16; r++)
        access(1'b0, r, $random(seed), 1'b0, c, other_code(c), 0);
      idle(1 + c % 3);
    end
    report("read every row, every SDN code");

    // Write every row, low-voltage mode
    for (int r = 15; r >= 0; r--) begin
      word = $random(seed);
      code = $random(seed);
      access(1'b1, r, word, 1'b1, other_code(code), code, 0);
    end
    report("write every row, MODE 1");

    // Read every row at every SDL code
    for (int c = 0; c < 8; c++) begin
      for (int r = 0; r < 16; r++)
        access(1'b0, r, $random(seed), 1'b1, other_code(c), c, 0);
      idle(1 + c % 2);
    end
    report("read every row, every SDL code");

    // Read right after a write of the same row
    for (int r = 0; r < 16; r++) begin
      m = r[0];
      code = $random(seed);
      access(1'b1, r, $random(seed), m, code, other_code(code), 0);
      access(1'b0, r, $random(seed), m, code, other_code(code), 0);
      if (m) access(1'b0, r, 16'h0, m, other_code(code), code, 0);
      else   access(1'b0, r, 16'h0, m, code, other_code(code), 0);
    end
    report("read after write, same row");

    // MODE, SDN, SDL, A, WE and D changed inside accesses
    for (int k = 0; k < 64; k++) begin
      w = $random(seed);
      m = $random(seed);
      code = $random(seed);
      access(w, $random(seed), $random(seed), m, m ? $random(seed) : code,
             m ? code : $random(seed), 1);
      if (k % 8 == 7) idle(1);
    end
    report("inputs changed inside accesses");

    // Hold entry and exit: RSTN low between accesses
    #(0.1 * TICK);
    rstn = 1'b0;
    {cs, we, mode, a, d, sdn, sdl} = '0;
    #(0.1 * TICK);
    expect_reset("reset after an access");
    repeat (3) begin
      @(posedge clk);
      @(negedge clk);
      expect_reset("reset held");
    end
    #(0.1 * TICK);
    rstn = 1'b1;
    @(posedge clk);
    @(negedge clk);
    expect_reset("reset released");
    for (int r = 0; r < 16; r++)
      access(1'b0, r, 16'h0, r[1], 3'd1, 3'd1, 0);
    report("reset between accesses");

    // Compare the array with the reference
    for (int r = 0; r < 16; r++) begin
      checks++;
      if (core.mem[r] !== ref_mem[r])
        fail($sformatf("row %0d holds %h, expected %h", r, core.mem[r], ref_mem[r]));
    end

    // Fail a run that did less than it should
    if (reads < 320 || accesses < 400) fail($sformatf("only %0d accesses, %0d reads", accesses, reads));
    failures += core.errors;

    $display("accesses = %0d", accesses);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("x_outputs = %0d", x_outputs);
    $finish;
  end

  // Stop a hung run without figures
  initial begin
    #(20000 * TICK);
    $display("logic_tb: time-out");
    $fatal(1);
  end

endmodule

`default_nettype wire
