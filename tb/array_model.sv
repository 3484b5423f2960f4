// Array and periphery model
`timescale 1ns/10ps
`default_nettype none

module array_model (
  input  wire [3:0]  ra,
  input  wire        wlen,
  input  wire        pre_n,
  input  wire        wen,
  input  wire [15:0] wd,
  input  wire        sae,
  output logic [15:0] q
);

  logic [15:0] mem [0:15];
  int          errors = 0;
  logic        row_open;
  logic [3:0]  row;
  logic        written;

  wire [15:0] wl = wlen ? (16'b1 << ra) : 16'b0;

  task automatic complain(input string what);
    errors++;
    if (errors <= 20) $display("array_model: at %0.2f ns: %s", $realtime, what);
  endtask

  initial q = 'x;

  // Precharge resets the bitlines
  always @(pre_n)
    if (pre_n === 1'b0) begin
      row_open = 1'b0;
      written = 1'b0;
    end

  // Open one row per access
  always @(wl or pre_n)
    if (wlen === 1'b1) begin
      if (pre_n !== 1'b1) complain("wordline high while precharge is on");
      if (^ra === 1'bx) complain("wordline high with an unknown row address");
      else if (row_open && row != ra) complain($sformatf("rows %0d and %0d opened in one access", row, ra));
      row_open = 1'b1;
      row = ra;
    end

  // Write through the drivers
  always @(wen or wlen or wd or ra)
    if (wen === 1'b1) begin
      if (pre_n !== 1'b1) complain("write driver on while precharge is on");
      if (wlen === 1'b1 && ^{ra, wd} !== 1'bx) begin
        mem[ra] = wd;
        written = 1'b1;
      end
    end

  // Sense on the rising strobe
  always @(posedge sae) begin
    if (pre_n !== 1'b1 || !row_open || written || wen === 1'b1) begin
      complain("sense strobe without a developed read");
      q <= 'x;
    end else begin
      q <= mem[row];
    end
  end

endmodule

`default_nettype wire
