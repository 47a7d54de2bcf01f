// Behavioural analog loop

`timescale 1ps/1ps

module melclk_analog_model (
  output logic clk_ctrl,
  output logic fb_div2,
  output logic phase_wide,
  input  logic b0,
  input  logic b1,
  input  logic b2,
  input  logic b3,
  input  logic p0,
  input  logic p1,
  input  logic p2,
  input  logic p3,
  input  logic hold,
  input  logic park,
  input  logic sel0,
  input  logic sel1,
  input  logic en,
  input  logic win_clr,

  input  real  ref_period,
  input  real  ref_first,
  input  real  fb_start,
  input  real  stop_begin,
  input  real  stop_end,
  input  real  freq_scale,
  input  real  pin_level,
  input  bit   pump_dead,
  input  bit   osc_dead,
  input  real  quench,
  output real  vctrl,
  output real  vco_freq
);

  import melclk_bandmap::*;

  localparam int  STEP_PS     = 50;
  localparam real STEP        = 50e-12;
  localparam real NEVER       = 1.0;
  localparam real R1          = 7.5e3;
  localparam real C1          = 55e-12;
  localparam real C2          = 55e-12 / 40.0;
  localparam real R3          = 3.75e3;
  localparam real C3          = 1.0e-12;
  localparam real R_PARK      = 2e3;
  localparam real PUMP_UNIT   = 25e-6;
  localparam real COMPLIANCE  = 0.15;
  localparam real RESET_DELAY = 150e-12;
  localparam real WIDE        = 0.55e-9;
  localparam real START_DELAY = 0.3e-6;

  real v1, v2, v3, fb_phase, next_ref, up_since, dn_since, reset_at, en_since, quiet_until;
  int  band_last;
  bit  up, dn, en_last, started, running;

  initial begin
    clk_ctrl   = 1'b0;
    fb_div2    = 1'b0;
    phase_wide = 1'b0;
    v1         = 0.0;
    v2         = 0.0;
    v3         = 0.0;
    vctrl      = 0.0;
    vco_freq   = 0.0;
    fb_phase   = 0.0;
    up         = 1'b0;
    dn         = 1'b0;
    reset_at   = NEVER;
    en_last    = 1'b0;
    en_since   = 0.0;
    started    = 1'b0;
    running    = 1'b0;
    quiet_until = 0.0;
    band_last   = 0;
  end

  // Pump current at this vctrl, fading out beyond the window
  function automatic real pump_current(input real voltage);
    real unit, current, up_share, dn_share;
    if (hold || pump_dead) return 0.0;
    unit     = (6.0 + (sel1 ? 2.0 : 0.0) + (sel0 ? 1.0 : 0.0)) * PUMP_UNIT;
    up_share = (window_high() + COMPLIANCE - voltage) / COMPLIANCE;
    dn_share = (voltage - window_low() + COMPLIANCE) / COMPLIANCE;
    up_share = up_share > 1.0 ? 1.0 : (up_share < 0.0 ? 0.0 : up_share);
    dn_share = dn_share > 1.0 ? 1.0 : (dn_share < 0.0 ? 0.0 : dn_share);
    current  = 0.0;
    if (up) current += unit * up_share;
    if (dn) current -= unit * dn_share;
    return current;
  endfunction

  // Advance the filter over a span of constant pump current
  // v2 is the pump output on C2, v1 the C1 node behind R1, and v3 is vctrl behind R3.
  task automatic integrate(input real span);
    real current, through_r1, through_r3, dv1, dv2, dv3;
    if (span <= 0.0) return;
    current    = pump_current(v2);
    through_r1 = (v2 - v1) / R1;
    through_r3 = (v2 - v3) / R3;
    dv2        = (current - through_r1 - through_r3) / C2;
    dv1        = through_r1 / C1;
    dv3        = through_r3 / C3;
    if (park) begin
      dv1 -= (v1 - middle()) / R_PARK / C1;
      dv2 -= (v2 - middle()) / R_PARK / C2;
      dv3 -= (v3 - middle()) / R_PARK / C3;
    end
    v1 += dv1 * span;
    v2 += dv2 * span;
    v3 += dv3 * span;
    if (v2 < 0.0) v2 = 0.0;
    if (v2 > vdd) v2 = vdd;
    if (pin_level >= 0.0) begin
      v1 = pin_level;
      v2 = pin_level;
      v3 = pin_level;
    end
  endtask

  task automatic end_pulses(input real now);
    real first;
    first = up_since < dn_since ? up_since : dn_since;
    if (now - first > WIDE && !win_clr) phase_wide = 1'b1;
    up       = 1'b0;
    dn       = 1'b0;
    reset_at = NEVER;
  endtask

  // Step the loop
  always begin
    real start, stop, now, rate, ref_edge, fb_edge, event_time;
    int  divide;
    #(STEP_PS);

    stop  = $realtime * 1e-12;
    start = stop - STEP;
    if (!started) begin
      next_ref = ref_first;
      started  = 1'b1;
    end

    // Stop the oscillator for a while when a band change switches more than one bank bit
    if ($countones(4'({b3, b2, b1, b0}) ^ 4'(band_last)) > 1) quiet_until = start + quench;
    band_last = int'({b3, b2, b1, b0});

    // Oscillator and divider
    if (en && !en_last) en_since = start;
    en_last = en;
    divide  = 16 + int'({p3, p2, p1, p0});
    if (en && !osc_dead && start - en_since >= START_DELAY && start >= quiet_until) begin
      if (!running) fb_phase = fb_start;
      running  = 1'b1;
      vco_freq = freq_scale * frequency(int'({b3, b2, b1, b0}), v3);
    end else begin
      running  = 1'b0;
      vco_freq = 0.0;
    end
    rate = vco_freq / divide;

    // Find the edges of this step
    ref_edge = NEVER;
    while (next_ref <= stop) begin
      if (!(next_ref >= stop_begin && next_ref < stop_end)) ref_edge = next_ref;
      next_ref += ref_period;
    end
    fb_edge = NEVER;
    if (rate > 0.0 && fb_phase + rate * STEP >= 1.0) fb_edge = start + (1.0 - fb_phase) / rate;
    fb_phase += rate * STEP;
    if (fb_phase >= 1.0) fb_phase -= 1.0;

    // Run the detector and pump through the events in order
    now = start;
    forever begin
      event_time = stop;
      if (reset_at < event_time) event_time = reset_at;
      if (ref_edge < event_time) event_time = ref_edge;
      if (fb_edge < event_time) event_time = fb_edge;
      integrate(event_time - now);
      now = event_time;
      if (reset_at == now) begin
        end_pulses(now);
      end else if (ref_edge == now) begin
        clk_ctrl = ~clk_ctrl;
        ref_edge = NEVER;
        if (!up) begin
          up       = 1'b1;
          up_since = now;
          if (dn) reset_at = now + RESET_DELAY;
        end
      end else if (fb_edge == now) begin
        fb_div2 = ~fb_div2;
        fb_edge = NEVER;
        if (!dn) begin
          dn       = 1'b1;
          dn_since = now;
          if (up) reset_at = now + RESET_DELAY;
        end
      end else begin
        break;
      end
    end

    // Flag a long pulse, and clear the flag while win_clr is high
    if ((up && !dn && stop - up_since > WIDE) || (dn && !up && stop - dn_since > WIDE)) phase_wide = 1'b1;
    if (win_clr) phase_wide = 1'b0;
    vctrl = v3;
  end

endmodule
