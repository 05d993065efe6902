// ladse_cg clock gate
`timescale 1ns/1ps
module ladse_cg (
    input  logic clk,
    input  logic en,     // sampled while clk is low, enables the next rising edge
    output logic gclk
);
`ifdef SYNTHESIS
  // the kit's latch-based gate; simulation below writes out the same function
  sg13g2_lgcp_1 u_icg (.GCLK(gclk), .CLK(clk), .GATE(en));
`else
  logic en_l;
  always_latch if (!clk) en_l = en;
  assign gclk = clk & en_l;
`endif
endmodule
