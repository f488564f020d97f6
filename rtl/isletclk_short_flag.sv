// Converter-too-short flag

module isletclk_short_flag #(
  parameter int          WINDOW_BITS = 10,
  parameter logic [15:0] X_LIMIT     = 16'd33792
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  input  logic [15:0] x,
  input  logic        clip,
  output logic        dtc_short
);

  logic [WINDOW_BITS-1:0] cycle;
  logic [1:0]             clips;
  logic                   clips_over;
  logic [1:0]             clips_next;

  assign clips_next = (clip && clips != 2'd3) ? clips + 2'd1 : clips;

  // Count clips over each window of 2^WINDOW_BITS cycles
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle      <= '0;
      clips      <= '0;
      clips_over <= 1'b0;
      dtc_short  <= 1'b0;
    end else if (restart) begin
      cycle      <= '0;
      clips      <= '0;
      clips_over <= 1'b0;
      dtc_short  <= 1'b0;
    end else begin
      cycle <= cycle + 1'b1;
      if (&cycle) begin
        clips      <= '0;
        clips_over <= clips_next > 2'd1;
      end else begin
        clips <= clips_next;
      end
      dtc_short <= (x > X_LIMIT) || clips_over;
    end
  end

endmodule
