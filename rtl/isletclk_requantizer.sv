// Converter code with first-order error feedback

module isletclk_requantizer #(
  parameter int IERR_BITS = 14,
  parameter int IERR_FRAC = 12,
  parameter int ERR_FRAC  = 8
) (
  input  logic                        clk,
  input  logic                        rst_n,
  input  logic                        clear,
  input  logic [15:0]                 x,
  input  logic signed [IERR_BITS-1:0] ierr,
  output logic [6:0]                  code,
  output logic                        clip
);

  localparam int PROD_BITS = IERR_BITS + 17;
  localparam int DROP      = 15 + IERR_FRAC - 5 - ERR_FRAC;
  localparam int V_BITS    = PROD_BITS - DROP;

  logic signed [ERR_FRAC:0]   err;
  logic signed [PROD_BITS-1:0] product;
  logic signed [V_BITS-1:0]    scaled, target, rounded;
  logic signed [V_BITS-1:0]    level, raw;
  logic signed [ERR_FRAC:0]    residue;

  // Scale by 32 x, keep ERR_FRAC fraction bits
  assign product = $signed({1'b0, x}) * ierr;
  assign scaled  = V_BITS'(product >>> DROP);

  // Add the last error, round to an integer
  assign target  = scaled + V_BITS'(err);
  assign rounded = target + V_BITS'(1 <<< (ERR_FRAC - 1));
  assign level   = rounded >>> ERR_FRAC;

  assign residue = (ERR_FRAC + 1)'(target - (level <<< ERR_FRAC));

  // A late edge needs less delay, so the level is taken from mid-range
  assign raw  = V_BITS'(32) - level;
  assign clip = (raw < 0) || (raw > 64);
  assign code = (raw < 0) ? 7'd0 : (raw > 64) ? 7'd64 : raw[6:0];

  // Keep the rounding error, never the clipped amount, so a clip cannot wind the loop up
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      err <= '0;
    else if (clear)
      err <= '0;
    else
      err <= residue;
  end

endmodule
