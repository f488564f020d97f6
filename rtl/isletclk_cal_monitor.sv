// Calibration monitor over whole modulator periods

module isletclk_cal_monitor #(
  parameter int IERR_BITS   = 14,
  parameter int IERR_FRAC   = 12,
  parameter int PHASE_BITS  = 16,
  parameter int WINDOW_BITS = 10,
  parameter int LENGTH_BITS = 21
) (
  input  logic                        clk,
  input  logic                        rst_n,
  input  logic                        restart,
  input  logic                        enable,
  input  logic                        late,
  input  logic signed [IERR_BITS-1:0] ierr_aligned,
  input  logic [PHASE_BITS-1:0]       phase,
  input  logic [PHASE_BITS-1:0]       step,
  output logic                        settled
);

  localparam int SUM_BITS = IERR_BITS + LENGTH_BITS + 1;
  localparam int BAL_BITS = LENGTH_BITS + 2;

  logic [LENGTH_BITS-1:0]      length;
  logic [PHASE_BITS-1:0]       phase_start, drift, distance;
  logic                        close;
  logic signed [SUM_BITS-1:0]  correlation, magnitude;
  logic signed [BAL_BITS-1:0]  balance;
  logic signed [SUM_BITS-1:0]  ierr_wide, correlation_in, magnitude_in;
  logic signed [BAL_BITS-1:0]  balance_in;
  logic signed [SUM_BITS-1:0]  corr_limit, mag_floor;
  logic signed [BAL_BITS-1:0]  count;
  logic                        passed;

  assign ierr_wide      = SUM_BITS'(ierr_aligned);
  assign correlation_in = late ? ierr_wide : -ierr_wide;
  assign magnitude_in   = (ierr_wide < 0) ? -ierr_wide : ierr_wide;
  assign balance_in     = late ? BAL_BITS'(1) : -BAL_BITS'(1);

  // Close after at least 2^WINDOW_BITS cycles, once the first accumulator is back within one
  // step of where the window began. Near an integer channel its slow ramp then completes
  // whole turns inside the window, so the skew of ierr along the ramp, which a bowed
  // converter turns into a correlation, cancels instead of alternating from window to window.
  assign drift    = phase - phase_start;
  assign distance = drift[PHASE_BITS-1] ? -drift : drift;
  assign close    = (length >= LENGTH_BITS'(1 << WINDOW_BITS)) && (distance <= step || &length);

  // Mean of s ierr within 1/64, mean |ierr| at least 1/4, sign density within 1/4 of even
  assign count      = $signed({2'b00, length});
  assign corr_limit = SUM_BITS'(length) <<< (IERR_FRAC - 6);
  assign mag_floor  = SUM_BITS'(length) <<< (IERR_FRAC - 2);
  assign passed     = (correlation <= corr_limit) && (correlation >= -corr_limit)
                   && (magnitude >= mag_floor)
                   && ((balance <<< 1) < count) && ((balance <<< 1) > -count);

  // Judge a window on the cycle that opens the next one, which is left out of it
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      length      <= '0;
      phase_start <= '0;
      correlation <= '0;
      magnitude   <= '0;
      balance     <= '0;
      settled     <= 1'b0;
    end else if (restart || !enable) begin
      length      <= '0;
      phase_start <= '0;
      correlation <= '0;
      magnitude   <= '0;
      balance     <= '0;
      settled     <= 1'b0;
    end else if (length == '0 || close) begin
      length      <= LENGTH_BITS'(1);
      phase_start <= phase;
      correlation <= correlation_in;
      magnitude   <= magnitude_in;
      balance     <= balance_in;
      if (close)
        settled <= passed;
    end else begin
      length      <= length + 1'b1;
      correlation <= correlation + correlation_in;
      magnitude   <= magnitude + magnitude_in;
      balance     <= balance + balance_in;
    end
  end

endmodule
