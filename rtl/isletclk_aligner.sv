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
  localparam logic [22:0]                 SEED       = 23'h2b5c1d;

  logic signed [WIDE_BITS-1:0] phase, drift;
  logic signed [WIDE_BITS-1:0] phase_next, drift_next;
  logic                        pinned, unwinding;

  logic [22:0]                 noise, noise_next;
  logic signed [7:0]           offset, spread;
  logic                        rail;

  // Pull the detector's fbd input earlier when it reads late
  assign phase_next = late ? phase - PROPORTION - drift : phase + PROPORTION - drift;
  assign drift_next = late ? drift + INTEGRAL : drift - INTEGRAL;
  assign pinned     = (phase_next < 0) || (phase_next > TOP);
  assign unwinding  = (phase_next > TOP) ? late : !late;

  // Hold the drift term while it pushes the phase into a rail, to avoid wind-up. A drift that
  // already exceeds the proportional step must still be let back, or the phase stays on the
  // rail for good whatever the detector says.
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

      if ((!pinned || unwinding) && drift_next <= DRIFT_MAX && drift_next >= -DRIFT_MAX)
        drift <= drift_next;
    end
  end

  // Step the spread sequence four bits an edge, x^23 + x^18 + 1
  assign noise_next = {noise[18:0], noise[22:19] ^ noise[17:14]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      noise <= SEED;
    else if (restart)
      noise <= SEED;
    else if (enable)
      noise <= noise_next;
  end

  // Spread pa by a fresh offset of -8 to +7 codes at every edge while the loop runs. The residue
  // at the BBPD is deterministic, mostly the converter's rounding, and at a fraction near a third
  // its median wanders by several ps over about 2,000 cycles. A bare sign follows that median and
  // swings x by a few percent. The spread makes the mean sign linear in the residue and moves
  // only the BBPD input, never the PFD's.
  assign rail   = (phase == '0) || (phase == TOP);
  assign offset = enable && !rail ? 8'($signed(noise[3:0])) : 8'sd0;
  assign spread = $signed({2'b00, phase[FRAC +: 6]}) + offset;

  // Report a rail without the spread, so a pinned aligner reads as pinned
  assign pa = (spread < 0) ? 6'd0 : (spread > 63) ? 6'd63 : spread[5:0];

endmodule
