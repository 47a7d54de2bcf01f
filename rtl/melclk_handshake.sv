// Register handshake between clock domains

module melclk_handshake #(
  parameter int               WIDTH = 1,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             source_clk,
  input  logic             source_rst_n,
  input  logic [WIDTH-1:0] source_data,
  input  logic             source_valid,
  output logic             source_taken,
  output logic             source_busy,

  input  logic             dest_clk,
  input  logic             dest_rst_n,
  output logic [WIDTH-1:0] dest_data,
  output logic             dest_loaded
);

  logic [WIDTH-1:0] snapshot;
  logic             request, request_synced, request_seen, acknowledge_synced;

  // Take a snapshot only while no transfer is open
  assign source_taken = source_valid && request == acknowledge_synced;
  assign source_busy  = request != acknowledge_synced;

  always_ff @(posedge source_clk or negedge source_rst_n) begin
    if (!source_rst_n) begin
      snapshot <= RESET;
      request  <= 1'b0;
    end else if (source_taken) begin
      snapshot <= source_data;
      request  <= ~request;
    end
  end

  melclk_sync u_request_sync (.clk(dest_clk), .rst_n(dest_rst_n), .d(request), .q(request_synced));

  // Load the snapshot once the request has crossed
  // The snapshot does not change between the request and its acknowledge, so every bit is
  // sampled stable and all of them come from the same writes.
  always_ff @(posedge dest_clk or negedge dest_rst_n) begin
    if (!dest_rst_n) begin
      request_seen <= 1'b0;
      dest_data    <= RESET;
      dest_loaded  <= 1'b0;
    end else begin
      request_seen <= request_synced;
      dest_loaded  <= request_synced != request_seen;
      if (request_synced != request_seen) dest_data <= snapshot;
    end
  end

  melclk_sync u_acknowledge_sync (.clk(source_clk), .rst_n(source_rst_n), .d(request_seen), .q(acknowledge_synced));

endmodule
