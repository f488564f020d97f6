// isletclk logic, fbd domain

module isletclk_logic #(
  parameter logic [3:0]  N_RESET    = 4'd10,
  parameter logic [2:0]  BAND_RESET = 3'd4,
  parameter logic [3:0]  ICP_RESET  = 4'd7,
  parameter logic [15:0] X_RESET    = 16'd19661,
  parameter int          P          = 2
) (
  input  logic        fbd,
  input  logic        rst_n,
  input  logic        sgn,
  input  logic        restart,

  input  logic [2:0]  band_preset,
  input  logic [3:0]  icp_preset,
  input  logic [15:0] x_preset,
  input  logic [3:0]  nint,
  input  logic [19:0] frac,
  input  logic        frac_en,
  input  logic        dither_en,
  input  logic        lms_en,
  input  logic        cal_mode,
  input  logic        judge,
  input  logic [4:0]  mu_cal,
  input  logic [4:0]  mu_track,

  output logic [3:0]  n,
  output logic [63:0] th,
  output logic [5:0]  pa,
  output logic [2:0]  band,
  output logic [3:0]  icp,

  output logic [15:0]        x,
  output logic signed [13:0] ierr_code,
  output logic               clip,
  output logic               dtc_short,
  output logic               settled
);

  localparam int IERR_BITS = 14;
  localparam int IERR_FRAC = 12;
  localparam int PHASE_BITS = 16;

  logic                        rst_core_n;
  logic                        started, load, clear;
  logic [3:0]                  nint_q;
  logic [19:0]                 frac_q;
  logic                        dither_q;
  logic [19:0]                 frac_in;
  logic                        channel_new;

  logic signed [2:0]           y;
  logic [PHASE_BITS-1:0]       phase, phase_step;
  logic signed [21:0]          ierr;
  logic signed [IERR_BITS-1:0] ierr_rounded;
  logic signed [IERR_BITS-1:0] ierr_d, ierr_aligned;
  logic [6:0]                  code_next;
  logic                        clip_next;
  logic [63:0]                 th_next;
  logic signed [5:0]           n_sum;
  logic                        late;

  isletclk_reset_sync u_reset_sync (
    .clk        (fbd),
    .rst_n      (rst_n),
    .rst_sync_n (rst_core_n)
  );

  // Load presets on the first edge out of reset and on every restart
  always_ff @(posedge fbd or negedge rst_core_n) begin
    if (!rst_core_n)
      started <= 1'b0;
    else
      started <= 1'b1;
  end

  assign load = restart || !started;

  // Take a new channel, clearing the modulator and the ierr pipeline with it
  assign frac_in     = frac_en ? frac : 20'd0;
  assign channel_new = (nint != nint_q) || (frac_in != frac_q) || (dither_en != dither_q);
  assign clear       = load || channel_new;

  always_ff @(posedge fbd or negedge rst_core_n) begin
    if (!rst_core_n) begin
      nint_q   <= N_RESET;
      frac_q   <= '0;
      dither_q <= 1'b0;
    end else if (clear) begin
      nint_q   <= nint;
      frac_q   <= frac_in;
      dither_q <= dither_en;
    end
  end

  isletclk_mash u_mash (
    .clk       (fbd),
    .rst_n     (rst_core_n),
    .clear     (clear),
    .frac      (frac_q),
    .dither_en (dither_q),
    .y         (y),
    .ierr      (ierr),
    .phase     (phase)
  );

  // Hold ierr a cycle, so it meets the fb edge that its y ends
  assign ierr_rounded = IERR_BITS'((ierr + 22'sd128) >>> 8);

  always_ff @(posedge fbd or negedge rst_core_n) begin
    if (!rst_core_n)
      ierr_d <= '0;
    else if (clear)
      ierr_d <= '0;
    else
      ierr_d <= ierr_rounded;
  end

  isletclk_requantizer #(
    .IERR_BITS (IERR_BITS),
    .IERR_FRAC (IERR_FRAC)
  ) u_requantizer (
    .clk   (fbd),
    .rst_n (rst_core_n),
    .clear (clear),
    .x     (x),
    .ierr  (ierr_d),
    .code  (code_next),
    .clip  (clip_next)
  );

  isletclk_thermometer u_thermometer (
    .code (code_next),
    .th   (th_next)
  );

  // Clamp the modulus to the divider's range; the registers refuse channels that would need it
  assign n_sum = $signed({2'b00, nint_q}) + $signed({{3{y[2]}}, y});

  // Codes for the next fb edge
  always_ff @(posedge fbd or negedge rst_core_n) begin
    if (!rst_core_n) begin
      n         <= N_RESET;
      th        <= {32'd0, {32{1'b1}}};
      clip      <= 1'b0;
      ierr_code <= '0;
      band      <= BAND_RESET;
      icp       <= ICP_RESET;
      late      <= 1'b0;
    end else begin
      n         <= (n_sum > 15) ? 4'd15 : (n_sum < 4) ? 4'd4 : n_sum[3:0];
      th        <= th_next;
      clip      <= clip_next;
      ierr_code <= clear ? '0 : ierr_d;
      band      <= band_preset;
      icp       <= icp_preset;
      late      <= sgn;
    end
  end

  isletclk_lms #(
    .IERR_BITS (IERR_BITS),
    .IERR_FRAC (IERR_FRAC),
    .P         (P),
    .X_RESET   (X_RESET)
  ) u_lms (
    .clk          (fbd),
    .rst_n        (rst_core_n),
    .restart      (load),
    .clear        (clear),
    .enable       (lms_en),
    .cal_mode     (cal_mode),
    .mu_cal       (mu_cal),
    .mu_track     (mu_track),
    .x_preset     (x_preset),
    .late         (late),
    .ierr_code    (ierr_code),
    .ierr_aligned (ierr_aligned),
    .x            (x)
  );

  isletclk_aligner u_aligner (
    .clk     (fbd),
    .rst_n   (rst_core_n),
    .restart (load),
    .enable  (lms_en),
    .late    (late),
    .pa      (pa)
  );

  isletclk_short_flag u_short_flag (
    .clk       (fbd),
    .rst_n     (rst_core_n),
    .restart   (load),
    .x         (x),
    .clip      (clip),
    .dtc_short (dtc_short)
  );

  // The first accumulator's step toward its nearer wrap
  assign phase_step = frac_q[19] ? PHASE_BITS'((~frac_q + 20'd1) >> (20 - PHASE_BITS))
                                 : frac_q[19 -: PHASE_BITS];

  // Judge calibration only in CAL, so that every window starts after CAL is entered
  isletclk_cal_monitor #(
    .IERR_BITS  (IERR_BITS),
    .IERR_FRAC  (IERR_FRAC),
    .PHASE_BITS (PHASE_BITS)
  ) u_cal_monitor (
    .clk          (fbd),
    .rst_n        (rst_core_n),
    .restart      (load),
    .enable       (lms_en && judge),
    .late         (late),
    .ierr_aligned (ierr_aligned),
    .phase        (phase),
    .step         (phase_step),
    .settled      (settled)
  );

endmodule
