// ladse_ctrl_activity_tb activity for the power estimate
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
  // Stand in for the comparator: the sine's sign away from the threshold, a fixed-seed coin within
  // +-1 LSB; a source of toggles, not a check.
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
