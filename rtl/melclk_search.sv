// Band search

module melclk_search #(
  parameter int SETTLE_CYCLES = 4,
  parameter int SETTLE_LIMIT  = 64,
  parameter int RETRIES       = 3,
  parameter int WINDOW_CYCLES = 128,
  parameter int TARGET        = 256,
  parameter int REACH_STEPS   = 2
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       stop,
  input  logic       load,
  input  logic [3:0] load_band,
  input  logic [2:0] edges,
  output logic [3:0] band,
  output logic       done,
  output logic       fail
);

  localparam logic [1:0] IDLE = 2'd0, SETTLE = 2'd1, COUNT = 2'd2;

  logic [1:0]         step;
  logic [1:0]         bit_index;
  logic               neighbour;
  logic [7:0]         timer;
  logic [2:0]         running;
  logic [1:0]         retries;
  logic [9:0]         count;
  logic [3:0]         trial_band;
  logic signed [10:0] trial_error;

  logic [9:0]         total;
  logic signed [10:0] error;
  logic [10:0]        error_size, trial_size;
  logic               slow;
  logic [3:0]         keep_band;
  logic signed [10:0] keep_error;
  logic signed [10:0] band_step;
  logic signed [13:0] reach;
  logic               out_of_reach;

  // Judge the window that ends this cycle
  // An end band fails only beyond two band steps, taken from the last two windows, so the limit
  // follows the band map at every corner. One count is added once, because a window can read one
  // count short, and refusing a band that could lock is worse than a timed-out acquisition. It is not
  // added to each step: at the top of the map a step is only about four counts, and two counts more
  // let a target 5% (3.1 steps) beyond band 15 pass as a band that could lock. The specified targets
  // lie at least half a band inside the end bands, and a target 1.5 steps beyond still passes.
  always_comb begin
    total        = count + 10'(edges);
    error        = $signed({1'b0, total}) - 11'(TARGET);
    error_size   = (error < 0) ? 11'(-error) : 11'(error);
    trial_size   = (trial_error < 0) ? 11'(-trial_error) : 11'(trial_error);
    slow         = total < 10'(TARGET);
    keep_band    = (error_size < trial_size) ? band : trial_band;
    keep_error   = (error_size < trial_size) ? error : trial_error;
    band_step    = (error > trial_error) ? error - trial_error : trial_error - error;
    reach        = 14'(REACH_STEPS) * 14'(band_step) + 14'sd1;
    out_of_reach = (keep_band == 4'd15 && 14'(keep_error) < -reach)
                || (keep_band == 4'd0 && 14'(keep_error) > reach);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step        <= IDLE;
      band        <= '0;
      bit_index   <= '0;
      neighbour   <= 1'b0;
      timer       <= '0;
      running     <= '0;
      retries     <= '0;
      count       <= '0;
      trial_band  <= '0;
      trial_error <= '0;
      done        <= 1'b0;
      fail        <= 1'b0;
    end else begin
      done <= 1'b0;
      fail <= 1'b0;

      // Take an override band, or start from band 8
      if (load) begin
        step <= IDLE;
        band <= load_band;
      end else if (stop) begin
        step <= IDLE;
      end else if (start) begin
        step      <= SETTLE;
        band      <= 4'b1000;
        bit_index <= 2'd3;
        neighbour <= 1'b0;
        timer     <= '0;
        running   <= '0;
        retries   <= '0;
      end else begin
        case (step)
          // Wait until the feedback has run for SETTLE_CYCLES in a row on the new band
          // A band change that switches many bank bits can quench the oscillator for longer than
          // the wait, so counting starts only once fb_div2 has edges again.
          SETTLE: begin
            timer   <= timer + 1'b1;
            running <= (edges == '0) ? 3'd0 : (running == 3'd7 ? running : running + 1'b1);
            if (timer >= 8'(SETTLE_CYCLES - 1) && running >= 3'(SETTLE_CYCLES)) begin
              step  <= COUNT;
              timer <= '0;
              count <= '0;
            end else if (timer == 8'(SETTLE_LIMIT - 1)) begin
              step <= IDLE;
              fail <= 1'b1;
            end
          end

          // Count both edges of fb_div2 over the window, and start again if the feedback stops
          COUNT: begin
            count <= total;
            timer <= timer + 1'b1;
            if (edges == '0) begin
              step    <= SETTLE;
              timer   <= '0;
              running <= '0;
              retries <= retries + 1'b1;
              if (retries == 2'(RETRIES - 1)) begin
                step <= IDLE;
                fail <= 1'b1;
              end
            end else if (timer == 8'(WINDOW_CYCLES - 1)) begin
              step    <= SETTLE;
              timer   <= '0;
              running <= '0;
              retries <= '0;

              if (neighbour) begin
                step <= IDLE;
                band <= keep_band;
                if (out_of_reach) fail <= 1'b1;
                else done <= 1'b1;
              end else if (bit_index != 2'd0) begin
                // Keep the trial bit when the band is too slow, then try the next bit
                band[bit_index]        <= slow;
                band[bit_index - 2'd1] <= 1'b1;
                bit_index              <= bit_index - 2'd1;
              end else begin
                // Compare the last trial band with its neighbour on the far side of the target
                // Band 15 has no neighbour above, so it is compared with band 14, which still
                // gives the band step that sets the reach of the end band.
                trial_band  <= band;
                trial_error <= error;
                neighbour   <= 1'b1;
                if (slow && band != 4'd15) band <= band + 4'd1;
                else band <= band - 4'd1;
              end
            end
          end

          default: timer <= '0;
        endcase
      end
    end
  end

endmodule
