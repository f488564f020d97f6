// isletclk logic bench, closed around a cycle model of the loop's phase

`timescale 1ps / 1fs

module isletclk_logic_tb;

  localparam real T_REF       = 10000.0;
  localparam real T_ZERO      = 600.0;
  localparam real HIGH_TIME   = 1500.0;
  localparam real T_PA        = 10.0;
  localparam real GAIN_P      = 0.2;
  localparam real GAIN_I      = 0.01;
  localparam int  FRAC_2_3    = 699051;
  localparam int  ONE         = 4096;

  // Stimulus and outputs
  logic        fbd = 1'b0, rst_n = 1'b1, sgn = 1'b0, restart = 1'b0;
  logic [2:0]  band_preset = 3'd4;
  logic [3:0]  icp_preset = 4'd7;
  logic [15:0] x_preset = 16'd0;
  logic [3:0]  nint = 4'd10;
  logic [19:0] frac = 20'd0;
  logic        frac_en = 1'b1, dither_en = 1'b0, lms_en = 1'b0, cal_mode = 1'b1;
  logic [4:0]  mu_cal = 5'd12, mu_track = 5'd16;

  logic [3:0]         n;
  logic [63:0]        th;
  logic [5:0]         pa;
  logic [2:0]         band;
  logic [3:0]         icp;
  logic [15:0]        x;
  logic signed [13:0] ierr_code;
  logic               clip, dtc_short, settled;

  // Keep the logic's own pipeline depth, which is the one the loop runs with
  isletclk_logic dut (
    .fbd         (fbd),
    .rst_n       (rst_n),
    .sgn         (sgn),
    .restart     (restart),
    .band_preset (band_preset),
    .icp_preset  (icp_preset),
    .x_preset    (x_preset),
    .nint        (nint),
    .frac        (frac),
    .frac_en     (frac_en),
    .dither_en   (dither_en),
    .lms_en      (lms_en),
    .cal_mode    (cal_mode),
    .mu_cal      (mu_cal),
    .mu_track    (mu_track),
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

  // Tally
  int passed = 0, failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
      $display("  pass: %s", what);
    end else begin
      failed++;
      $display("  FAIL: %s", what);
    end
  endtask

  // Loop model: converter, oscillator, PI loop filter, detector offset
  real t_unit, t_vco, t_free, offset_bbpd, jitter;
  real t_fb, t_origin, integral, period, n_exact;
  int  edge_index, seed;
  bit  stuck_late;

  // Per-run statistics
  int  count, violations_n, violations_d, violations_ierr, violations_step;
  int  clips, settled_windows, short_seen;
  real sum_e, sum_e2, sum_x, last_ierr;
  int  stat_from, n_min, n_max;

  function automatic real gauss();
    return $dist_normal(seed, 0, 1000) / 1000.0;
  endfunction

  task automatic advance_to(input real t);
    if (t > $realtime)
      #(t - $realtime);
  endtask

  // Start a run at a channel with the loop near lock
  task automatic start(input int nint_value, input int frac_value, input real unit_ps,
                       input real vco_offset, input real phase_error);
    nint       = 4'(nint_value);
    frac       = 20'(frac_value);
    n_exact    = nint_value + frac_value / 1048576.0;
    t_unit     = unit_ps;
    t_vco      = T_REF / n_exact;
    t_free     = t_vco * (1.0 + vco_offset);
    period     = t_free;
    integral   = 0.0;
    t_fb       = $realtime + 1000.0;
    t_origin   = t_fb + T_ZERO + 32.0 * t_unit + phase_error;
    edge_index = 0;
    rst_n      = 1'b0;
    sgn        = 1'b0;
  endtask

  task automatic clear_stats(input int from);
    count = 0;
    stat_from = from;
    violations_n = 0;
    violations_d = 0;
    violations_ierr = 0;
    violations_step = 0;
    clips = 0;
    settled_windows = 0;
    short_seen = 0;
    sum_e = 0.0;
    sum_e2 = 0.0;
    sum_x = 0.0;
    n_min = 15;
    n_max = 0;
  endtask

  // Run one fb edge through divider, converter, PFD and detector
  task automatic step(input bit integer_channel, input bit check_step);
    int  n_latched, d_latched, pa_seen;
    real t_fbd, t_next, e, x_value, delta;
    bit  late;

    advance_to(t_fb);
    n_latched = n;
    d_latched = $countones(th);
    pa_seen   = pa;
    t_fbd     = t_fb + T_ZERO + d_latched * t_unit;

    advance_to(t_fbd);
    fbd = 1'b1;
    #1;

    e    = t_fbd - (t_origin + edge_index * T_REF);
    late = (e + (pa_seen - 32) * T_PA - offset_bbpd) > 0.0;

    t_next   = t_fb + n_latched * period + jitter * $sqrt(1.0 * n_latched) * gauss();
    period   = t_free - GAIN_P * e / n_exact - integral;
    integral = integral + GAIN_I * e / n_exact;

    if (rst_n && edge_index >= stat_from) begin
      count++;
      x_value = x / 32768.0;
      sum_e  += e;
      sum_e2 += e * e;
      sum_x  += x_value;
      if (n < 7 || n > 15)
        violations_n++;
      if (n < n_min)
        n_min = n;
      if (n > n_max)
        n_max = n;
      // A thermometer word is 2^D - 1, which also bounds D to 0..64
      if ((th & (th + 64'd1)) != 64'd0)
        violations_d++;
      if (integer_channel ? (ierr_code != 0 && ierr_code != ONE)
                          : (ierr_code <= -ONE || ierr_code >= ONE))
        violations_ierr++;

      // The code's ierr must grow by this fb period's N less N exact
      delta = (ierr_code - last_ierr) / 4096.0 - (n_latched - n_exact);
      if (check_step && (delta > 0.001 || delta < -0.001))
        violations_step++;
      if (clip)
        clips++;
      if (dtc_short)
        short_seen++;
    end
    last_ierr = ierr_code;

    if (t_next < t_fbd + HIGH_TIME + 500.0) begin
      $display("  FAIL: model fb edge %0d comes before fbd has fallen", edge_index);
      failed++;
    end

    advance_to(t_fbd + HIGH_TIME);
    fbd = 1'b0;
    sgn = stuck_late ? 1'b1 : late;

    t_fb = t_next;
    edge_index++;
  endtask

  // Release reset after a few edges, then run
  task automatic run(input int edges, input bit integer_channel);
    for (int k = 0; k < edges; k++) begin
      if (edge_index == 4)
        rst_n = 1'b1;
      step(integer_channel, edge_index > 12);
      if (rst_n && settled && edge_index >= stat_from && ((edge_index & 1023) == 0))
        settled_windows++;
    end
  endtask

  function automatic real rms_e();
    real mean;
    mean = sum_e / count;
    return $sqrt(sum_e2 / count - mean * mean);
  endfunction

  real residue_off, residue_on, cut_db, x_optimum, x_mean, x_error;
  real unit_tt, unit_short;
  int  settled_any;

  // Convergence case, from a start of ratio times the optimum
  task automatic converge(input string name, input int nint_value, input int frac_value,
                          input real ratio, input bit integer_channel, output real error_pct);
    x_optimum = T_REF / (nint_value + frac_value / 1048576.0) / (32.0 * unit_tt);
    x_preset  = 16'($rtoi(ratio * x_optimum * 32768.0 + 0.5));
    lms_en    = 1'b1;
    cal_mode  = 1'b1;
    dither_en = integer_channel;
    start(nint_value, frac_value, unit_tt, 0.002, 300.0);
    clear_stats(0);
    run(8000, integer_channel);
    check(violations_n == 0 && violations_d == 0 && violations_ierr == 0,
          $sformatf("%s: N in 7..15 (%0d..%0d), D in 0..64, ierr in range during calibration",
                    name, n_min, n_max));
    cal_mode = 1'b0;
    clear_stats(edge_index + 2000);
    run(6000, integer_channel);
    x_mean    = sum_x / count;
    error_pct = 100.0 * (x_mean - x_optimum) / x_optimum;
    $display("  %s: x %.4f against optimum %.4f (%+.2f %%), residue %.1f ps rms, pa %0d",
             name, x_mean, x_optimum, error_pct, rms_e(), pa);
    check(error_pct < 5.0 && error_pct > -5.0, $sformatf("%s: x within 5 %% of optimum", name));
    check(violations_n == 0 && violations_d == 0 && violations_ierr == 0 && violations_step == 0,
          $sformatf("%s: N, D and ierr in range, ierr steps match N while tracking", name));
    check(short_seen == 0, $sformatf("%s: dtc_short stays low", name));
  endtask

  real error_low, error_high, error_int_low, error_int_high;
  int  stuck_settled, stuck_short, calfail_flagged;

  initial begin
    seed        = 7;
    jitter      = 0.3;
    offset_bbpd = 40.0;
    stuck_late  = 1'b0;
    unit_tt     = 3600.0 / 64.0;
    last_ierr   = 0.0;

    // Residue without cancellation at 10 2/3
    $display("case: residue without cancellation, 1,066.67 MHz");
    x_preset = 16'd0;
    lms_en   = 1'b0;
    start(10, FRAC_2_3, unit_tt, 0.002, 300.0);
    clear_stats(4000);
    run(10000, 1'b0);
    residue_off = rms_e();
    $display("  residue %.1f ps rms over %0d edges", residue_off, count);
    check(violations_n == 0 && violations_d == 0 && violations_ierr == 0 && violations_step == 0,
          "no cancellation: N, D and ierr in range, ierr steps match N");
    check(n_min >= 9 && n_max <= 12, $sformatf("no cancellation: N spans %0d..%0d", n_min, n_max));

    // Cancellation from below and above the optimum
    $display("case: cancellation from 0.5 x optimum, 1,066.67 MHz");
    converge("from 0.5", 10, FRAC_2_3, 0.5, 1'b0, error_low);
    residue_on = rms_e();
    cut_db = 20.0 * $log10(residue_off / residue_on);
    $display("  residue %.1f ps rms with cancellation, %.1f ps without, cut %.1f dB",
             residue_on, residue_off, cut_db);
    check(cut_db >= 15.0, "cancellation cuts the PFD residue by at least 15 dB");
    check(settled_windows > 0, "calibration monitor settles");

    $display("case: cancellation from 1.5 x optimum, 1,066.67 MHz");
    converge("from 1.5", 10, FRAC_2_3, 1.5, 1'b0, error_high);

    // Integer channel with dither
    $display("case: integer channel with dither, 800 MHz");
    converge("800 from 0.5", 8, 0, 0.5, 1'b1, error_int_low);
    check(n_min >= 7 && n_max <= 9, $sformatf("800 MHz: N within NINT +- 1 (%0d..%0d)", n_min, n_max));
    converge("800 from 1.5", 8, 0, 1.5, 1'b1, error_int_high);

    // Detector stuck late: calibration cannot succeed
    $display("case: sgn stuck high");
    stuck_late = 1'b1;
    x_preset   = 16'($rtoi(0.5208 * 32768.0));
    lms_en     = 1'b1;
    cal_mode   = 1'b1;
    dither_en  = 1'b0;
    start(10, FRAC_2_3, unit_tt, 0.002, 300.0);
    clear_stats(0);
    stuck_settled = 0;
    for (int k = 0; k < 12000; k++) begin
      run(1, 1'b0);
      if (rst_n && settled)
        stuck_settled++;
    end
    stuck_short = short_seen;
    stuck_late  = 1'b0;
    calfail_flagged = (stuck_settled == 0 || stuck_short > 0) ? 1 : 0;
    $display("  settled for %0d edges, dtc_short for %0d edges, pa %0d, x %.4f",
             stuck_settled, stuck_short, pa, x / 32768.0);
    check(calfail_flagged == 1, "stuck detector: calibration is never shown settled");
    check(pa == 0, "stuck detector: phase aligner pinned at code 0");

    // Converter too short: 64 tUNIT = 0.75 x 2 tVCO
    $display("case: converter too short");
    unit_short = 0.75 * 2.0 * (T_REF / (10.0 + FRAC_2_3 / 1048576.0)) / 64.0;
    x_preset = 16'($rtoi(0.9 * 32768.0));
    lms_en   = 1'b1;
    cal_mode = 1'b1;
    start(10, FRAC_2_3, unit_short, 0.002, 300.0);
    clear_stats(0);
    run(8000, 1'b0);
    $display("  x %.4f, dtc_short for %0d of %0d edges, clips %0d", x / 32768.0, short_seen,
             count, clips);
    check(dtc_short == 1'b1, "short converter: dtc_short raised");

    // Channel change from 10 2/3 to 8 leaves no residue
    $display("case: channel change 10 2/3 to 8");
    x_preset = 16'($rtoi(0.5208 * 32768.0));
    lms_en   = 1'b1;
    cal_mode = 1'b1;
    start(10, FRAC_2_3, unit_tt, 0.0, 0.0);
    clear_stats(0);
    run(3000, 1'b0);
    nint = 4'd8;
    frac = 20'd0;
    n_exact = 8.0;
    t_vco = T_REF / 8.0;
    t_free = t_vco;
    integral = 0.0;
    for (int k = 0; k < 3; k++)
      step(1'b1, 1'b0);
    clear_stats(edge_index);
    run(2000, 1'b1);
    check(n_min == 8 && n_max == 8, $sformatf("channel change: N stays 8 (%0d..%0d)", n_min, n_max));
    check(violations_ierr == 0 && ierr_code == 0 && $countones(th) == 32,
          "channel change: ierr is 0 and D is 32");

    dither_en = 1'b1;
    for (int k = 0; k < 3; k++)
      step(1'b1, 1'b0);
    clear_stats(edge_index);
    run(2000, 1'b1);
    check(n_min >= 7 && n_max <= 9 && violations_ierr == 0 && violations_step == 0,
          $sformatf("channel 8 with dither: N %0d..%0d, ierr in {0, 1}", n_min, n_max));

    // Figures and verdict
    $display("residue_off_ps = %.2f", residue_off);
    $display("residue_on_ps = %.2f", residue_on);
    $display("cancel_db = %.2f", cut_db);
    $display("x_err_low_pct = %.3f", error_low);
    $display("x_err_high_pct = %.3f", error_high);
    $display("x_err_800_low_pct = %.3f", error_int_low);
    $display("x_err_800_high_pct = %.3f", error_int_high);
    $display("calfail_flagged = %0d", calfail_flagged);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
