// ladse_ctrl conversion control
`timescale 1ns/1ps
module ladse_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic [1:0]  sigma_sel,
    input  logic        cmp,
    output logic        trk_top,
    output logic        trk_in,
    output logic        drv_en,
    output logic        cmp_en_n,   // low while the comparator may evaluate (cycles 6 to 30)
    output logic [9:0]  dac,        // test code D: P array bottom plates (N takes the complement)
    output logic [12:0] dout,
    output logic [9:0]  raw,
    output logic        drdy
);
  // Synchronise the reset's release: RST_N low or PD high asserts it at once.
  logic arst_n, sync1, srst_n;
  assign arst_n = rst_n & ~pd;
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) {srst_n, sync1} <= 2'b00;
    else         {srst_n, sync1} <= {sync1, 1'b1};

  // Count the cycles: 31 in reset, so the first edge after the release starts cycle 0.
  logic [4:0] cyc, nxt;
  logic [3:0] ones;
  logic       started, full, lsb;
  assign nxt = cyc + 5'd1;

  always_ff @(posedge clk or negedge srst_n)
    if (!srst_n) begin
      cyc      <= 5'd31;
      trk_top  <= 1'b0;
      trk_in   <= 1'b0;
      drv_en   <= 1'b0;
      cmp_en_n <= 1'b1;
      ones     <= 4'd0;
      started  <= 1'b0;
      full     <= 1'b0;
      drdy     <= 1'b0;
    end else begin
      cyc      <= nxt;
      trk_top  <= nxt <= 5'd3;
      trk_in   <= nxt <= 5'd4;
      drv_en   <= nxt >= 5'd6 && nxt <= 5'd30;
      cmp_en_n <= !(nxt >= 5'd6 && nxt <= 5'd30);
      if (nxt == 5'd16)      ones <= 4'd0;
      else if (nxt >= 5'd17) ones <= ones + {3'd0, cmp};
      started  <= started | (nxt == 5'd0);
      if (nxt == 5'd31)      full <= started;   // this conversion began at a cycle 0
      drdy     <= nxt == 5'd0 && full;
    end

  // Search: the SAR register, on a clock gated to the edges 6 to 16; CMP = 1 keeps the bit.
  logic gclk_sar, gclk_out;
  ladse_cg u_cg_sar (.clk(clk), .en(cyc >= 5'd5 && cyc <= 5'd15), .gclk(gclk_sar));
  always_ff @(posedge gclk_sar or negedge srst_n)
    if (!srst_n) begin
      dac <= 10'd0;
      lsb <= 1'b0;
    end else if (nxt == 5'd6) begin
      dac <= 10'b10_0000_0000;
    end else if (nxt == 5'd16) begin
      lsb <= cmp;                     // the LSB decision; the repeats keep testing t = RAW | 1
    end else begin
      for (int b = 1; b < 10; b++) begin
        if (nxt == 5'(16 - b)) dac[b] <= cmp;
        if (nxt == 5'(16 - b)) dac[b - 1] <= 1'b1;
      end
    end

  // Estimate: T[15 - k] = -T[k]; the ROM holds k = 8 .. 15.
  logic signed [4:0]  tk, tv;
  logic signed [14:0] sum;
  logic [2:0] idx;
  assign idx = ones[3] ? ones[2:0] : ~ones[2:0];
  ladse_table u_table (.sel(sigma_sel), .idx(idx), .t(tv));
  assign tk  = ones[3] ? tv : -tv;
  assign sum = $signed({2'b00, dac[9:1], 1'b1, 3'b000}) + 15'(tk);

  // Register the outputs, on a clock gated to the edge that ends a whole conversion.
  ladse_cg u_cg_out (.clk(clk), .en(cyc == 5'd31 && full), .gclk(gclk_out));
  always_ff @(posedge gclk_out or negedge srst_n)
    if (!srst_n) begin
      dout <= 13'd0;
      raw  <= 10'd0;
    end else begin
      raw  <= {dac[9:1], lsb};
      dout <= sum < 0 ? 13'd0 : sum > 15'sd8191 ? 13'd8191 : sum[12:0];
    end
endmodule
