// ladse_ctrl_activity_tb: runs ladse_ctrl for whole conversions at 6.4 MHz and dumps a VCD whose
// toggles give OpenSTA the logic's activity (power bench). The comparator is a stand-in that
// follows a slow sine input: CMP = 1 when the input lies above the test threshold, with a
// fixed-seed random decision for the LSB repeats (residue inside +-1 LSB), as a noisy comparator
// gives. It is a source of realistic toggles, not a check: the logic bench checks the function.
`timescale 1ns/1ps
module ladse_ctrl_activity_tb;
  parameter int CONVERSIONS = 20;
  logic clk = 1'b0, rst_n = 1'b0, pd = 1'b0, cmp = 1'b0;
  logic [1:0] sigma_sel = 2'd1;
  logic trk_top, trk_in, drv_en, cmp_en_n, drdy;
  logic [9:0] dac, raw;
  logic [12:0] dout;
  ladse_ctrl dut (.*);

  always #78.125 clk = ~clk;                 // 6.4 MHz
  real vin_codes = 512.0;
  int seed = 7;
  // The comparator decides while CLK is low; its latch holds the decision until the next one.
  always @(negedge clk) begin
    #20;
    if (!cmp_en_n) begin
      if ((dac - vin_codes) > 1.0 || (dac - vin_codes) < -1.0) cmp = vin_codes > dac;
      else cmp = ($urandom(seed) % 2) == 1;
    end
  end
  initial begin
    $dumpfile("activity.vcd");
    $dumpvars(0, ladse_ctrl_activity_tb.dut);
    #300 rst_n = 1'b1;
    repeat (CONVERSIONS * 32 + 4) begin
      @(posedge clk);
      vin_codes = 512.0 + 460.0 * $sin(2.0 * 3.14159265 * $realtime / 45000.0);
    end
    $finish;
  end
endmodule
