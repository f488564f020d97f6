// MASH 1-1 modulator with integer-channel dither

module isletclk_mash #(
  parameter int FRAC_BITS = 20,
  parameter int PHASE_BITS = 16,
  parameter logic [14:0] SEED = 15'h5a3c
) (
  input  logic                        clk,
  input  logic                        rst_n,
  input  logic                        clear,
  input  logic [FRAC_BITS-1:0]        frac,
  input  logic                        dither_en,
  output logic signed [2:0]           y,
  output logic signed [FRAC_BITS+1:0] ierr,
  output logic [PHASE_BITS-1:0]       phase
);

  logic [FRAC_BITS-1:0] acc1, acc2;
  logic                 carry2_last;
  logic [14:0]          lfsr;
  logic                 dither_last;

  logic [FRAC_BITS:0]   sum1, sum2;
  logic                 carry1, carry2;
  logic                 dither, dither_next;
  logic [14:0]          lfsr_next;

  assign phase = acc1[FRAC_BITS-1 -: PHASE_BITS];

  // Add the fraction, then the first residue
  assign sum1   = {1'b0, acc1} + {1'b0, frac};
  assign carry1 = sum1[FRAC_BITS];
  assign sum2   = {1'b0, acc2} + {1'b0, sum1[FRAC_BITS-1:0]};
  assign carry2 = sum2[FRAC_BITS];

  // Step the dither sequence, x^15 + x^14 + 1
  assign lfsr_next   = {lfsr[13:0], lfsr[14] ^ lfsr[13]};
  assign dither      = dither_en && (frac == '0);
  assign dither_next = dither & lfsr_next[0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc1        <= '0;
      acc2        <= '0;
      carry2_last <= 1'b0;
      lfsr        <= SEED;
      dither_last <= 1'b0;
      y           <= '0;
      ierr        <= '0;
    end else if (clear) begin
      acc1        <= '0;
      acc2        <= '0;
      carry2_last <= 1'b0;
      lfsr        <= SEED;
      dither_last <= 1'b0;
      y           <= '0;
      ierr        <= '0;
    end else begin
      acc1        <= sum1[FRAC_BITS-1:0];
      acc2        <= sum2[FRAC_BITS-1:0];
      carry2_last <= carry2;
      lfsr        <= lfsr_next;
      dither_last <= dither_next;
      y           <= $signed({2'b00, carry1}) + $signed({2'b00, carry2}) - $signed({2'b00, carry2_last})
                   + $signed({2'b00, dither_next}) - $signed({2'b00, dither_last});

      // The running sum of y - frac is the fall of the second residue, plus the dither bit
      ierr        <= $signed({2'b00, acc2}) - $signed({2'b00, sum2[FRAC_BITS-1:0]})
                   + $signed({1'b0, dither_next, {FRAC_BITS{1'b0}}});
    end
  end

endmodule
