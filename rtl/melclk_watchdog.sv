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

  logic       toggle_synced, toggle_last, locked_synced;
  logic [5:0] quiet;

  melclk_sync u_toggle_sync (.clk(clk), .rst_n(rst_n), .d(ctrl_toggle), .q(toggle_synced));
  melclk_sync u_locked_sync (.clk(clk), .rst_n(rst_n), .d(locked), .q(locked_synced));

  // Count cycles without a change of the clk_ctrl flag
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      toggle_last <= 1'b0;
      quiet       <= '0;
      ref_lost    <= 1'b0;
      lost_toggle <= 1'b0;
      lost_locked <= 1'b0;
    end else begin
      toggle_last <= toggle_synced;
      if (toggle_synced != toggle_last) begin
        quiet       <= '0;
        ref_lost    <= 1'b0;
        lost_locked <= 1'b0;
      end else if (quiet == 6'(CYCLES - 1)) begin
        if (!ref_lost) begin
          lost_toggle <= ~lost_toggle;
          lost_locked <= locked_synced;
        end
        ref_lost <= 1'b1;
      end else begin
        quiet <= quiet + 1'b1;
      end
    end
  end

endmodule
