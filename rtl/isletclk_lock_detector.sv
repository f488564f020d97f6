// Lock and loss-of-lock detector, reference domain

module isletclk_lock_detector #(
  parameter int COUNT_BITS  = 12,
  parameter int WINDOW_BITS = 8,
  parameter int DRIFT_BITS  = 16,
  parameter int WINDOWS     = 4
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  arm,
  input  logic [COUNT_BITS-1:0] fbd_count,
  output logic                  locked,
  output logic                  lost
);

  logic [COUNT_BITS-1:0]        last_count, edges;
  logic signed [DRIFT_BITS-1:0] drift, drift_next, anchor, baseline;
  logic signed [DRIFT_BITS-1:0] run_error, slip;
  logic [WINDOW_BITS-1:0]       cycle;
  logic [2:0]                   good;

  // Keep fbd edges less reference cycles as one running count
  assign edges        = fbd_count - last_count;
  assign drift_next   = drift + DRIFT_BITS'(edges) - 1'sb1;
  assign run_error    = drift_next - anchor;
  assign slip         = drift_next - baseline;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_count   <= '0;
      drift        <= '0;
      anchor       <= '0;
      baseline     <= '0;
      cycle        <= '0;
      good         <= '0;
      locked       <= 1'b0;
      lost         <= 1'b0;
    end else if (!arm) begin
      last_count   <= fbd_count;
      drift        <= '0;
      anchor       <= '0;
      baseline     <= '0;
      cycle        <= '0;
      good         <= '0;
      locked       <= 1'b0;
      lost         <= 1'b0;
    end else begin
      last_count <= fbd_count;
      drift      <= drift_next;
      cycle      <= cycle + 1'b1;
      lost       <= 1'b0;

      // Judge the count at each window end while unlocked
      // The span is measured from the first good window, not window by window, because a
      // loop slipping one cycle in 330 keeps every single window within one count.
      if (&cycle && !locked) begin
        if (run_error <= 1 && run_error >= -1) begin
          if (good == 3'(WINDOWS - 1)) begin
            locked   <= 1'b1;
            baseline <= drift_next;
            good     <= '0;
          end else begin
            good <= good + 1'b1;
          end
        end else begin
          anchor <= drift_next;
          good   <= '0;
        end
      end

      // Drop lock once the count has moved by two since lock
      if (locked && (slip >= 2 || slip <= -2)) begin
        locked <= 1'b0;
        lost   <= 1'b1;
      end
    end
  end

endmodule
