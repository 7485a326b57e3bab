// Handshake crossing of a data word

module mdll_handshake #(
  parameter int               WIDTH = 1,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             src_clk,
  input  logic             src_rst_n,
  input  logic [WIDTH-1:0] src_data,
  input  logic             dst_clk,
  input  logic             dst_rst_n,
  input  logic             dst_clear,
  output logic [WIDTH-1:0] dst_data
);

  logic             request, request_sync;
  logic             acknowledge, acknowledge_sync;
  logic [WIDTH-1:0] held;

  // Capture a new word whenever the last one was taken
  // The source resends without waiting for a change, so a destination that was reset
  // in the meantime is brought up to date.
  always_ff @(posedge src_clk or negedge src_rst_n)
    if (!src_rst_n) begin
      request <= 1'b0;
      held    <= RESET;
    end else if (request == acknowledge_sync) begin
      request <= ~request;
      held    <= src_data;
    end

  mdll_sync u_request_sync (
    .clk(dst_clk), .rst_n(dst_rst_n), .d(request), .q(request_sync)
  );

  // Take the word once its request has crossed
  always_ff @(posedge dst_clk or negedge dst_rst_n)
    if (!dst_rst_n) begin
      acknowledge <= 1'b0;
      dst_data    <= RESET;
    end else begin
      if (request_sync != acknowledge) acknowledge <= request_sync;
      if (dst_clear)                        dst_data <= RESET;
      else if (request_sync != acknowledge) dst_data <= held;
    end

  mdll_sync u_acknowledge_sync (
    .clk(src_clk), .rst_n(src_rst_n), .d(acknowledge), .q(acknowledge_sync)
  );

endmodule
