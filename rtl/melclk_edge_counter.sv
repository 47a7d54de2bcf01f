// Feedback edge counter

module melclk_edge_counter (
  input  logic       fb_div2,
  input  logic       fb_rst_n,
  input  logic       clk,
  input  logic       rst_n,
  output logic [2:0] edges
);

  localparam int WIDTH = 6;

  logic [WIDTH-1:0] rise_binary, fall_binary;
  logic [WIDTH-1:0] rise_gray, fall_gray;
  logic [WIDTH-1:0] rise_synced, fall_synced;
  logic [WIDTH-1:0] rise_last, fall_last;
  logic [WIDTH-1:0] rise_now, fall_now;
  logic [WIDTH:0]   total;

  function automatic logic [WIDTH-1:0] to_gray(input logic [WIDTH-1:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [WIDTH-1:0] from_gray(input logic [WIDTH-1:0] value);
    logic [WIDTH-1:0] result;
    result[WIDTH-1] = value[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--) result[i] = result[i+1] ^ value[i];
    return result;
  endfunction

  // Count rising edges
  always_ff @(posedge fb_div2 or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      rise_binary <= '0;
      rise_gray   <= '0;
    end else begin
      rise_binary <= rise_binary + 1'b1;
      rise_gray   <= to_gray(rise_binary + 1'b1);
    end
  end

  // Count falling edges
  always_ff @(negedge fb_div2 or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      fall_binary <= '0;
      fall_gray   <= '0;
    end else begin
      fall_binary <= fall_binary + 1'b1;
      fall_gray   <= to_gray(fall_binary + 1'b1);
    end
  end

  // Bring both counts into clk_ctrl
  melclk_sync #(.WIDTH(WIDTH)) u_rise_sync (.clk(clk), .rst_n(rst_n), .d(rise_gray), .q(rise_synced));
  melclk_sync #(.WIDTH(WIDTH)) u_fall_sync (.clk(clk), .rst_n(rst_n), .d(fall_gray), .q(fall_synced));

  assign rise_now = from_gray(rise_synced);
  assign fall_now = from_gray(fall_synced);
  assign total    = {1'b0, rise_now - rise_last} + {1'b0, fall_now - fall_last};

  // Report the edges of each cycle
  // A gap in clk_ctrl makes the difference wrap, so clip it to the width of the output.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rise_last <= '0;
      fall_last <= '0;
      edges     <= '0;
    end else begin
      rise_last <= rise_now;
      fall_last <= fall_now;
      edges     <= (total > 7) ? 3'd7 : total[2:0];
    end
  end

endmodule
