// Reset test: no unknown output after reset

`timescale 1ps / 1fs

module isletclk_reset_tb;

  logic fbd = 1'b0, rst_n = 1'b1, sgn = 1'b0;

  logic [3:0]         n;
  logic [63:0]        th;
  logic [5:0]         pa;
  logic [2:0]         band;
  logic [3:0]         icp;
  logic [15:0]        x;
  logic signed [13:0] ierr_code;
  logic               clip, dtc_short, settled;
  wire  [31:0]        out2, out1, out0;

  isletclk_logic dut (
    .fbd         (fbd),
    .rst_n       (rst_n),
    .sgn         (sgn),
    .restart     (1'b0),
    .band_preset (3'd4),
    .icp_preset  (4'd7),
    .x_preset    (16'd19661),
    .nint        (4'd10),
    .frac        (20'd699051),
    .frac_en     (1'b1),
    .dither_en   (1'b1),
    .lms_en      (1'b1),
    .cal_mode    (1'b1),
    .mu_cal      (5'd12),
    .mu_track    (5'd16),
    .n           (n),
    .th          (th),
    .pa          (pa),
    .band        (band),
    .icp         (icp),
    .x           (x),
    .ierr_code   (ierr_code),
    .clip        (clip),
    .dtc_short   (dtc_short),
    .settled     (settled)
  );

  isletclk_cosim cosim (
    .in   ({fbd, sgn, rst_n}),
    .out2 (out2),
    .out1 (out1),
    .out0 (out0)
  );

  int passed = 0, failed = 0, unknowns = 0;
  int seed = 3;

  // Count unknown output bits
  function automatic int unknown_bits();
    logic [127:0] outputs;
    logic [95:0]  vector;
    int           bad;

    outputs = {n, th, pa, band, icp, x, ierr_code, clip, dtc_short, settled};
    vector  = {out2, out1, out0};
    bad = 0;
    for (int i = 0; i < 128; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        bad++;
    for (int i = 0; i < 96; i++)
      if (vector[i] !== 1'b0 && vector[i] !== 1'b1)
        bad++;
    return bad;
  endfunction

  task automatic probe(input string where);
    int bad;

    bad = unknown_bits();
    unknowns += bad;
    if (bad == 0) begin
      passed++;
    end else begin
      failed++;
      $display("  FAIL: %0d unknown output bits %s", bad, where);
    end
  endtask

  task automatic clock(input int edges, input string where);
    for (int k = 0; k < edges; k++) begin
      #2000 fbd = 1'b1;
      #100 probe($sformatf("%s, edge %0d", where, k));
      #1400 fbd = 1'b0;
      sgn = $urandom(seed) % 2;
      #6500;
    end
  endtask

  initial begin
    // Check that the probe sees the unknown state before any reset
    #100;
    if (unknown_bits() > 0) begin
      passed++;
      $display("  probe sees %0d unknown bits before reset", unknown_bits());
    end else begin
      failed++;
      $display("  FAIL: probe sees no unknown bit before reset");
    end

    // Assert reset with the clock stopped
    $display("reset test: reset without a clock");
    #4900 rst_n = 1'b0;
    #100 probe("after reset with no clock");
    #5000;

    $display("reset test: clocks in reset, release, run");
    clock(4, "in reset");
    rst_n = 1'b1;
    clock(64, "after release");
    $display("  codes after release: n %0d, D %0d, pa %0d, band %0d, icp %0d, x %.4f",
             n, $countones(th), pa, band, icp, x / 32768.0);

    // Reset again while running
    $display("reset test: reset while running");
    #1234 rst_n = 1'b0;
    #100 probe("after a reset while running");
    clock(2, "in second reset");
    rst_n = 1'b1;
    clock(16, "after second release");

    $display("reset_unknowns = %0d", unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
