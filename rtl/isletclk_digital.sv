// isletclk logic top

module isletclk_digital #(
  parameter logic [15:0] CTRL_RESET        = 16'h0000, // bit0 enable, bit1 frac_en, bit2 lms_en, bit3 dcc_en, bit4 dither_en, bit5 preset
  parameter logic [3:0]  NINT_RESET        = 4'd10,
  parameter logic [19:0] FRAC_RESET        = 20'd0,
  parameter logic [2:0]  BAND_PRESET_RESET = 3'd4,
  parameter logic [15:0] X_PRESET_RESET    = 16'd19661, // unsigned 1.15
  parameter logic [31:0] ICP_RESET         = 32'h77777778, // ICP7 in [31:28] .. ICP0 in [3:0]
  parameter logic [9:0]  MU_RESET          = {5'd16, 5'd12} // tracking, calibration exponents
) (
  input  logic        refclk, rst_n, fbd, sgn,
  input  logic        psel, penable, pwrite,
  input  logic [5:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready, pslverr,
  output logic [3:0]  n,
  output logic [63:0] th,
  output logic [5:0]  pa,
  output logic [2:0]  band,
  output logic [3:0]  icp,
  output logic        pfd_en, \force , dcc_en,
  output logic        lock, lol, cal_done, dtc_short,
  output logic [15:0] x
);

  localparam int  COUNT_BITS   = 12;
  localparam int  CONTROL_BITS = 65;
  localparam int  STATUS_BITS  = 18;

  // Start at ACQUIRE out of reset when the reset CTRL asks for preset
  localparam logic START_PRESET = CTRL_RESET[0] && CTRL_RESET[5];

  localparam logic [CONTROL_BITS-1:0] CONTROL_RESET = {
    !START_PRESET, 2'd0, 1'b1, 1'b0,
    CTRL_RESET[2], CTRL_RESET[1], CTRL_RESET[4],
    NINT_RESET, FRAC_RESET, BAND_PRESET_RESET, ICP_RESET[4 * BAND_PRESET_RESET +: 4],
    X_PRESET_RESET, MU_RESET[4:0], MU_RESET[9:5]
  };

  localparam logic [STATUS_BITS-1:0] STATUS_RESET = {X_PRESET_RESET, 2'b00};

  logic rst_ref_n, rst_fbd_n, rst_core_n;

  // Reference domain signals
  logic        enable, frac_en, lms_en, dither_en, preset_start, search_start;
  logic [3:0]  nint;
  logic [19:0] frac;
  logic [2:0]  band_preset, band_ref;
  logic [15:0] x_preset;
  logic [31:0] icp_table;
  logic [4:0]  mu_cal, mu_track;
  logic [2:0]  state;
  logic        force_ref, cal_mode_ref, judge_ref, cal_fail;
  logic [1:0]  epoch_ref;
  logic [15:0] status, x_ref;
  logic        dtc_short_ref, settled_ref;

  logic [COUNT_BITS-1:0]   gray_fbd, gray_ref, fbd_count;
  logic [CONTROL_BITS-1:0] control_ref, control_fbd;
  logic [STATUS_BITS-1:0]  status_fbd, status_ref;

  // fbd domain signals
  logic        force_next, cal_mode, judge, lms_fbd, frac_en_fbd, dither_fbd;
  logic [1:0]  epoch, epoch_last;
  logic [3:0]  nint_fbd, icp_fbd;
  logic [19:0] frac_fbd;
  logic [2:0]  band_fbd;
  logic [15:0] x_preset_fbd;
  logic [4:0]  mu_cal_fbd, mu_track_fbd;
  logic        started, running, running_last, begin_run;
  logic [1:0]  settle;
  logic        settled;

  // The bench-only datapath outputs go nowhere in the top
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [13:0] ierr_code;
  logic               clip;
  /* verilator lint_on UNUSEDSIGNAL */

  isletclk_reset_sync u_ref_reset (
    .clk        (refclk),
    .rst_n      (rst_n),
    .rst_sync_n (rst_ref_n)
  );

  // Release the fbd-side control on the same edge as the datapath, which synchronizes its
  // reset once more, so the pfd_en count and the modulator clear cannot slip by an edge
  isletclk_reset_sync u_fbd_reset (
    .clk        (fbd),
    .rst_n      (rst_n),
    .rst_sync_n (rst_fbd_n)
  );

  isletclk_reset_sync u_core_reset (
    .clk        (fbd),
    .rst_n      (rst_fbd_n),
    .rst_sync_n (rst_core_n)
  );

  isletclk_regs #(
    .CTRL_RESET        (CTRL_RESET),
    .NINT_RESET        (NINT_RESET),
    .FRAC_RESET        (FRAC_RESET),
    .BAND_PRESET_RESET (BAND_PRESET_RESET),
    .X_PRESET_RESET    (X_PRESET_RESET),
    .ICP_RESET         (ICP_RESET),
    .MU_RESET          (MU_RESET)
  ) u_regs (
    .clk          (refclk),
    .rst_n        (rst_ref_n),
    .psel         (psel),
    .penable      (penable),
    .pwrite       (pwrite),
    .paddr        (paddr),
    .pwdata       (pwdata),
    .prdata       (prdata),
    .pready       (pready),
    .pslverr      (pslverr),
    .enable       (enable),
    .frac_en      (frac_en),
    .lms_en       (lms_en),
    .dcc_en       (dcc_en),
    .dither_en    (dither_en),
    .preset_start (preset_start),
    .search_start (search_start),
    .nint         (nint),
    .frac         (frac),
    .band_preset  (band_preset),
    .x_preset     (x_preset),
    .icp          (icp_table),
    .mu_cal       (mu_cal),
    .mu_track     (mu_track),
    .status       (status),
    .x            (x_ref)
  );

  // Read the fbd edge count through its Gray code
  isletclk_sync #(
    .WIDTH (COUNT_BITS)
  ) u_count_sync (
    .clk   (refclk),
    .rst_n (rst_ref_n),
    .d     (gray_fbd),
    .q     (gray_ref)
  );

  always_comb begin
    for (int i = 0; i < COUNT_BITS; i++)
      fbd_count[i] = ^(gray_ref >> i);
  end

  isletclk_sequencer #(
    .START_PRESET (START_PRESET),
    .BAND_RESET   (BAND_PRESET_RESET),
    .COUNT_BITS   (COUNT_BITS)
  ) u_sequencer (
    .clk          (refclk),
    .rst_n        (rst_ref_n),
    .enable       (enable),
    .preset_start (preset_start),
    .search_start (search_start),
    .lms_en       (lms_en),
    .nint         (nint),
    .frac         (frac_en ? frac : 20'd0),
    .band_preset  (band_preset),
    .fbd_count    (fbd_count),
    .settled      (settled_ref),
    .state        (state),
    .band         (band_ref),
    .hold_vctl    (force_ref),
    .cal_mode     (cal_mode_ref),
    .judge        (judge_ref),
    .epoch        (epoch_ref),
    .lock         (lock),
    .lol          (lol),
    .cal_done     (cal_done),
    .cal_fail     (cal_fail)
  );

  assign status = {5'd0, state, band_ref, cal_fail, dtc_short_ref, cal_done, lol, lock};

  // Hand the control word to the fbd domain
  assign control_ref = {
    force_ref, epoch_ref, cal_mode_ref, judge_ref,
    lms_en, frac_en, dither_en,
    nint, frac, band_ref, icp_table[4 * band_ref +: 4],
    x_preset, mu_cal, mu_track
  };

  isletclk_handoff #(
    .WIDTH       (CONTROL_BITS),
    .RESET_VALUE (CONTROL_RESET)
  ) u_control_handoff (
    .src_clk   (refclk),
    .src_rst_n (rst_ref_n),
    .src_data  (control_ref),
    .dst_clk   (fbd),
    .dst_rst_n (rst_core_n),
    .dst_data  (control_fbd)
  );

  assign {force_next, epoch, cal_mode, judge, lms_fbd, frac_en_fbd, dither_fbd,
          nint_fbd, frac_fbd, band_fbd, icp_fbd, x_preset_fbd, mu_cal_fbd, mu_track_fbd} = control_fbd;

  assign running = !force_next;

  // Restart the datapath on the first edge, when the modulator starts and on every ACQUIRE
  assign begin_run = !started || (running && !running_last) || (epoch != epoch_last);

  // The datapath clears on the edge where force falls and sends its first modulator n two
  // edges later. The divider takes n on its next fb edge, so fbd edge 4 is the first to carry
  // its own modulus, and pfd_en rises on it. These edges come from the oscillator running on
  // the held vctl, so pfd_en never waits on the PFD.
  always_ff @(posedge fbd or negedge rst_core_n) begin
    if (!rst_core_n) begin
      started      <= 1'b0;
      running_last <= START_PRESET;
      epoch_last   <= '0;
      \force       <= !START_PRESET;
      settle       <= '0;
      pfd_en       <= 1'b0;
    end else begin
      started      <= 1'b1;
      running_last <= running;
      epoch_last   <= epoch;
      \force       <= force_next;
      if (!running || begin_run) begin
        settle <= '0;
        pfd_en <= 1'b0;
      end else if (settle != 2'd3) begin
        settle <= settle + 1'b1;
      end else begin
        pfd_en <= 1'b1;
      end
    end
  end

  isletclk_edge_counter #(
    .WIDTH (COUNT_BITS)
  ) u_edge_counter (
    .clk   (fbd),
    .rst_n (rst_core_n),
    .gray  (gray_fbd)
  );

  isletclk_logic #(
    .N_RESET    (NINT_RESET),
    .BAND_RESET (BAND_PRESET_RESET),
    .ICP_RESET  (ICP_RESET[4 * BAND_PRESET_RESET +: 4]),
    .X_RESET    (X_PRESET_RESET)
  ) u_logic (
    .fbd         (fbd),
    .rst_n       (rst_fbd_n),
    .sgn         (sgn),
    .restart     (begin_run),
    .band_preset (band_fbd),
    .icp_preset  (icp_fbd),
    .x_preset    (x_preset_fbd),
    .nint        (nint_fbd),
    .frac        (frac_fbd),
    .frac_en     (frac_en_fbd && running),
    .dither_en   (dither_fbd && running),
    .lms_en      (lms_fbd && running),
    .cal_mode    (cal_mode),
    .judge       (judge),
    .mu_cal      (mu_cal_fbd),
    .mu_track    (mu_track_fbd),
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

  // Hand x and the flags back to the reference domain
  assign status_fbd = {x, dtc_short, settled};

  isletclk_handoff #(
    .WIDTH       (STATUS_BITS),
    .RESET_VALUE (STATUS_RESET)
  ) u_status_handoff (
    .src_clk   (fbd),
    .src_rst_n (rst_core_n),
    .src_data  (status_fbd),
    .dst_clk   (refclk),
    .dst_rst_n (rst_ref_n),
    .dst_data  (status_ref)
  );

  assign {x_ref, dtc_short_ref, settled_ref} = status_ref;

endmodule
