// Phase aligner loop for the bang-bang detector

module isletclk_aligner #(
  parameter int FRAC  = 16,
  parameter int KP    = 4,
  parameter int KI    = 12,
  parameter int LIMIT = 16
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic       enable,
  input  logic       late,
  output logic [5:0] pa
);

  localparam int PHASE_BITS = 6 + FRAC;
  localparam int WIDE_BITS  = PHASE_BITS + 2;

  localparam logic signed [WIDE_BITS-1:0] START      = WIDE_BITS'((32 << FRAC) + (1 << (FRAC - 1)));
  localparam logic signed [WIDE_BITS-1:0] TOP        = WIDE_BITS'((64 << FRAC) - 1);
  localparam logic signed [WIDE_BITS-1:0] PROPORTION = WIDE_BITS'(1 << (FRAC - KP));
  localparam logic signed [WIDE_BITS-1:0] INTEGRAL   = WIDE_BITS'(1 << (FRAC - KI));
  localparam logic signed [WIDE_BITS-1:0] DRIFT_MAX  = WIDE_BITS'(1 << LIMIT);

  logic signed [WIDE_BITS-1:0] phase, drift;
  logic signed [WIDE_BITS-1:0] phase_next, drift_next;
  logic                        pinned;

  // Pull the detector's fbd input earlier when it reads late
  assign phase_next = late ? phase - PROPORTION - drift : phase + PROPORTION - drift;
  assign drift_next = late ? drift + INTEGRAL : drift - INTEGRAL;
  assign pinned     = (phase_next < 0) || (phase_next > TOP);

  // Hold the drift term while the phase sits on a rail, to avoid wind-up
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= START;
      drift <= '0;
    end else if (restart) begin
      phase <= START;
      drift <= '0;
    end else if (enable) begin
      if (phase_next < 0)
        phase <= '0;
      else if (phase_next > TOP)
        phase <= TOP;
      else
        phase <= phase_next;

      if (!pinned && drift_next <= DRIFT_MAX && drift_next >= -DRIFT_MAX)
        drift <= drift_next;
    end
  end

  assign pa = phase[FRAC +: 6];

endmodule
