// Reset test: no unknown output after reset

`timescale 1ps / 1fs

module isletclk_reset_tb;

  localparam logic [15:0] PRESET_CTRL = 16'h003f;
  localparam logic [31:0] PRESET_ICP  = 32'h98765432;
  localparam logic [19:0] FRAC_2_3    = 20'd699051;

  logic refclk = 1'b0, fbd = 1'b0, rst_n = 1'b1, sgn = 1'b0;
  logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [5:0]  paddr = 6'd0;
  logic [15:0] pwdata = 16'd0;

  typedef struct packed {
    logic [15:0] prdata;
    logic        pready, pslverr;
    logic [3:0]  n;
    logic [63:0] th;
    logic [5:0]  pa;
    logic [2:0]  band;
    logic [3:0]  icp;
    logic        pfd_en, hold, dcc_en;
    logic        lock, lol, cal_done, dtc_short;
    logic [15:0] x;
  } outputs_t;

  outputs_t soc, preset;

  // Reset values as in the SoC
  isletclk_digital soc_dut (
    .refclk (refclk), .rst_n (rst_n), .fbd (fbd), .sgn (sgn),
    .psel (psel), .penable (penable), .pwrite (pwrite), .paddr (paddr), .pwdata (pwdata),
    .prdata (soc.prdata), .pready (soc.pready), .pslverr (soc.pslverr),
    .n (soc.n), .th (soc.th), .pa (soc.pa), .band (soc.band), .icp (soc.icp),
    .pfd_en (soc.pfd_en), .\force (soc.hold), .dcc_en (soc.dcc_en),
    .lock (soc.lock), .lol (soc.lol), .cal_done (soc.cal_done), .dtc_short (soc.dtc_short),
    .x (soc.x)
  );

  // Reset values of the preset start used by the loop's co-simulation
  isletclk_digital #(
    .CTRL_RESET        (PRESET_CTRL),
    .NINT_RESET        (4'd10),
    .FRAC_RESET        (FRAC_2_3),
    .BAND_PRESET_RESET (3'd4),
    .X_PRESET_RESET    (16'd17067),
    .ICP_RESET         (PRESET_ICP)
  ) preset_dut (
    .refclk (refclk), .rst_n (rst_n), .fbd (fbd), .sgn (sgn),
    .psel (1'b0), .penable (1'b0), .pwrite (1'b0), .paddr (paddr), .pwdata (16'd0),
    .prdata (preset.prdata), .pready (preset.pready), .pslverr (preset.pslverr),
    .n (preset.n), .th (preset.th), .pa (preset.pa), .band (preset.band), .icp (preset.icp),
    .pfd_en (preset.pfd_en), .\force (preset.hold), .dcc_en (preset.dcc_en),
    .lock (preset.lock), .lol (preset.lol), .cal_done (preset.cal_done),
    .dtc_short (preset.dtc_short), .x (preset.x)
  );

  int passed = 0, failed = 0, unknowns = 0;
  int seed = 3;
  bit counting = 1'b0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("  FAIL: %s", what);
    end
  endtask

  function automatic int unknown_bits(input outputs_t word);
    int bad;

    bad = 0;
    for (int i = 0; i < $bits(outputs_t); i++)
      if (word[i] !== 1'b0 && word[i] !== 1'b1)
        bad++;
    return bad;
  endfunction

  task automatic probe(input string where);
    int bad_soc, bad_preset;

    bad_soc    = unknown_bits(soc);
    bad_preset = unknown_bits(preset);
    if (counting)
      unknowns += bad_soc + bad_preset;
    check(bad_soc == 0, $sformatf("%0d unknown SoC output bits %s", bad_soc, where));
    check(bad_preset == 0, $sformatf("%0d unknown preset output bits %s", bad_preset, where));
  endtask

  // Check the codes that reset must give
  task automatic check_reset_values(input string where, input bit with_preset);
    check(soc.n == 4'd10 && soc.th == {32'd0, {32{1'b1}}} && soc.pa == 6'd32,
          $sformatf("SoC n %0d, D %0d, pa %0d %s", soc.n, $countones(soc.th), soc.pa, where));
    check(soc.band == 3'd4 && soc.icp == 4'd7 && soc.x == 16'd19661,
          $sformatf("SoC band %0d, icp %0d, x %0d %s", soc.band, soc.icp, soc.x, where));
    check(soc.hold && !soc.pfd_en && !soc.dcc_en,
          $sformatf("SoC force %b, pfd_en %b, dcc_en %b %s", soc.hold, soc.pfd_en, soc.dcc_en, where));
    check(!soc.lock && !soc.lol && !soc.cal_done && !soc.dtc_short,
          $sformatf("SoC flags low %s", where));
    check(soc.pready && !soc.pslverr, $sformatf("SoC pready high, pslverr low %s", where));
    if (!with_preset)
      return;
    check(preset.n == 4'd10 && preset.band == 3'd4 && preset.icp == 4'd6 && preset.x == 16'd17067,
          $sformatf("preset n %0d, band %0d, icp %0d, x %0d %s", preset.n, preset.band, preset.icp,
                    preset.x, where));
    check(!preset.hold && !preset.pfd_en && preset.dcc_en,
          $sformatf("preset force %b, pfd_en %b, dcc_en %b %s", preset.hold, preset.pfd_en,
                    preset.dcc_en, where));
  endtask

  // Reference at 100 MHz, fbd at 106.7 MHz with no fixed phase to it
  task automatic run(input int cycles, input string where);
    fork
      for (int k = 0; k < cycles; k++) begin
        #5000 refclk = 1'b1;
        #5000 refclk = 1'b0;
      end
      for (int k = 0; k < cycles; k++) begin
        #3187 fbd = 1'b1;
        #100 probe($sformatf("%s, fbd edge %0d", where, k));
        #1400 fbd = 1'b0;
        sgn = $urandom(seed) % 2;
        #4687;
      end
    join
  endtask

  // Count fbd edges from force falling to pfd_en
  int  edges = 0, force_edge = -1, pfd_edge = -1, preset_pfd_edge = -1;
  bit  pfd_with_force = 1'b0;

  always @(posedge fbd)
    edges++;

  always @(negedge soc.hold)
    force_edge = edges;

  always @(posedge soc.pfd_en)
    pfd_edge = edges;

  always @(posedge preset.pfd_en)
    if (preset_pfd_edge < 0)
      preset_pfd_edge = edges;

  always @(soc.pfd_en, soc.hold, preset.pfd_en, preset.hold)
    if ((soc.pfd_en === 1'b1 && soc.hold !== 1'b0) || (preset.pfd_en === 1'b1 && preset.hold !== 1'b0))
      pfd_with_force = 1'b1;

  task automatic apb_write(input logic [5:0] address, input logic [15:0] data);
    @(posedge refclk) #1;
    psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data;
    @(posedge refclk) #1;
    penable = 1'b1;
    @(posedge refclk) #1;
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0; paddr = 6'd0;
  endtask

  int bad_reads, release_edge;

  initial begin
    // Check that the probe sees the unknown state before any reset
    #100;
    if (unknown_bits(soc) > 0 && unknown_bits(preset) > 0) begin
      passed++;
      $display("  probe sees %0d and %0d unknown bits before reset", unknown_bits(soc),
               unknown_bits(preset));
    end else begin
      failed++;
      $display("  FAIL: probe sees no unknown bit before reset");
    end
    counting = 1'b1;

    $display("reset test: reset without a clock");
    #4900 rst_n = 1'b0;
    #100 probe("after reset with no clock");
    check_reset_values("after reset with no clock", 1'b1);
    #5000;

    $display("reset test: clocks in reset, release, run");
    run(4, "in reset");
    check_reset_values("with clocks in reset", 1'b1);
    rst_n = 1'b1;
    release_edge = edges;
    run(64, "after release");
    check_reset_values("after release", 1'b0);
    $display("  SoC codes: n %0d, D %0d, pa %0d, band %0d, icp %0d, force %b, pfd_en %b",
             soc.n, $countones(soc.th), soc.pa, soc.band, soc.icp, soc.hold, soc.pfd_en);
    $display("  preset codes: n %0d, D %0d, pa %0d, band %0d, icp %0d, force %b, pfd_en %b",
             preset.n, $countones(preset.th), preset.pa, preset.band, preset.icp, preset.hold,
             preset.pfd_en);
    $display("  preset start: pfd_en on fbd edge %0d after reset release", preset_pfd_edge - release_edge);
    check(preset_pfd_edge - release_edge == 9, "preset start: pfd_en 9 fbd edges after release");

    $display("reset test: registers read back known");
    bad_reads = 0;
    for (int a = 0; a < 64; a++) begin
      paddr = 6'(a);
      #1;
      if (unknown_bits(soc) != 0 || unknown_bits(preset) != 0)
        bad_reads++;
    end
    paddr = 6'd0;
    check(bad_reads == 0, $sformatf("%0d addresses read back unknown", bad_reads));

    $display("reset test: preset start through CTRL");
    fork
      run(48, "after the CTRL write");
      apb_write(6'h00, PRESET_CTRL);
    join
    $display("  pfd_en on fbd edge %0d after force fell", pfd_edge - force_edge);
    check(force_edge >= 0 && pfd_edge - force_edge == 4, "pfd_en rises 4 fbd edges after force falls");

    check(soc.band == 3'd4 && soc.icp == 4'd7, "SoC after the CTRL write: preset band and its icp");

    // Reset again while running
    $display("reset test: reset while running");
    #1234 rst_n = 1'b0;
    #100 probe("after a reset while running");
    check_reset_values("after a reset while running", 1'b1);
    run(2, "in second reset");
    rst_n = 1'b1;
    run(16, "after second release");
    check(!pfd_with_force, "pfd_en never high while force is high");

    $display("reset_unknowns = %0d", unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
