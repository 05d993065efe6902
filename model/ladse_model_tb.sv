// ladse_model_tb: the model around ladse_ctrl, converting a list of inputs
`timescale 1ns/1ps
module ladse_model_tb;
  logic clk = 1'b0, rst_n = 1'b0, pd = 1'b0;
  logic [1:0] sigma_sel;
  logic trk_top, trk_in, drv_en, cmp_en_n, cmp, drdy;
  logic [9:0] dac, raw;
  logic [12:0] dout;
  real vinp, vinn, vcm, vref, vin;

  ladse_ctrl u_ctrl (.clk(clk), .rst_n(rst_n), .pd(pd), .sigma_sel(sigma_sel), .cmp(cmp),
                     .trk_top(trk_top), .trk_in(trk_in), .drv_en(drv_en), .cmp_en_n(cmp_en_n),
                     .dac(dac), .dout(dout), .raw(raw), .drdy(drdy));
  ladse_afe_model u_afe (.vinp(vinp), .vinn(vinn), .vcm(vcm), .vref(vref), .clk(clk),
                         .trk_top(trk_top), .trk_in(trk_in), .drv_en(drv_en), .cmp_en_n(cmp_en_n),
                         .d(dac), .cmp(cmp));

  always #78.125 clk = ~clk;   // 6.4 MHz

  // +vin=FILE: one differential input (V) a line, one a conversion; +out=FILE: "raw dout" a line.
  integer fin, fout, sel, wanted, done, got;
  reg [8*256:1] path;
  initial begin
    if (!$value$plusargs("sel=%d", sel)) $fatal(1, "ladse_model_tb: no +sel=SIGMA_SEL");
    if (!$value$plusargs("vref=%f", vref)) vref = 1.0;
    if (!$value$plusargs("vin=%s", path)) $fatal(1, "ladse_model_tb: no +vin=FILE");
    fin = $fopen(path, "r");
    if (fin == 0) $fatal(1, "ladse_model_tb: cannot open the input file");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "ladse_model_tb: no +out=FILE");
    fout = $fopen(path, "w");
    if (fout == 0) $fatal(1, "ladse_model_tb: cannot open the output file");
    sigma_sel = sel[1:0];
    vcm = vref / 2;
    vin = 0.0;
    vinp = vcm;
    vinn = vcm;
    wanted = 0;
    done = 0;
    #300 rst_n = 1'b1;
  end

  // Set each conversion's input as its tracking starts.
  always @(posedge trk_top) begin
    got = $fscanf(fin, "%f\n", vin);
    if (got == 1) begin
      wanted = wanted + 1;
      vinp = vcm + vin / 2;
      vinn = vcm - vin / 2;
    end
  end

  // Write each conversion's codes as DRDY rises; stop after the last input's conversion.
  always @(posedge clk) begin
    #1;
    if (drdy && done < wanted) begin
      $fwrite(fout, "%0d %0d\n", raw, dout);
      done = done + 1;
      if ($feof(fin) && done == wanted) begin
        $fclose(fout);
        $finish;
      end
    end
  end
endmodule
