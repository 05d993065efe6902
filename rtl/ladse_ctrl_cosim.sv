// ladse_ctrl_cosim ladse_ctrl for d_cosim
`timescale 1ns/1ps
module ladse_ctrl_cosim (
    input  logic [5:0]  i,   // clk rst_n pd sigma_sel[1] sigma_sel[0] cmp
    // two output vectors: with one of 38 bits the Icarus bridge passed no output
    output logic [13:0] oa,  // trk_top trk_in drv_en cmp_en_n dac[9:0]
    output logic [23:0] ob   // dout[12:0] raw[9:0] drdy
);
  ladse_ctrl u_ctrl (
      .clk(i[5]), .rst_n(i[4]), .pd(i[3]), .sigma_sel(i[2:1]), .cmp(i[0]),
      .trk_top(oa[13]), .trk_in(oa[12]), .drv_en(oa[11]), .cmp_en_n(oa[10]), .dac(oa[9:0]),
      .dout(ob[23:11]), .raw(ob[10:1]), .drdy(ob[0]));
endmodule
