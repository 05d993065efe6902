// ladse_afe_model: Ladse's analog part as a real-number model
`timescale 1ns/1ps
module ladse_afe_model (
    input  real        vinp,
    input  real        vinn,
    input  real        vcm,
    input  real        vref,
    input  logic       clk,
    input  logic       trk_top,
    input  logic       trk_in,
    input  logic       drv_en,
    input  logic       cmp_en_n,
    input  logic [9:0] d,
    output logic       cmp
);
  localparam real KB = 1.380649e-23;

  // Parameters, read at time 0 from the file named by +afe=FILE ("name value" lines, SI units).
  real c_p[0:10], c_n[0:10];   // group capacitances B0..B9 and the dummy (index 10), each side
  real cpar_p, cpar_n;         // top-plate parasitic: switch, wiring, comparator input
  real sigma_v;                // comparator noise at its input, rms, drawn anew each decision
  real offset_v;               // comparator threshold at its input
  real kick_v;                 // threshold with the P MSB group at VREF minus with it at VSS
  real mem_v;                  // threshold after a one minus after a zero
  real temp_k;                 // sampling temperature, for kT/C
  real lk_i0;                  // hold leak of a top-plate switch into its plate at 0 V, from VCM
  real lk_v;                   // the plate voltage that cuts that leak by e (subthreshold slope)
  integer ktc;                 // 1: kT/C noise on each side's sampled charge
  integer seed;

  // Read the parameter file; a missing or unknown name stops the run.
  integer fd, got, i, seen;
  reg [8*16:1] name;
  reg [8*256:1] path;
  real value;
  initial begin
    if (!$value$plusargs("afe=%s", path)) $fatal(1, "ladse_afe_model: no +afe=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "ladse_afe_model: cannot open the parameter file");
    seen = 0;
    while (!$feof(fd)) begin
      got = $fscanf(fd, "%s %f\n", name, value);
      if (got != 2) $fatal(1, "ladse_afe_model: unreadable line in the parameter file");
      seen = seen + 1;
      case (name)
        "c_p0": c_p[0] = value;   "c_p1": c_p[1] = value;   "c_p2": c_p[2] = value;
        "c_p3": c_p[3] = value;   "c_p4": c_p[4] = value;   "c_p5": c_p[5] = value;
        "c_p6": c_p[6] = value;   "c_p7": c_p[7] = value;   "c_p8": c_p[8] = value;
        "c_p9": c_p[9] = value;   "c_pd": c_p[10] = value;
        "c_n0": c_n[0] = value;   "c_n1": c_n[1] = value;   "c_n2": c_n[2] = value;
        "c_n3": c_n[3] = value;   "c_n4": c_n[4] = value;   "c_n5": c_n[5] = value;
        "c_n6": c_n[6] = value;   "c_n7": c_n[7] = value;   "c_n8": c_n[8] = value;
        "c_n9": c_n[9] = value;   "c_nd": c_n[10] = value;
        "cpar_p":   cpar_p = value;
        "cpar_n":   cpar_n = value;
        "sigma_v":  sigma_v = value;
        "offset_v": offset_v = value;
        "kick_v":   kick_v = value;
        "mem_v":    mem_v = value;
        "temp_k":   temp_k = value;
        "lk_i0":    lk_i0 = value;
        "lk_v":     lk_v = value;
        "ktc":      ktc = $rtoi(value);
        "seed":     seed = $rtoi(value);
        default: $fatal(1, "ladse_afe_model: unknown parameter %0s", name);
      endcase
    end
    $fclose(fd);
    if (seen != 33) $fatal(1, "ladse_afe_model: %0d parameter lines read, 33 needed", seen);
    if (lk_i0 < 0.0 || lk_v <= 0.0) $fatal(1, "ladse_afe_model: lk_i0 below 0 or lk_v not above 0");
  end

  // A standard normal draw (Box-Muller on the model's own seed).
  function automatic real gauss();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // Sample: the top plates open at VCM with the bottom plates on the inputs; kT/C on each side.
  real vs_p, vs_n, ct_p, ct_n;
  real ql_p = 0.0, ql_n = 0.0;   // charge leaked into each plate since sampling
  always @(negedge trk_top) begin
    ql_p = 0.0;
    ql_n = 0.0;
    ct_p = cpar_p;
    ct_n = cpar_n;
    for (int j = 0; j <= 10; j++) begin
      ct_p = ct_p + c_p[j];
      ct_n = ct_n + c_n[j];
    end
    vs_p = vinp;
    vs_n = vinn;
    if (ktc != 0) begin
      vs_p = vs_p + gauss() * $sqrt(KB * temp_k / ct_p);
      vs_n = vs_n + gauss() * $sqrt(KB * temp_k / ct_n);
    end
  end

  // Top plates with the drivers on: V = VCM + sum C_i (Vbot_i - Vs) / C_total. P takes the code,
  // N its complement; P dummy at VSS, N dummy at VREF.
  real qp, qn;
  task automatic tops(output real vp, output real vn);
    qp = c_p[10] * (0.0 - vs_p);
    qn = c_n[10] * (vref - vs_n);
    for (int j = 0; j < 10; j++) begin
      qp = qp + c_p[j] * ((d[j] ? vref : 0.0) - vs_p);
      qn = qn + c_n[j] * ((d[j] ? 0.0 : vref) - vs_n);
    end
    vp = vcm + (qp + ql_p) / ct_p;
    vn = vcm + (qn + ql_n) / ct_n;
  endtask

  // Leak through the off top-plate switches while the drivers hold a code: a plate below VCM takes
  // lk_i0 exp(-V / lk_v) from VCM (the way back, above VCM, is picoamperes: left out). Each plate's
  // voltage is held from one code change to the next (the leak moves it well under 1 %).
  function automatic real leak(input real v);
    return v < vcm ? lk_i0 * $exp(-v / lk_v) : 0.0;
  endfunction
  real tl = 0.0, vlp, vln;
  logic held = 1'b0;
  task automatic leak_to_now();
    if (held) begin
      ql_p = ql_p + leak(vlp) * ($realtime - tl) * 1e-9;
      ql_n = ql_n + leak(vln) * ($realtime - tl) * 1e-9;
    end
    tl = $realtime;
  endtask
  always @(d or drv_en) begin
    leak_to_now();
    held = (drv_en === 1'b1);
    if (held) tops(vlp, vln);
  end

  // Decide while CLK falls with the comparator enabled (CMP_CLK = NOR(CLK, CMP_EN_N)); the SR latch
  // holds the decision until the next one. Top N is the + input.
  real vtp, vtn, vth;
  logic last = 1'b0;
  initial cmp = 1'b0;
  always @(negedge clk) begin
    if (!cmp_en_n && drv_en) begin
      leak_to_now();
      tops(vtp, vtn);
      vth = offset_v + (d[9] ? 0.5 : -0.5) * kick_v + (last ? 0.5 : -0.5) * mem_v + sigma_v * gauss();
      last = (vtn - vtp) > vth;
      cmp <= #5 last;
    end
  end
endmodule
