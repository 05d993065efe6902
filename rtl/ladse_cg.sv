// ladse_cg: clock gate of the SAR and output registers (Ladse architecture, section 3).
// A flip-flop's clock costs about 31 fJ a cycle (kit Liberty, typical), so the registers that load
// in few cycles take a gated clock. Synthesis maps it to the kit's latch-based gate sg13g2_lgcp_1;
// simulation uses the same function written out: a latch open while CLK is low, then an AND.
`timescale 1ns/1ps
module ladse_cg (
    input  logic clk,
    input  logic en,     // sampled while clk is low, enables the next rising edge
    output logic gclk
);
`ifdef SYNTHESIS
  sg13g2_lgcp_1 u_icg (.GCLK(gclk), .CLK(clk), .GATE(en));
`else
  logic en_l;
  always_latch if (!clk) en_l = en;
  assign gclk = clk & en_l;
`endif
endmodule
