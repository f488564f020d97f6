// Sign-error LMS for the converter scale x

module isletclk_lms #(
  parameter int IERR_BITS = 14,
  parameter int IERR_FRAC = 12,
  parameter int ACC_FRAC  = 30,
  parameter int LPF_SHIFT = 3,
  // th leaves at fbd edge k for fb edge k+1, whose sign is re-launched on the falling edge of
  // fbd and registered at edge k+2, so the sign pairs with the code's ierr from two edges back
  parameter int P         = 2,
  parameter logic [15:0] X_RESET = 16'd0
) (
  input  logic                        clk,
  input  logic                        rst_n,
  input  logic                        restart,
  input  logic                        clear,
  input  logic                        enable,
  input  logic                        cal_mode,
  input  logic [4:0]                  mu_cal,
  input  logic [4:0]                  mu_track,
  input  logic [15:0]                 x_preset,
  input  logic                        late,
  input  logic signed [IERR_BITS-1:0] ierr_code,
  output logic signed [IERR_BITS-1:0] ierr_aligned,
  output logic [15:0]                 x
);

  localparam int ACC_BITS  = ACC_FRAC + 1;
  localparam int WIDE_BITS = ACC_BITS + 3;
  localparam int LIFT      = ACC_FRAC - IERR_FRAC;

  logic signed [IERR_BITS-1:0] line [P];
  logic [ACC_BITS-1:0]         accumulator, filtered;
  logic [ACC_BITS-1:0]         preset_wide;

  logic [4:0]                  mu;
  logic signed [WIDE_BITS-1:0] gradient, step, sum, smoothing;

  assign preset_wide = {x_preset, {(ACC_FRAC - 15){1'b0}}};

  // Delay ierr to the edge whose sign is in
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < P; i++)
        line[i] <= '0;
    end else if (clear || restart) begin
      for (int i = 0; i < P; i++)
        line[i] <= '0;
    end else begin
      line[0] <= ierr_code;
      for (int i = 1; i < P; i++)
        line[i] <= line[i-1];
    end
  end

  assign ierr_aligned = line[P-1];

  // Step by mu times ierr, signed by the late flag
  assign mu       = cal_mode ? mu_cal : mu_track;
  assign gradient = WIDE_BITS'(ierr_aligned) <<< LIFT;
  assign step     = late ? (gradient >>> mu) : -(gradient >>> mu);
  assign sum      = $signed({3'b000, accumulator}) + step;

  // Smooth x with a first-order low-pass
  assign smoothing = ($signed({3'b000, accumulator}) - $signed({3'b000, filtered})) >>> LPF_SHIFT;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator <= {X_RESET, {(ACC_FRAC - 15){1'b0}}};
      filtered    <= {X_RESET, {(ACC_FRAC - 15){1'b0}}};
    end else if (restart) begin
      accumulator <= preset_wide;
      filtered    <= preset_wide;
    end else begin
      if (enable) begin
        if (sum < 0)
          accumulator <= '0;
        else if (sum > $signed({3'b000, {ACC_BITS{1'b1}}}))
          accumulator <= '1;
        else
          accumulator <= sum[ACC_BITS-1:0];
      end
      filtered <= ACC_BITS'($signed({3'b000, filtered}) + smoothing);
    end
  end

  assign x = filtered[ACC_BITS-1 -: 16];

endmodule
