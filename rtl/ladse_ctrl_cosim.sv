// ladse_ctrl_cosim: ladse_ctrl with one input vector and one output vector, for ngspice's d_cosim.
// Bit order follows the d_cosim port lists in benches/ladse_logic.sp.
`timescale 1ns/1ps
module ladse_ctrl_cosim (
    input  logic [5:0]  i,   // clk rst_n pd sigma_sel[1] sigma_sel[0] cmp
    output logic [37:0] o    // trk_top trk_in drv_en cmp_en_n dac[9:0] dout[12:0] raw[9:0] drdy
);
  ladse_ctrl u_ctrl (
      .clk(i[5]), .rst_n(i[4]), .pd(i[3]), .sigma_sel(i[2:1]), .cmp(i[0]),
      .trk_top(o[37]), .trk_in(o[36]), .drv_en(o[35]), .cmp_en_n(o[34]), .dac(o[33:24]),
      .dout(o[23:11]), .raw(o[10:1]), .drdy(o[0]));
endmodule
