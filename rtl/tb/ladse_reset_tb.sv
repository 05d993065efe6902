// ladse_reset_tb: ladse_ctrl's outputs known from power-up through reset
`timescale 1ns/1ps
module ladse_reset_tb;
  localparam real TCLK = 156.25;
  localparam int HOLD = 4;                 // rising edges with the reset held
  localparam int AFTER = 2 + 4 * 32 + 8;   // rising edges after the release: synchroniser, four conversions

  // Case 0 holds RST_N low, case 1 PD high; every register starts unknown, as at power-up.
  logic clk = 1'b0;
  logic rst_n [0:1], pd [0:1], cmp [0:1];
  logic [1:0] sigma_sel [0:1];
  logic trk_top [0:1], trk_in [0:1], drv_en [0:1], cmp_en_n [0:1], drdy [0:1];
  logic [9:0] dac [0:1], raw [0:1];
  logic [12:0] dout [0:1];

  for (genvar i = 0; i < 2; i++) begin : dut
    ladse_ctrl u_ctrl (.clk(clk), .rst_n(rst_n[i]), .pd(pd[i]), .sigma_sel(sigma_sel[i]), .cmp(cmp[i]),
                       .trk_top(trk_top[i]), .trk_in(trk_in[i]), .drv_en(drv_en[i]),
                       .cmp_en_n(cmp_en_n[i]), .dac(dac[i]), .dout(dout[i]), .raw(raw[i]),
                       .drdy(drdy[i]));
  end

  always #(TCLK / 2) clk = ~clk;

  // Stand-in comparator: its latch is unknown until the first decision, then a fixed-seed bit
  // each time the comparator is enabled while CLK falls.
  for (genvar i = 0; i < 2; i++) begin : comparator
    integer seed = 11 + i;
    initial cmp[i] = 1'bx;
    always @(negedge clk) if (cmp_en_n[i] === 1'b0) cmp[i] <= #5 $random(seed) & 1;
  end

  // Count unknown output bits: each case's 38 output bits sampled 1 ns after every clock edge
  // from the first rising edge in reset to the end, summed over the samples and both cases; an
  // output that turns unknown between two samples counts its unknown bits there too.
  int unknown_outputs = 0, samples = 0;
  bit window = 0;
  function automatic int unknown_bits(input int i);
    logic [37:0] v;
    int n;
    v = {trk_top[i], trk_in[i], drv_en[i], cmp_en_n[i], dac[i], dout[i], raw[i], drdy[i]};
    n = 0;
    for (int b = 0; b < 38; b++) if (v[b] !== 1'b0 && v[b] !== 1'b1) n++;
    return n;
  endfunction
  task automatic sample();
    int n;
    for (int i = 0; i < 2; i++) begin
      n = unknown_bits(i);
      samples++;
      unknown_outputs += n;
      if (n != 0 && unknown_outputs <= 40 * 38)
        $display("UNKNOWN %.1f ns, case %0d: %0d output bits", $realtime, i, n);
    end
  endtask
  always @(clk) if (window) begin
    #1 sample();
  end
  for (genvar i = 0; i < 2; i++) begin : watch
    always @(trk_top[i] or trk_in[i] or drv_en[i] or cmp_en_n[i] or dac[i] or dout[i] or raw[i] or drdy[i])
      if (window) unknown_outputs += unknown_bits(i);
  end

  initial begin
    sigma_sel[0] = 2'd1;
    sigma_sel[1] = 2'd2;
    pd[0] = 1'b0;
    rst_n[1] = 1'b1;
    #10;
    rst_n[0] = 1'b0;
    pd[1] = 1'b1;
    @(posedge clk);
    window = 1;
    repeat (HOLD - 1) @(posedge clk);
    #40;
    rst_n[0] = 1'b1;
    pd[1] = 1'b0;
    repeat (AFTER) @(posedge clk);
    #5;
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("samples = %0d", samples);
    $display("ladse_reset_tb: end");
    $finish;
  end
endmodule
