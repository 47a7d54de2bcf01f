// Lock detector

module melclk_lock_detect #(
  parameter int WINDOWS_TO_LOCK = 16,
  parameter int WIDE_TO_LOSE    = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       active,
  input  logic       locked,
  input  logic [2:0] edges,
  input  logic       phase_wide,
  output logic       win_clr,
  output logic       confirmed,
  output logic       lost
);

  logic               wide_synced;
  logic [2:0]         timer;
  logic               primed;
  logic signed [4:0]  sum;
  logic [4:0]         clean;
  logic [14:0]        history;

  logic signed [5:0]  sum_wide;
  logic signed [4:0]  sum_next;
  logic               judge;
  logic [15:0]        history_next;
  logic [4:0]         wide_count;

  melclk_sync u_wide_sync (.clk(clk), .rst_n(rst_n), .d(phase_wide), .q(wide_synced));

  // Accumulate the count error, two edges a cycle expected
  always_comb begin
    sum_wide = 6'(sum) + $signed({3'b000, edges}) - 6'sd2;
    if (sum_wide > 6'sd15) sum_next = 5'sd15;
    else if (sum_wide < -6'sd15) sum_next = -5'sd15;
    else sum_next = 5'(sum_wide);
  end

  // Judge the last window two cycles after its clear, once the flag has crossed the synchroniser
  assign judge        = active && primed && timer == 3'd1;
  assign history_next = {history, wide_synced};

  // Count the wide windows of the last 16
  always_comb begin
    wide_count = '0;
    for (int i = 0; i < 16; i++) wide_count += 5'(history_next[i]);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      timer     <= '0;
      primed    <= 1'b0;
      win_clr   <= 1'b1;
      sum       <= '0;
      clean     <= '0;
      history   <= '0;
      confirmed <= 1'b0;
      lost      <= 1'b0;
    end else if (!active) begin
      // Hold phase_wide clear until acquisition
      timer     <= '0;
      primed    <= 1'b0;
      win_clr   <= 1'b1;
      sum       <= '0;
      clean     <= '0;
      history   <= '0;
      confirmed <= 1'b0;
      lost      <= 1'b0;
    end else begin
      // Clear phase_wide every eight cycles
      confirmed <= 1'b0;
      lost      <= 1'b0;
      timer     <= timer + 1'b1;
      win_clr   <= timer == 3'd7;
      sum       <= sum_next;
      if (timer == 3'd7) primed <= 1'b1;

      if (!locked) begin
        // Confirm over clean windows with the sum inside +-1
        if ((judge && wide_synced) || sum_next > 5'sd1 || sum_next < -5'sd1) begin
          sum   <= '0;
          clean <= '0;
        end else if (judge) begin
          if (clean == 5'(WINDOWS_TO_LOCK - 1)) begin
            clean     <= '0;
            confirmed <= 1'b1;
          end else begin
            clean <= clean + 1'b1;
          end
        end
      end else begin
        // Declare loss outside +-2 or on wide phase in WIDE_TO_LOSE of the last 16 windows
        if (judge) history <= history_next[14:0];
        if (sum_next > 5'sd2 || sum_next < -5'sd2 || (judge && wide_count >= 5'(WIDE_TO_LOSE))) begin
          lost    <= 1'b1;
          sum     <= '0;
          history <= '0;
        end
      end
    end
  end

endmodule
