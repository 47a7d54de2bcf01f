// Multi-bit field synchroniser

module melclk_bus_sync #(
  parameter int               WIDTH = 1,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] synced, previous;

  melclk_sync #(.WIDTH(WIDTH), .RESET(RESET)) u_sync (
    .clk  (clk),
    .rst_n(rst_n),
    .d    (d),
    .q    (synced)
  );

  // Accept a value only after two equal samples
  // The bits of one source write can resolve one cycle apart, so a single sample may mix old and
  // new fields. Two equal samples in a row cannot, because the source changes at most once per
  // register write.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous <= RESET;
      q        <= RESET;
    end else begin
      previous <= synced;
      if (synced == previous) q <= synced;
    end
  end

endmodule
