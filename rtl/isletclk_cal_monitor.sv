// Calibration monitor over windows of 1,024 cycles

module isletclk_cal_monitor #(
  parameter int IERR_BITS   = 14,
  parameter int IERR_FRAC   = 12,
  parameter int WINDOW_BITS = 10
) (
  input  logic                        clk,
  input  logic                        rst_n,
  input  logic                        restart,
  input  logic                        enable,
  input  logic                        late,
  input  logic signed [IERR_BITS-1:0] ierr_aligned,
  output logic                        settled
);

  localparam int SUM_BITS = IERR_BITS + WINDOW_BITS + 1;
  localparam int BAL_BITS = WINDOW_BITS + 2;

  // Mean of s ierr within 1/64, mean |ierr| at least 1/4, sign density within 1/4 of even
  localparam logic signed [SUM_BITS-1:0] CORR_LIMIT = SUM_BITS'(1 << (WINDOW_BITS + IERR_FRAC - 6));
  localparam logic signed [SUM_BITS-1:0] MAG_FLOOR  = SUM_BITS'(1 << (WINDOW_BITS + IERR_FRAC - 2));
  localparam logic signed [BAL_BITS-1:0] BAL_LIMIT  = BAL_BITS'(1 << (WINDOW_BITS - 1));

  logic [WINDOW_BITS-1:0]      cycle;
  logic signed [SUM_BITS-1:0]  correlation, magnitude;
  logic signed [BAL_BITS-1:0]  balance;
  logic signed [SUM_BITS-1:0]  correlation_next, magnitude_next;
  logic signed [BAL_BITS-1:0]  balance_next;
  logic signed [SUM_BITS-1:0]  ierr_wide;

  assign ierr_wide        = SUM_BITS'(ierr_aligned);
  assign correlation_next = late ? correlation + ierr_wide : correlation - ierr_wide;
  assign magnitude_next   = (ierr_wide < 0) ? magnitude - ierr_wide : magnitude + ierr_wide;
  assign balance_next     = late ? balance + 1'b1 : balance - 1'b1;

  // Judge each window at its last cycle
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle       <= '0;
      correlation <= '0;
      magnitude   <= '0;
      balance     <= '0;
      settled     <= 1'b0;
    end else if (restart || !enable) begin
      cycle       <= '0;
      correlation <= '0;
      magnitude   <= '0;
      balance     <= '0;
      settled     <= 1'b0;
    end else begin
      cycle <= cycle + 1'b1;
      if (&cycle) begin
        correlation <= '0;
        magnitude   <= '0;
        balance     <= '0;
        settled     <= (correlation_next <= CORR_LIMIT) && (correlation_next >= -CORR_LIMIT)
                    && (magnitude_next >= MAG_FLOOR)
                    && (balance_next < BAL_LIMIT) && (balance_next > -BAL_LIMIT);
      end else begin
        correlation <= correlation_next;
        magnitude   <= magnitude_next;
        balance     <= balance_next;
      end
    end
  end

endmodule
