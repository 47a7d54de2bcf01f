// Start-up sequencer

module melclk_sequencer #(
  parameter int START_CYCLES   = 63,
  parameter int ACQUIRE_CYCLES = 500
) (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic band_override,
  input  logic auto_recal,
  input  logic recalibrate,
  input  logic search_done,
  input  logic search_fail,
  input  logic confirmed,
  input  logic lost,
  output logic search_start,
  output logic band_load,
  output logic detect,
  output logic en,
  output logic hold,
  output logic locked,
  output logic cal_done,
  output logic cal_fail,
  output logic loss_toggle
);

  localparam logic [2:0] IDLE = 3'd0, START = 3'd1, SEARCH = 3'd2, ACQUIRE = 3'd3, LOCKED = 3'd4,
                         PARKED = 3'd5;

  logic [2:0] state, next;
  logic [8:0] timer;
  logic       timed;
  logic       calibrate;

  // Choose the next state
  always_comb begin
    next      = state;
    calibrate = 1'b0;
    if (!enable) begin
      next = IDLE;
    end else begin
      case (state)
        IDLE:    next = START;
        START:   calibrate = timer == 9'(START_CYCLES - 1);
        SEARCH:  if (search_fail) next = PARKED;
                 else if (search_done) next = ACQUIRE;
        ACQUIRE: if (confirmed) next = LOCKED;
                 else if (timed && timer == 9'(ACQUIRE_CYCLES - 1)) next = PARKED;
        LOCKED:  if (lost) begin
                   if (auto_recal) calibrate = 1'b1;
                   else next = ACQUIRE;
                 end
        default: ;
      endcase
      // Start the search again on every request, also before its first decision
      // The window open at that moment began under the old fields, and a second start costs at
      // most one 2 us window, which is cheaper than telling which fields the window depends on.
      if (recalibrate && state != IDLE && state != START) calibrate = 1'b1;
      if (calibrate) next = band_override ? ACQUIRE : SEARCH;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      timer        <= '0;
      timed        <= 1'b0;
      search_start <= 1'b0;
      band_load    <= 1'b0;
      detect       <= 1'b0;
      en           <= 1'b0;
      hold         <= 1'b1;
      locked       <= 1'b0;
      cal_done     <= 1'b0;
      cal_fail     <= 1'b0;
      loss_toggle  <= 1'b0;
    end else begin
      // Register the controls from the next state
      state        <= next;
      search_start <= calibrate && !band_override;
      band_load    <= calibrate && band_override;
      detect       <= next == ACQUIRE || next == LOCKED;
      en           <= next != IDLE;
      hold         <= next != ACQUIRE && next != LOCKED;
      locked       <= next == LOCKED;

      // Time the start and the acquisition
      if (next != state || calibrate) timer <= '0;
      else if (timer != 9'h1ff) timer <= timer + 1'b1;

      // Time out only an acquisition that follows a calibration
      if (calibrate) timed <= 1'b1;
      else if (state == LOCKED && next == ACQUIRE) timed <= 1'b0;

      // Report the calibration and each loss of lock
      if (!enable || calibrate) begin
        cal_done <= band_override && calibrate;
        cal_fail <= 1'b0;
      end else if (state == SEARCH && next == ACQUIRE) begin
        cal_done <= 1'b1;
      end else if (next == PARKED && state != PARKED) begin
        cal_fail <= 1'b1;
      end

      if (state == LOCKED && lost) loss_toggle <= ~loss_toggle;
    end
  end

endmodule
