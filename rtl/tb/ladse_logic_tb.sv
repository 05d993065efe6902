// ladse_logic_tb: ladse_ctrl around the analog model, checked cycle by cycle
`timescale 1ns/1ps
module ladse_logic_tb;
  localparam real TCLK = 156.25;          // 6.4 MHz
  localparam int SWEEP = 1024;            // whole conversions over the full scale, 256 a table
  localparam int ENDS = 13;               // conversions at each end of the range, a table
  localparam int MAX_CYCLES = 60000;      // the plan takes 39430
  localparam int SHOWN = 40;              // failures printed in full

  logic clk = 1'b0, rst_n, pd, cmp;
  logic [1:0] sigma_sel;
  logic trk_top, trk_in, drv_en, cmp_en_n, drdy;
  logic [9:0] dac, raw;
  logic [12:0] dout;
  real vinp, vinn, vcm, vref;

  ladse_ctrl u_ctrl (.clk(clk), .rst_n(rst_n), .pd(pd), .sigma_sel(sigma_sel), .cmp(cmp),
                     .trk_top(trk_top), .trk_in(trk_in), .drv_en(drv_en), .cmp_en_n(cmp_en_n),
                     .dac(dac), .dout(dout), .raw(raw), .drdy(drdy));
  ladse_afe_model u_afe (.vinp(vinp), .vinn(vinn), .vcm(vcm), .vref(vref), .clk(clk),
                         .trk_top(trk_top), .trk_in(trk_in), .drv_en(drv_en), .cmp_en_n(cmp_en_n),
                         .d(dac), .cmp(cmp));

  always #(TCLK / 2) clk = ~clk;

  // Read the reference tables (+table=FILE: 4 x 16 integers, T[SIGMA_SEL][k] in 1/8 LSB).
  int tab [0:3][0:15];
  initial begin : read_table
    int fd, got, v;
    reg [8*256:1] path;
    if (!$value$plusargs("table=%s", path)) $fatal(1, "ladse_logic_tb: no +table=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "ladse_logic_tb: cannot open the table file");
    for (int s = 0; s < 4; s++)
      for (int k = 0; k < 16; k++) begin
        got = $fscanf(fd, "%d", v);
        if (got != 1) $fatal(1, "ladse_logic_tb: the table file ends or is garbled at entry %0d", 16 * s + k);
        tab[s][k] = v;
      end
    got = $fscanf(fd, "%d", v);
    if (got == 1) $fatal(1, "ladse_logic_tb: the table file has more than 64 entries");
    $fclose(fd);
  end

  // Reference from the timing table: cycle n starts at rising n; after a release the two
  // synchroniser edges pass idle and the third is rising 0.
  int ref_cyc = -1;               // -1 idle (reset or synchroniser)
  int ref_sync = 0;               // rising edges since the release
  logic [9:0] ref_code;           // test code the drivers must show
  logic [9:0] ref_raw;
  int ref_k;
  bit held = 0;                   // DOUT and RAW hold a registered conversion
  logic [12:0] held_dout;
  logic [9:0] held_raw;
  int covered [0:3][0:15];
  int clamp_lo [0:3], clamp_hi [0:3];
  int drdy_pulses = 0;
  realtime last_edge = -10.0, last_cut = -10.0;
  event sb_edge;

  // Count checks and failures.
  int checks = 0, failures = 0, conversions = 0, cycles = 0;
  task automatic check(input string what, input logic [15:0] got, input logic [15:0] want);
    checks++;
    if (got !== want) begin
      failures++;
      if (failures <= SHOWN)
        $display("FAIL %.1f ns, cycle %0d: %0s = %0d, expected %0d", $realtime, ref_cyc, what, got, want);
    end
  endtask
  task automatic fail(input string what);
    checks++;
    failures++;
    if (failures <= SHOWN) $display("FAIL %.1f ns, cycle %0d: %0s", $realtime, ref_cyc, what);
  endtask

  function automatic bit in_reset();
    return !(rst_n === 1'b1 && pd === 1'b0);
  endfunction

  always @(posedge clk) begin : scoreboard
    logic c;
    logic [1:0] s;
    int b, sum;
    bit registers;
    logic [12:0] want_dout;
    c = cmp;
    s = sigma_sel;
    last_edge = $realtime;
    registers = 0;
    cycles++;
    if (cycles > MAX_CYCLES) $fatal(1, "ladse_logic_tb: %0d cycles and the plan has not ended", cycles);
    if (in_reset()) begin
      ref_cyc = -1;
      ref_sync = 0;
    end else if (ref_cyc < 0) begin
      if (ref_sync < 2) ref_sync++;
      else ref_cyc = 0;
    end else begin
      registers = ref_cyc == 31;
      ref_cyc = (ref_cyc + 1) % 32;
    end
    if (ref_cyc >= 7 && c !== 1'b0 && c !== 1'b1) fail("CMP unknown at a decision");
    // the SAR: MSB test at rising 6, each decision at rising 7..16 sets the next test code
    if (ref_cyc == 6) ref_code = 10'b10_0000_0000;
    if (ref_cyc >= 7 && ref_cyc <= 16) begin
      b = 16 - ref_cyc;
      ref_code[b] = c;
      if (b > 0) ref_code[b - 1] = 1'b1;
      else begin
        ref_raw = ref_code;
        ref_code[0] = 1'b1;     // the repeats test t = RAW | 1
      end
    end
    // the repeats: decisions taken at rising 17..31
    if (ref_cyc == 16) ref_k = 0;
    if (ref_cyc >= 17) ref_k += c;
    if (registers) begin
      sum = 8 * int'(ref_raw | 10'd1) + tab[s][ref_k];
      want_dout = sum < 0 ? 13'd0 : sum > 8191 ? 13'd8191 : 13'(sum);
      covered[s][ref_k]++;
      if (sum < 0) clamp_lo[s]++;
      if (sum > 8191) clamp_hi[s]++;
    end
    -> sb_edge;
    #2;
    if (ref_cyc < 0) begin
      check("TRK_TOP idle", trk_top, 0);
      check("TRK_IN idle", trk_in, 0);
      check("DRV_EN idle", drv_en, 0);
      check("CMP_EN_N idle", cmp_en_n, 1);
    end else begin
      check("TRK_TOP", trk_top, ref_cyc <= 3);
      check("TRK_IN", trk_in, ref_cyc <= 4);
      check("DRV_EN", drv_en, ref_cyc >= 6 && ref_cyc <= 30);
      check("CMP_EN_N", cmp_en_n, !(ref_cyc >= 6 && ref_cyc <= 30));
      if (ref_cyc >= 6 && ref_cyc <= 30) check("test code D", dac, ref_code);
    end
    check("DRDY", drdy, registers);
    if (registers) begin
      conversions++;
      check("RAW", raw, ref_raw);
      check("k", u_ctrl.ones, ref_k);   // the logic's ones counter, read inside it
      check("DOUT", dout, want_dout);
      held = 1;
      held_dout = want_dout;
      held_raw = ref_raw;
    end else if (held && !in_reset()) begin
      check("DOUT held", dout, held_dout);
      check("RAW held", raw, held_raw);
    end
  end

  // Reset and power-down idle the analog controls and DRDY at once.
  always @(negedge rst_n or posedge pd) begin
    last_cut = $realtime;
    ref_cyc = -1;
    ref_sync = 0;
    held = 0;
    #1;
    check("TRK_TOP at the cut", trk_top, 0);
    check("TRK_IN at the cut", trk_in, 0);
    check("DRV_EN at the cut", drv_en, 0);
    check("CMP_EN_N at the cut", cmp_en_n, 1);
    check("DRDY at the cut", drdy, 0);
  end

  // Outputs move only at a rising edge or a cut.
  always @(trk_top or trk_in or drv_en or cmp_en_n or dac or dout or raw or drdy)
    if ($realtime > 20.0) begin
      checks++;
      if ($realtime - last_edge > 1.0 && $realtime - last_cut > 1.0)
        fail("an output moved away from a rising edge");
    end
  always @(posedge drdy) drdy_pulses++;

  // Stimulus: each step waits for the scoreboard's edge, then acts inside the cycle.
  int seed = 2026;
  real lsb;
  function automatic real uniform();
    return $unsigned($random(seed)) / 4294967296.0;
  endfunction
  function automatic int pick(input int lo, input int hi);
    return lo + $unsigned($random(seed)) % (hi - lo + 1);
  endfunction
  task automatic set_input(input real vin_lsb);
    vinp = vcm + vin_lsb * lsb / 2;
    vinn = vcm - vin_lsb * lsb / 2;
  endtask
  task automatic to_cycle(input int n);
    do @(sb_edge); while (ref_cyc != n);
  endtask

  // One whole conversion, from just after its rising 0 to just after the next. SIGMA_SEL:
  //   mode 0  the table set in cycle 0, after the edge that registered the last DOUT
  //   mode 1  the table set in cycle m (1..30)
  //   mode 2  another table from cycle 0, this one in cycle 31, before the registering edge
  //   mode 3  this table in cycle 0, another in cycle m, this one again in cycle m2 (m < m2 <= 31)
  // Whatever the mode, DOUT must use the value present at the rising 0 that registers it.
  task automatic whole(input real vin_lsb, input int mode, input logic [1:0] target);
    logic [1:0] other;
    int m, m2;
    other = 2'(target + pick(1, 3));
    m = pick(1, 30);
    m2 = pick(m + 1, 31);
    #(pick(10, 30));
    set_input(vin_lsb);
    if (mode == 0 || mode == 3) sigma_sel = target;
    if (mode == 2) sigma_sel = other;
    for (int n = 1; n < 32; n++) begin
      @(sb_edge);
      #(pick(5, 150));
      if (mode == 1 && n == m) sigma_sel = target;
      if (mode == 2 && n == 31) sigma_sel = target;
      if (mode == 3 && n == m) sigma_sel = other;
      if (mode == 3 && n == m2) sigma_sel = target;
    end
    @(sb_edge);
  endtask

  // A conversion cut by PD or RST_N at cycle n, held over h rising edges; returns just after the
  // rising 0 that starts the first conversion after the release.
  task automatic cut(input bit by_pd, input int n, input int h, input real at, input real off);
    if (n != 0) to_cycle(n);
    #(at);
    if (by_pd) pd = 1'b1;
    else rst_n = 1'b0;
    if (h == 0) #20;
    else begin
      repeat (h) @(sb_edge);
      #(off);
    end
    if (by_pd) pd = 1'b0;
    else rst_n = 1'b1;
    to_cycle(0);
  endtask

  initial begin : plan
    int least;
    vref = 1.0;
    vcm = vref / 2;
    lsb = vref / 512;
    set_input(0.0);
    sigma_sel = 2'd1;
    pd = 1'b0;
    #10 rst_n = 1'b0;
    repeat (3) @(sb_edge);
    #40 rst_n = 1'b1;
    to_cycle(0);
    // inputs over the full scale, every table and SIGMA_SEL mode
    for (int c = 0; c < SWEEP; c++)
      whole(-510.0 + 1020.0 * uniform(), (c / 4) % 4, 2'(c));
    // inputs at both ends, where T[k] would pass 0 and 8191
    for (int s = 0; s < 4; s++)
      for (int j = 0; j < ENDS; j++) begin
        whole(-513.5 + 0.25 * j, 0, 2'(s));
        whole(510.5 + 0.25 * j, 0, 2'(s));
      end
    // PD, then RST_N, asserted in every cycle 0..31; a whole conversion after each release
    for (int by_pd = 1; by_pd >= 0; by_pd--)
      for (int n = 0; n < 32; n++) begin
        cut(by_pd, n, n % 4, n % 2 ? 110.0 : 40.0, (n / 2) % 2 ? 110.0 : 40.0);
        whole(-510.0 + 1020.0 * uniform(), 0, 2'(pick(0, 3)));
      end
    #5;
    // what the plan must have reached
    for (int s = 0; s < 4; s++) begin
      for (int k = 0; k < 16; k++)
        if (covered[s][k] == 0) fail($sformatf("no conversion with k = %0d on table %0d", k, s));
      if (clamp_lo[s] == 0) fail($sformatf("no conversion clamped at 0 on table %0d", s));
      if (clamp_hi[s] == 0) fail($sformatf("no conversion clamped at 8191 on table %0d", s));
    end
    least = covered[0][0];
    for (int s = 0; s < 4; s++)
      for (int k = 0; k < 16; k++) least = covered[s][k] < least ? covered[s][k] : least;
    $display("reached: at least %0d conversions at each table and k; clamped at 0 %0d %0d %0d %0d, at 8191 %0d %0d %0d %0d (tables 0..3)",
             least, clamp_lo[0], clamp_lo[1], clamp_lo[2], clamp_lo[3], clamp_hi[0], clamp_hi[1], clamp_hi[2], clamp_hi[3]);
    check("DRDY pulses", 16'(drdy_pulses), 16'(conversions));
    check("whole conversions", 16'(conversions), 16'(SWEEP + 8 * ENDS + 64));
    $display("checks = %0d", checks);
    $display("conversions = %0d", conversions);
    $display("failures = %0d", failures);
    $display("ladse_logic_tb: end");
    $finish;
  end
endmodule
