// Reference watchdog

module melclk_watchdog #(
  parameter int CYCLES = 32
) (
  input  logic clk,
  input  logic rst_n,
  input  logic ctrl_toggle,
  input  logic locked,
  output logic ref_lost,
  output logic lost_toggle,
  output logic lost_locked
);

  localparam logic [5:0] QUIET_START = 6'b000001;

  logic       toggle_synced, toggle_last, locked_synced;
  logic [5:0] quiet;

  // Step the quiet count
  // The count is a maximal-length shift register instead of a binary counter, because the
  // counter's carry chain missed a 2.5 ns pclk period by 0.85 ns at the slow corner.
  function automatic logic [5:0] next_quiet(input logic [5:0] value);
    return {value[4:0], value[5] ^ value[4]};
  endfunction

  function automatic logic [5:0] quiet_after(input int steps);
    logic [5:0] value = QUIET_START;
    for (int i = 0; i < steps; i++) value = next_quiet(value);
    return value;
  endfunction

  localparam logic [5:0] QUIET_END = quiet_after(CYCLES - 1);

  melclk_sync u_toggle_sync (.clk(clk), .rst_n(rst_n), .d(ctrl_toggle), .q(toggle_synced));
  melclk_sync u_locked_sync (.clk(clk), .rst_n(rst_n), .d(locked), .q(locked_synced));

  // Count cycles without a change of the clk_ctrl flag
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      toggle_last <= 1'b0;
      quiet       <= QUIET_START;
      ref_lost    <= 1'b0;
      lost_toggle <= 1'b0;
      lost_locked <= 1'b0;
    end else begin
      toggle_last <= toggle_synced;
      if (toggle_synced != toggle_last) begin
        quiet       <= QUIET_START;
        ref_lost    <= 1'b0;
        lost_locked <= 1'b0;
      end else if (quiet == QUIET_END) begin
        if (!ref_lost) begin
          lost_toggle <= ~lost_toggle;
          lost_locked <= locked_synced;
        end
        ref_lost <= 1'b1;
      end else begin
        quiet <= next_quiet(quiet);
      end
    end
  end

endmodule
