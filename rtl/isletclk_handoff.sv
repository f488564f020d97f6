// Word handoff between clock domains

module isletclk_handoff #(
  parameter int               WIDTH       = 8,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
  input  logic             src_clk,
  input  logic             src_rst_n,
  input  logic [WIDTH-1:0] src_data,
  input  logic             dst_clk,
  input  logic             dst_rst_n,
  output logic [WIDTH-1:0] dst_data
);

  logic [WIDTH-1:0] hold;
  logic             request, request_seen;
  logic             acknowledge, acknowledge_seen;

  isletclk_sync u_acknowledge_sync (
    .clk   (src_clk),
    .rst_n (src_rst_n),
    .d     (acknowledge),
    .q     (acknowledge_seen)
  );

  // Load a new word only once the last one has been taken
  always_ff @(posedge src_clk or negedge src_rst_n) begin
    if (!src_rst_n) begin
      hold    <= RESET_VALUE;
      request <= 1'b0;
    end else if (acknowledge_seen == request && src_data != hold) begin
      hold    <= src_data;
      request <= !request;
    end
  end

  isletclk_sync u_request_sync (
    .clk   (dst_clk),
    .rst_n (dst_rst_n),
    .d     (request),
    .q     (request_seen)
  );

  // Take the held word, which has been stable since before the request toggled
  always_ff @(posedge dst_clk or negedge dst_rst_n) begin
    if (!dst_rst_n) begin
      dst_data    <= RESET_VALUE;
      acknowledge <= 1'b0;
    end else if (request_seen != acknowledge) begin
      dst_data    <= hold;
      acknowledge <= request_seen;
    end
  end

endmodule
