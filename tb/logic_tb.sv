// Logic testbench around the loop model

`timescale 1ps/1ps

module logic_tb;

  import melclk_bandmap::*;

  localparam logic [2:0] CTRL = 3'h0, DIV = 3'h1, BAND = 3'h2, PUMP = 3'h3, STATUS = 3'h4;
  localparam real COUNT = 1.0 / 256.0;
  localparam real NOMINAL_REF = 8e-9;

  logic       rst_n, pclk, psel, penable, pwrite;
  logic [2:0] paddr;
  logic [7:0] pwdata;
  wire  [7:0] prdata;
  wire        pready, pslverr, lock;
  wire        clk_ctrl, fb_div2, phase_wide;
  wire        b0, b1, b2, b3, p0, p1, p2, p3, hold, park, sel0, sel1, en, win_clr;

  real ref_period, ref_first, fb_start, stop_begin, stop_end, freq_scale, pin_level;
  bit  pump_dead, osc_dead;
  real quench;
  real vctrl, vco_freq;

  string case_name, map_path;
  int    phase_index, failures, checks;

  melclk_ctrl dut (
    .clk_ctrl(clk_ctrl), .fb_div2(fb_div2), .phase_wide(phase_wide),
    .b0(b0), .b1(b1), .b2(b2), .b3(b3), .p0(p0), .p1(p1), .p2(p2), .p3(p3),
    .hold(hold), .park(park), .sel0(sel0), .sel1(sel1), .en(en), .win_clr(win_clr),
    .rst_n(rst_n), .pclk(pclk), .psel(psel), .penable(penable), .pwrite(pwrite),
    .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .lock(lock)
  );

  melclk_analog_model model (
    .clk_ctrl(clk_ctrl), .fb_div2(fb_div2), .phase_wide(phase_wide),
    .b0(b0), .b1(b1), .b2(b2), .b3(b3), .p0(p0), .p1(p1), .p2(p2), .p3(p3),
    .hold(hold), .park(park), .sel0(sel0), .sel1(sel1), .en(en), .win_clr(win_clr),
    .ref_period(ref_period), .ref_first(ref_first), .fb_start(fb_start), .stop_begin(stop_begin), .stop_end(stop_end),
    .freq_scale(freq_scale), .pin_level(pin_level), .pump_dead(pump_dead), .osc_dead(osc_dead), .quench(quench),
    .vctrl(vctrl), .vco_freq(vco_freq)
  );

  // pclk at 37 MHz, unrelated to the reference, or 100 MHz for the write pairs and write_pending
  // A stopped pclk stays low and starts again on its own grid.
  int pclk_half;
  bit pclk_chosen = 1'b0;
  bit pclk_stopped = 1'b0;

  initial begin
    pclk = 1'b0;
    wait (pclk_chosen);
    forever begin
      #(pclk_half);
      if (pclk || !pclk_stopped) pclk = ~pclk;
    end
  end

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real now_us();
    return $realtime * 1e-6;
  endfunction

  function automatic int band_now();
    return int'({b3, b2, b1, b0});
  endfunction

  function automatic int divide_now();
    return 16 + int'({p3, p2, p1, p0});
  endfunction

  function automatic real target_hz();
    return divide_now() / ref_period;
  endfunction

  // Count error of a band at mid-rail against the target
  function automatic real band_error(input int band, input real target);
    return (frequency(band, middle()) / target - 1.0) / COUNT;
  endfunction

  // Worst search error the count can leave: half the band step towards the target, plus one count
  function automatic real search_bound(input int band, input real target);
    int other;
    other = band_error(band, target) < 0.0 ? band + 1 : band - 1;
    if (other < 0 || other >= BANDS) return 1e9;
    return magnitude(band_error(other, target) - band_error(band, target)) / 2.0 + 1.0;
  endfunction

  function automatic int nearest_band(input real target);
    int best;
    best = 0;
    for (int b = 1; b < BANDS; b++)
      if (magnitude(band_error(b, target)) < magnitude(band_error(best, target))) best = b;
    return best;
  endfunction

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) failures++;
    $display("  %s  %s", ok ? "ok    " : "FAILED", what);
  endtask

  task automatic wait_us(input real span);
    #(span * 1e6);
  endtask

  // APB transfers, driven on the falling edge
  task automatic apb(input logic [2:0] addr, input bit write, input logic [7:0] data,
                     output logic [7:0] read, output bit error, output bit done);
    @(negedge pclk);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = write;
    paddr   = addr;
    pwdata  = data;
    @(negedge pclk);
    penable = 1'b1;
    done    = 1'b0;
    for (int k = 0; k < 16 && !done; k++) begin
      #1000;
      if (pready) done = 1'b1;
      else @(negedge pclk);
    end
    read  = prdata;
    error = pslverr;
    @(negedge pclk);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic write_register(input logic [2:0] addr, input logic [7:0] data, output bit error);
    logic [7:0] read;
    bit         done;
    apb(addr, 1'b1, data, read, error, done);
    if (!done) check(1'b0, $sformatf("write of 0x%02h to register %0d completes", data, addr));
  endtask

  task automatic write_ok(input logic [2:0] addr, input logic [7:0] data);
    bit error;
    write_register(addr, data, error);
    if (error) check(1'b0, $sformatf("write of 0x%02h to register %0d accepted", data, addr));
  endtask

  task automatic read_register(input logic [2:0] addr, output logic [7:0] data);
    bit error, done;
    apb(addr, 1'b0, 8'h00, data, error, done);
    if (!done) check(1'b0, $sformatf("read of register %0d completes", addr));
    if (error) check(1'b0, $sformatf("read of register %0d without error", addr));
    if (!done) data = 8'hxx;
  endtask

  task automatic power_up();
    rst_n   = 1'b0;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = '0;
    pwdata  = '0;
    wait_us(0.1);
    rst_n = 1'b1;
    wait_us(0.1);
  endtask

  task automatic wait_lock(input real limit_us, output real took_us);
    real begin_us;
    begin_us = now_us();
    while (!lock && now_us() - begin_us < limit_us) #16000;
    took_us = now_us() - begin_us;
  endtask

  task automatic wait_unlock(input real limit_us, output real took_us);
    real begin_us;
    begin_us = now_us();
    while (lock && now_us() - begin_us < limit_us) #4000;
    took_us = now_us() - begin_us;
  endtask

  // Watch for a lock that must not come
  task automatic never_lock(input real span_us, output bit seen);
    real begin_us;
    begin_us = now_us();
    seen     = 1'b0;
    while (now_us() - begin_us < span_us) begin
      if (lock) seen = 1'b1;
      #16000;
    end
  endtask

  task automatic stays_locked(input real span_us, output bit kept);
    real begin_us;
    begin_us = now_us();
    kept     = 1'b1;
    while (now_us() - begin_us < span_us) begin
      if (!lock) kept = 1'b0;
      #16000;
    end
  endtask

  // Average the oscillator over a span, relative to its target
  task automatic frequency_error(input real span_us, output real error);
    real total;
    int  samples;
    total   = 0.0;
    samples = 0;
    for (real t = 0; t < span_us; t += 0.008) begin
      total += vco_freq;
      samples++;
      #8000;
    end
    error = (total / samples) / target_hz() - 1.0;
  endtask

  task automatic check_locked_loop(input string what);
    real error;
    logic [7:0] status;
    frequency_error(1.0, error);
    check(magnitude(error) < 1e-4, $sformatf("%s: frequency error %.2e over 1 us in lock", what, error));
    check(vctrl > window_low() && vctrl < window_high(),
          $sformatf("%s: vctrl %.3f V inside the window", what, vctrl));
    check(!hold && !park && en, $sformatf("%s: pump on, filter free, oscillator enabled", what));
    read_register(STATUS, status);
    check(status[0] && status[2] && !status[3] && !status[4] && !status[5],
          $sformatf("%s: STATUS 0x%02h shows lock and cal_done only", what, status));
  endtask

  task automatic cold_start(input int divide, input real limit_us, output real took_us);
    if (divide != 24) write_ok(DIV, 8'(divide));
    write_ok(CTRL, 8'h05);
    $display("  enabled at %.3f us, N = %0d, target %.4f GHz", now_us(), divide, divide / ref_period * 1e-9);
    wait_lock(limit_us, took_us);
  endtask

  // Trace the sequencer when asked
  bit trace;
  initial trace = $test$plusargs("trace");

  always @(dut.u_sequencer.state) begin
    if (trace) $display("  trace %.3f us: state %0d, band %0d, vctrl %.3f V, sum %0d", now_us(),
                        dut.u_sequencer.state, band_now(), vctrl, dut.u_lock_detect.sum);
  end

  always @(dut.lost_toggle or dut.loaded or dut.band_override or dut.override_band) begin
    if (trace) $display("  trace %.3f us: lost_toggle %b, loaded %b restart %b N %0d, override %b band %0d",
                        now_us(), dut.lost_toggle, dut.loaded, dut.restart, dut.divide, dut.band_override,
                        dut.override_band);
  end

  always @(posedge dut.u_lock_detect.lost or posedge dut.u_lock_detect.confirmed) begin
    if (trace) $display("  trace %.3f us: lost %b, confirmed %b, sum %0d, history %b", now_us(),
                        dut.u_lock_detect.lost, dut.u_lock_detect.confirmed, dut.u_lock_detect.sum,
                        dut.u_lock_detect.history);
  end

  // Compare every search window with the model's own edge count
  int  windows;
  real worst_count;

  always @(posedge clk_ctrl) begin
    if (dut.u_search.step == 2'd2 && dut.u_search.timer == 8'd127) begin
      real expected, difference;
      expected   = vco_freq / divide_now() * 256.0 * ref_period;
      difference = magnitude(real'(dut.u_search.total) - expected);
      windows++;
      if (difference > worst_count) worst_count = difference;
    end
  end

  // Count the searches and their windows after a pair of writes
  // A window counts at the new N only when every one of its cycles ran at that N.
  bit  watching;
  int  new_divide, window_divide, starts, searches, search_windows, good_windows, old_windows;
  bit  window_mixed;

  always @(posedge clk_ctrl) begin
    if (watching) begin
      if (dut.search_start) begin
        starts++;
        search_windows = 0;
        good_windows   = 0;
      end else if (dut.u_search.step == 2'd2) begin
        if (dut.u_search.timer == 8'd0) begin
          window_divide = divide_now();
          window_mixed  = 1'b0;
        end
        if (divide_now() != window_divide) window_mixed = 1'b1;
        if (dut.u_search.timer == 8'd127 && dut.u_search.edges != 3'd0) begin
          search_windows++;
          if (window_divide == new_divide && !window_mixed) good_windows++;
          else old_windows++;
        end
      end
      if (dut.u_search.done && search_windows > 0 && good_windows == search_windows) searches++;
    end
  end

  // Time the first write against the rising edges of clk_ctrl
  real ctrl_first_rise, first_write_phase;

  // Skip the edge that the start value makes at time 0
  always @(posedge clk_ctrl) if (ctrl_first_rise < 0.0 && $realtime > 0) ctrl_first_rise = $realtime;

  function automatic real ctrl_phase_ns(input real at);
    longint period, offset;
    period = longint'(2.0 * ref_period * 1e12);
    offset = longint'(at - ctrl_first_rise) % period;
    return real'(offset) / 1000.0;
  endfunction

  always @(posedge pclk) begin
    if (watching && first_write_phase < 0.0 && psel && penable && pwrite)
      first_write_phase = ctrl_phase_ns($realtime);
  end

  // Follow vctrl while the reference is missing
  // The lowest vctrl and frequency are taken until the watchdog parks the loop, and the return
  // to within 50 mV of mid-rail after it.
  bit  tracking;
  real lowest_vctrl, lowest_freq, below_at, parked_at, settled_at;

  always @(posedge tracking) begin
    lowest_vctrl = vctrl;
    lowest_freq  = vco_freq;
    below_at     = -1.0;
    parked_at    = -1.0;
    settled_at   = -1.0;
    while (tracking && settled_at < 0.0) begin
      if (parked_at < 0.0) begin
        if (park) parked_at = now_us();
        if (vctrl < lowest_vctrl) lowest_vctrl = vctrl;
        if (vco_freq > 0.0 && vco_freq < lowest_freq) lowest_freq = vco_freq;
        if (below_at < 0.0 && vctrl < window_low()) below_at = now_us();
      end else if (magnitude(vctrl - middle()) < 0.05) begin
        settled_at = now_us();
      end
      #50;
    end
  end

  // Cases
  task automatic case_cold(input int divide);
    real took, offset;
    bit  kept;
    cold_start(divide, 20.0, took);
    check(lock, $sformatf("lock within 20 us of enable (%.2f us)", took));
    if (!lock) return;
    check(divide_now() == divide, $sformatf("divider program N = %0d", divide_now()));
    offset = band_error(band_now(), target_hz());
    check(magnitude(offset) <= search_bound(band_now(), target_hz()),
          $sformatf("band %0d is %.2f counts from the target at mid-rail, at most %.2f", band_now(), offset,
                    search_bound(band_now(), target_hz())));
    check_locked_loop("cold start");
    stays_locked(5.0, kept);
    check(kept, "lock held for 5 us");
  endtask

  task automatic case_quench();
    quench = 0.3e-6;
    $display("  oscillator stops for 0.3 us after every band change of more than one bit");
    case_cold(24);
  endtask

  task automatic case_rounding();
    real target, took, error;
    int  low;
    low = nearest_band(3.0e9);
    if (frequency(low, middle()) > 3.0e9) low--;
    // Place the target halfway between two bands, or 1.95 counts above the lower one
    if (phase_index < 4) target = $sqrt(frequency(low, middle()) * frequency(low + 1, middle()));
    else target = frequency(low, middle()) * (1.0 + 1.95 * COUNT);
    ref_period = 24.0 / target;
    $display("  target between bands %0d and %0d (%.2f and %.2f counts), start phase %0d",
             low, low + 1, band_error(low, target), band_error(low + 1, target), phase_index);
    cold_start(24, 20.0, took);
    check(lock, $sformatf("lock within 20 us of enable (%.2f us)", took));
    if (!lock) return;
    error = band_error(band_now(), target);
    check(band_now() == low || band_now() == low + 1, $sformatf("search picks band %0d", band_now()));
    check(magnitude(error) <= search_bound(band_now(), target),
          $sformatf("search error %.2f counts, at most %.2f", error, search_bound(band_now(), target)));
    check_locked_loop("rounding");
  endtask

  task automatic case_two_counts(input real sign);
    real target, took;
    int  band;
    band       = nearest_band(3.0e9);
    target     = frequency(band, middle()) * (1.0 + sign * 2.0 * COUNT);
    ref_period = 24.0 / target;
    $display("  band %0d forced, target %.2f counts away at mid-rail", band, band_error(band, target));
    write_ok(BAND, 8'(band));
    write_ok(CTRL, 8'h07);
    wait_lock(12.0, took);
    check(lock, $sformatf("lock within 12 us of enable (%.2f us)", took));
    check(band_now() == band, $sformatf("band stays %0d", band_now()));
    if (lock) check_locked_loop("two counts");
  endtask

  task automatic case_end_near(input bit top);
    real target, took;
    int  band;
    band       = top ? 15 : 0;
    target     = frequency(band, middle()) * (top ? 1.003 : 0.997);
    ref_period = 24.0 / target;
    $display("  target 0.3%% beyond band %0d at mid-rail (%.2f counts)", band, band_error(band, target));
    cold_start(24, 20.0, took);
    check(lock, $sformatf("lock within 20 us of enable (%.2f us)", took));
    check(band_now() == band, $sformatf("search ends at band %0d", band_now()));
    if (lock) check_locked_loop("end band");
  endtask

  task automatic case_end_reach();
    real target, took, band_step;
    band_step  = frequency(15, middle()) - frequency(14, middle());
    target     = frequency(15, middle()) + 1.5 * band_step;
    ref_period = 24.0 / target;
    $display("  target 1.5 band steps above band 15 at mid-rail (%.2f counts), inside its reach",
             band_error(15, target));
    cold_start(24, 20.0, took);
    check(lock, $sformatf("lock within 20 us of enable (%.2f us)", took));
    check(band_now() == 15, $sformatf("search ends at band %0d", band_now()));
    if (lock) check_locked_loop("end band reach");
  endtask

  task automatic case_end_far(input bit top);
    real target, took;
    bit  seen;
    logic [7:0] status;
    int  band;
    band       = top ? 15 : 0;
    target     = frequency(band, middle()) * (top ? 1.05 : 0.95);
    ref_period = 24.0 / target;
    $display("  target 5%% beyond band %0d at mid-rail (%.2f counts)", band, band_error(band, target));
    write_ok(CTRL, 8'h05);
    wait_us(15.0);
    read_register(STATUS, status);
    check(status[3] && !status[2], $sformatf("cal_fail without cal_done within 15 us (STATUS 0x%02h)", status));
    check(hold && park, "loop parked after cal_fail");
    check(band_now() == band, $sformatf("band %0d kept", band_now()));
    never_lock(10.0, seen);
    check(!seen && hold && park, "no lock and still parked 10 us later");
  endtask

  task automatic case_beyond_window();
    real target;
    bit  seen;
    logic [7:0] status;
    target     = frequency(15, window_high()) * 1.003;
    ref_period = 24.0 / target;
    $display("  target 0.3%% above band 15 at the window edge (%.2f counts at mid-rail)", band_error(15, target));
    write_ok(CTRL, 8'h05);
    never_lock(22.0, seen);
    read_register(STATUS, status);
    check(!seen, "no lock within 22 us");
    check(status[3], $sformatf("cal_fail set, by the search or the acquisition timeout (STATUS 0x%02h)", status));
    check(hold && park, "loop parked after cal_fail");
  endtask

  task automatic case_pump_dead();
    real target, residual;
    bit  seen;
    int  band;
    logic [7:0] status;
    band = nearest_band(3.0e9);
    if (frequency(band, middle()) > 3.0e9) band--;

    // Leave 0.47% to the nearest band, or half a band step where the steps are smaller
    residual   = (frequency(band + 1, middle()) / frequency(band, middle()) - 1.0) / 2.0;
    residual   = residual < 0.0047 ? residual : 0.0047;
    target     = frequency(band, middle()) * (1.0 + residual);
    ref_period = 24.0 / target;
    pump_dead  = 1'b1;
    $display("  pump disabled, target %.2f%% above band %0d", residual * 100.0, band);
    write_ok(CTRL, 8'h05);
    @(negedge hold);
    $display("  search done at %.2f us, band %0d is %.2f counts (%.2f%%) from the target", now_us(), band_now(),
             band_error(band_now(), target), band_error(band_now(), target) * COUNT * 100.0);
    never_lock(12.0, seen);
    check(!seen, "no lock in the 12 us after the search");
    read_register(STATUS, status);
    check(status[3] && hold && park, $sformatf("acquisition times out and parks (STATUS 0x%02h)", status));
  endtask

  task automatic case_railed();
    real target;
    bit  seen;
    int  band;
    logic [7:0] status;
    band       = nearest_band(3.0e9);
    target     = frequency(band, window_high()) * 1.003;
    ref_period = 24.0 / target;
    pin_level  = window_high();
    $display("  vctrl pinned at %.3f V in band %0d, target 0.3%% above", pin_level, band);
    write_ok(BAND, 8'(band));
    write_ok(CTRL, 8'h07);
    never_lock(15.0, seen);
    read_register(STATUS, status);
    check(!seen, "no lock within 15 us");
    check(status[3] && hold && park, $sformatf("acquisition times out and parks (STATUS 0x%02h)", status));
  endtask

  task automatic case_dead_oscillator();
    bit seen;
    logic [7:0] status;
    osc_dead = 1'b1;
    write_ok(CTRL, 8'h05);
    never_lock(5.0, seen);
    read_register(STATUS, status);
    check(!seen && status[3], $sformatf("cal_fail within 5 us without feedback edges (STATUS 0x%02h)", status));
    check(hold && park, "loop parked");
  endtask

  task automatic case_reference_lost();
    real took, lost_at, returned_at, vctrl_before;
    logic [7:0] status;
    bit done, error, searched;
    cold_start(24, 20.0, took);
    check(lock, $sformatf("lock before the reference stops (%.2f us)", took));
    if (!lock) return;
    wait_us(2.0);
    stop_begin = $realtime * 1e-12;
    stop_end   = stop_begin + 2e-6;
    lost_at      = now_us();
    vctrl_before = vctrl;
    $display("  reference stopped at %.3f us for 2 us", lost_at);
    tracking     = 1'b1;
    wait_unlock(2.0, took);
    check(!lock && took <= 1.0, $sformatf("lock falls %.3f us after the reference stops", took));
    wait_us(1.4 - took);
    apb(STATUS, 1'b0, 8'h00, status, error, done);
    check(done && !error, "STATUS read completes without the reference");
    check(done && status[4] && status[1] && !status[0],
          $sformatf("STATUS 0x%02h shows ref_lost and loss_of_lock without lock", status));
    check(hold && park, "loop parked while the reference is missing");
    tracking = 1'b0;
    $display("  report vctrl %.3f V before the stop, below %.2f V after %.3f us, lowest %.3f V and %.4f GHz (%.1f%%) until parked at %.3f us, within 50 mV of mid-rail at %.3f us",
             vctrl_before, window_low(), below_at - lost_at, lowest_vctrl, lowest_freq * 1e-9,
             (lowest_freq / target_hz() - 1.0) * 100.0, parked_at - lost_at, settled_at - lost_at);
    check(parked_at > 0.0 && settled_at > 0.0, "vctrl parked at mid-rail within 1.4 us of the stop");
    wait_us(lost_at + 2.0 - now_us());
    returned_at = now_us();
    searched    = 1'b0;
    for (int k = 0; k < 100 && !searched; k++) begin
      #16000;
      if (hold && !dut.cal_done) searched = 1'b1;
    end
    check(searched, "search runs again when the reference returns");
    wait_lock(20.0, took);
    check(lock, $sformatf("lock again %.2f us after the reference returns", now_us() - returned_at));
    if (lock) check_locked_loop("after the reference returns");
  endtask

  task automatic case_loss(input bit recalibrate);
    real took;
    int  band;
    bit  searched, kept;
    logic [7:0] status;
    write_ok(CTRL, recalibrate ? 8'h05 : 8'h01);
    wait_lock(20.0, took);
    check(lock, $sformatf("lock within 20 us of enable (%.2f us)", took));
    if (!lock) return;
    band = band_now();
    wait_us(1.0);
    // Slow the oscillator until the top of the window is 1% short of the target
    freq_scale = 0.99 * target_hz() / frequency(band, window_high());
    $display("  oscillator %.1f%% slow from %.3f us", (1.0 - freq_scale) * 100.0, now_us());
    wait_unlock(4.0, took);
    check(!lock, $sformatf("lock falls %.2f us after the shift", took));
    wait_us(0.2);
    read_register(STATUS, status);
    check(status[1] && !status[0], $sformatf("STATUS 0x%02h shows loss_of_lock", status));
    if (recalibrate) begin
      wait_lock(20.0, took);
      check(lock, $sformatf("lock again %.2f us later, in band %0d (was %0d)", took, band_now(), band));
      check(band_now() > band, "search moves to a higher band");
      if (lock) check_locked_loop("after recalibration");
    end else begin
      searched = 1'b0;
      for (int k = 0; k < 500; k++) begin
        #16000;
        if (hold || band_now() != band) searched = 1'b1;
      end
      check(!searched && !lock, "no search and no lock for 8 us without auto_recal");
      freq_scale = 1.0;
      $display("  oscillator back at %.3f us", now_us());
      wait_lock(10.0, took);
      check(lock && band_now() == band, $sformatf("lock returns %.2f us later in band %0d", took, band_now()));
      read_register(STATUS, status);
      check(status[1], "loss_of_lock still set after relock");
      write_ok(STATUS, 8'h02);
      read_register(STATUS, status);
      check(!status[1] && status[0], $sformatf("loss_of_lock cleared by writing 1 (STATUS 0x%02h)", status));
      stays_locked(3.0, kept);
      check(kept, "lock held for 3 us");
    end
  endtask

  task automatic case_registers();
    logic [7:0] value;
    bit error;
    real took, offset;
    int band;

    // Reset values
    read_register(CTRL, value);   check(value == 8'h04, $sformatf("CTRL resets to 0x%02h", value));
    read_register(DIV, value);    check(value == 8'd24, $sformatf("DIV resets to %0d", value));
    read_register(BAND, value);   check(value == 8'h00, $sformatf("BAND resets to %0d", value));
    read_register(PUMP, value);   check(value == 8'h02, $sformatf("PUMP resets to %0d", value));
    read_register(STATUS, value); check(value == 8'h00, $sformatf("STATUS resets to 0x%02h", value));
    check(!en && hold && park && {sel1, sel0} == 2'd2 && divide_now() == 24, "outputs at reset");

    // Pump current
    write_ok(PUMP, 8'h03);
    wait_us(0.3);
    read_register(PUMP, value);
    check(value == 8'h03 && sel0 && sel1, "PUMP 3 reaches sel0 and sel1");
    write_ok(PUMP, 8'h01);
    wait_us(0.3);
    check(sel0 && !sel1, "PUMP 1 reaches sel0 and sel1");

    // Unused addresses
    write_register(3'h5, 8'h00, error);
    check(error, "write to address 5 refused");
    write_register(3'h7, 8'h00, error);
    check(error, "write to address 7 refused");

    // Lock, then change N
    cold_start(24, 20.0, took);
    check(lock, $sformatf("lock at N = 24 with pump setting 1 (%.2f us)", took));
    write_ok(DIV, 8'd25);
    wait_us(0.3);
    read_register(DIV, value);
    check(value == 8'd25 && divide_now() == 25 && !lock && hold, "DIV 25 reaches p and restarts the search");
    wait_lock(20.0, took);
    check(lock, $sformatf("lock at N = 25 (%.2f us)", took));
    if (lock) check_locked_loop("N = 25");

    // Band override
    band = band_now() == 15 ? 14 : band_now() + 1;
    offset = band_error(band, target_hz());
    write_ok(BAND, 8'(band));
    write_ok(CTRL, 8'h07);
    wait_us(0.3);
    read_register(BAND, value);
    check(band_now() == band && value == 8'(band), $sformatf("override band %0d reaches the bank and reads back", band));
    wait_lock(12.0, took);
    check(lock && band_now() == band && !hold,
          $sformatf("lock in override band %0d, %.2f counts from the target (%.2f us)", band, offset, took));

    // Restart without override
    write_ok(CTRL, 8'h0d);
    wait_us(0.3);
    read_register(CTRL, value);
    check(value == 8'h05 && hold && !lock, $sformatf("restart starts the search, CTRL reads 0x%02h", value));
    wait_lock(20.0, took);
    check(lock, $sformatf("lock after restart (%.2f us)", took));
  endtask

  task automatic case_bad_divide();
    real took;
    logic [7:0] value;
    logic [7:0] unsupported [5] = '{8'd26, 8'd23, 8'd16, 8'd56, 8'd0};
    bit error, kept;
    cold_start(24, 20.0, took);
    check(lock, $sformatf("lock at N = 24 (%.2f us)", took));
    if (!lock) return;
    foreach (unsupported[i]) begin
      write_register(DIV, unsupported[i], error);
      check(error, $sformatf("DIV write of %0d refused", unsupported[i]));
    end
    stays_locked(2.0, kept);
    read_register(DIV, value);
    check(value == 8'd24 && divide_now() == 24, $sformatf("DIV still reads %0d and p is unchanged", value));
    check(kept && dut.cal_done, "lock and cal_done held through the refused writes");
  endtask

  // Write DIV and CTRL with restart 30 ns apart, the first write at one of eight pclk phases
  // Each write starts the search, so two starts are expected, and only the second completes.
  task automatic case_write_pair(input bit divide_first);
    real took;
    cold_start(24, 20.0, took);
    check(lock, $sformatf("lock at N = 24 before the writes (%.2f us)", took));
    if (!lock) return;
    wait_us(1.0);

    // Start where the first write is sampled in the phase_index-th eighth of a clk_ctrl period
    // The apb task samples its write two and a half pclk periods after the negedge it starts from.
    @(negedge pclk);
    while (int'($floor(ctrl_phase_ns($realtime + 5.0 * pclk_half) * 8.0 / (2e9 * ref_period))) != phase_index)
      @(negedge pclk);
    new_divide = 25;
    watching   = 1'b1;
    if (divide_first) begin
      write_ok(DIV, 8'd25);
      write_ok(CTRL, 8'h0d);
    end else begin
      write_ok(CTRL, 8'h0d);
      write_ok(DIV, 8'd25);
    end
    $display("  %s written at %.3f us, first write sampled %.2f ns after a clk_ctrl edge",
             divide_first ? "DIV = 25, then CTRL = 0x0d," : "CTRL = 0x0d, then DIV = 25,", now_us(),
             first_write_phase);
    wait_unlock(1.0, took);
    check(!lock, $sformatf("lock falls %.3f us after the writes", took));
    wait_lock(20.0, took);
    watching = 1'b0;
    $display("  report first write %.0f ns after a clk_ctrl edge: search starts %0d, searches completed at N = 25 %0d, windows at another N after the writes %0d",
             first_write_phase, starts, searches, old_windows);
    check(lock && divide_now() == 25, $sformatf("lock at N = %0d within 20 us (%.2f us)", divide_now(), took));
    check(starts == 2, $sformatf("one search start for each write (%0d)", starts));
    check(searches == 1 && old_windows == 0,
          $sformatf("exactly one search, with every window at N = 25 (%0d searches, %0d windows at another N)",
                    searches, old_windows));
    if (lock) check_locked_loop("after the writes");
  endtask

  // Time write_pending from the last write, counting both clocks
  bit  pending_timing;
  real pending_cleared_at;
  int  pending_ctrl_edges, pending_pclk_edges;

  always @(posedge clk_ctrl) if (pending_timing) pending_ctrl_edges++;
  always @(posedge pclk) if (pending_timing) pending_pclk_edges++;

  always @(negedge dut.u_regs.write_pending) begin
    if (pending_timing) begin
      pending_cleared_at = $realtime;
      pending_timing     = 1'b0;
    end
  end

  // Write CTRL and DIV back to back, read STATUS at once, then stop pclk once no write is pending
  // Each transfer takes the two pclk cycles of APB, so the writes are sampled 20 ns apart. The
  // bound on write_pending counts from the last write: the transfer open at that moment must be
  // acknowledged before the next one can carry it, and each crossing can take one more cycle in
  // silicon than here, where nothing goes metastable.
  localparam int PENDING_CTRL_CYCLES = 8, PENDING_PCLK_CYCLES = 7;

  task automatic case_write_pending();
    logic [2:0] addresses [3] = '{CTRL, DIV, STATUS};
    logic [7:0] values [3]    = '{8'h05, 8'd25, 8'h00};
    logic [7:0] status, first_status, value;
    real written_at, cleared_read_at, bound, took, error;
    string cleared;
    int  reads;
    bit  kept;

    // Start where the CTRL write is sampled in the phase_index-th eighth of a clk_ctrl period
    @(negedge pclk);
    while (int'($floor(ctrl_phase_ns($realtime + 3.0 * pclk_half) * 8.0 / (2e9 * ref_period))) != phase_index)
      @(negedge pclk);
    new_divide = 25;
    watching   = 1'b1;
    foreach (addresses[i]) begin
      psel    = 1'b1;
      penable = 1'b0;
      pwrite  = addresses[i] != STATUS;
      paddr   = addresses[i];
      pwdata  = values[i];
      @(negedge pclk);
      penable = 1'b1;
      if (addresses[i] == DIV) begin
        @(posedge pclk);
        written_at = $realtime;
        #1;
        pending_ctrl_edges = 0;
        pending_pclk_edges = 0;
        pending_cleared_at = -1.0;
        pending_timing     = 1'b1;
      end
      #1000;
      first_status = prdata;
      @(negedge pclk);
    end
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
    $display("  CTRL = 0x05 sampled %.2f ns after a clk_ctrl edge, DIV = 25 20 ns later at %.3f us",
             first_write_phase, written_at * 1e-6);
    check(first_status[5], $sformatf("STATUS 0x%02h shows write_pending in the read after the DIV write",
                                     first_status));

    // Poll STATUS until write_pending clears
    // A read takes three pclk cycles and is judged after its last one, so the read allows four more.
    bound = PENDING_CTRL_CYCLES * 2.0 * ref_period * 1e12 + PENDING_PCLK_CYCLES * 2.0 * pclk_half;
    status = first_status;
    reads  = 0;
    while (status[5] && reads < 50) begin
      read_register(STATUS, status);
      reads++;
    end
    cleared_read_at = $realtime;
    if (pending_cleared_at > 0.0)
      cleared = $sformatf("clears %.0f ns after the DIV write, while %0d clk_ctrl and %0d pclk edges pass",
                          (pending_cleared_at - written_at) / 1000.0, pending_ctrl_edges, pending_pclk_edges);
    else
      cleared = $sformatf("still set %.0f ns after the DIV write", ($realtime - written_at) / 1000.0);
    check(pending_cleared_at > 0.0 && pending_cleared_at - written_at <= bound,
          $sformatf("write_pending %s, at most %.0f ns (%0d clk_ctrl and %0d pclk periods)", cleared,
                    bound / 1000.0, PENDING_CTRL_CYCLES, PENDING_PCLK_CYCLES));
    check(!status[5] && cleared_read_at - written_at <= bound + 8.0 * pclk_half,
          $sformatf("STATUS read %0d after the writes shows write_pending 0 %.0f ns after the DIV write (STATUS 0x%02h)",
                    reads, (cleared_read_at - written_at) / 1000.0, status));
    check(dut.enable && dut.auto_recal && dut.divide == 5'd25,
          $sformatf("clk_ctrl holds enable %0d, auto_recal %0d and N = %0d once write_pending reads 0",
                    dut.enable, dut.auto_recal, dut.divide));

    // Stop pclk and lock without it
    pclk_stopped = 1'b1;
    $display("  pclk stopped at %.3f us", now_us());
    wait_lock(20.0, took);
    watching = 1'b0;
    $display("  report first write %.0f ns after a clk_ctrl edge: write_pending read %0d after the writes and %s; with pclk stopped: search starts %0d, searches completed at N = 25 %0d, windows at another N %0d, lock %0d at N = %0d",
             first_write_phase, first_status[5], cleared, starts, searches, old_windows, lock, divide_now());
    check(lock && divide_now() == 25,
          $sformatf("lock at N = %0d within 20 us with pclk stopped (%.2f us)", divide_now(), took));
    check(starts == 1 && searches == 1 && old_windows == 0,
          $sformatf("one search, with every window at N = 25 (%0d starts, %0d searches, %0d windows at another N)",
                    starts, searches, old_windows));
    if (!lock) return;
    frequency_error(1.0, error);
    check(magnitude(error) < 1e-4 && vctrl > window_low() && vctrl < window_high(),
          $sformatf("frequency error %.2e against N = %0d over 1 us, vctrl %.3f V inside the window", error,
                    divide_now(), vctrl));
    stays_locked(3.0, kept);
    check(kept && !hold && !park && en, "lock held for 3 us with pclk stopped, pump on, filter free");

    // Start pclk again and read the state back
    pclk_stopped = 1'b0;
    read_register(DIV, value);
    read_register(STATUS, status);
    check(value == 8'd25 && status[0] && status[2] && !status[5],
          $sformatf("with pclk running again DIV reads %0d and STATUS 0x%02h shows lock and no pending write",
                    value, status));
  endtask

  // Enable with no reference, then start the reference
  task automatic case_no_reference();
    real took, enabled_at, seen_at;
    logic [7:0] status;
    write_ok(DIV, 8'd25);
    write_ok(CTRL, 8'h05);
    enabled_at = now_us();
    $display("  enabled at %.3f us with no reference", enabled_at);
    status = 8'h00;
    while (!status[4] && now_us() - enabled_at < 2.0) read_register(STATUS, status);
    seen_at = now_us();
    check(status[4] && status[3:0] == 4'b0000,
          $sformatf("STATUS 0x%02h shows ref_lost alone %.3f us after enable", status, seen_at - enabled_at));
    check(!en && hold && park, "oscillator off, loop held and parked without the reference");
    check(status[5], $sformatf("STATUS 0x%02h shows write_pending, since clk_ctrl cannot load the writes", status));

    wait_us(stop_end * 1e6 - now_us());
    $display("  reference starts at %.3f us", now_us());
    wait_lock(20.0, took);
    check(lock && divide_now() == 25, $sformatf("lock at N = %0d %.2f us after the reference starts", divide_now(), took));
    if (lock) check_locked_loop("after the reference starts");
    $display("  report STATUS 0x%02h %.3f us after enable with no reference, lock %0d at N = %0d %.2f us after the reference starts",
             status, seen_at - enabled_at, lock, divide_now(), took);
  endtask

  initial begin
    real took;
    failures    = 0;
    checks      = 0;
    windows     = 0;
    worst_count = 0.0;
    ref_period = NOMINAL_REF;
    ref_first  = 1e-9;
    fb_start   = 0.0;
    stop_begin = -1.0;
    stop_end   = -1.0;
    freq_scale = 1.0;
    pin_level  = -1.0;
    pump_dead  = 1'b0;
    osc_dead   = 1'b0;
    quench     = 0.0;
    if (!$value$plusargs("case=%s", case_name)) case_name = "cold24";
    if (!$value$plusargs("map=%s", map_path)) map_path = "tests/cases/bandmap-tt.txt";
    if (!$value$plusargs("phase=%d", phase_index)) phase_index = 0;
    fb_start = (phase_index % 4) / 4.0;
    watching = 1'b0;
    tracking = 1'b0;
    starts   = 0;
    searches = 0;
    old_windows = 0;
    first_write_phase = -1.0;
    pending_timing    = 1'b0;
    ctrl_first_rise   = -1.0;
    pclk_half         = 13500;
    if (case_name == "write_div_ctrl" || case_name == "write_ctrl_div" || case_name == "write_pending")
      pclk_half = 5000;
    pclk_chosen = 1'b1;
    if (case_name == "no_reference") begin
      stop_begin = 0.0;
      stop_end   = 5e-6;
    end

    $display("case %s, band map %s", case_name, map_path);
    if (!load(map_path)) begin
      $display("result %s: cannot run", case_name);
      $finish;
    end
    power_up();

    case (case_name)
      "cold24":          case_cold(24);
      "cold25":          case_cold(25);
      "band_quench":     case_quench();
      "rounding":        case_rounding();
      "two_counts_up":   case_two_counts(1.0);
      "two_counts_down": case_two_counts(-1.0);
      "end_top_near":    case_end_near(1'b1);
      "end_bottom_near": case_end_near(1'b0);
      "end_top_reach":   case_end_reach();
      "end_top_far":     case_end_far(1'b1);
      "end_bottom_far":  case_end_far(1'b0);
      "beyond_window":   case_beyond_window();
      "pump_dead":       case_pump_dead();
      "railed":          case_railed();
      "dead_oscillator": case_dead_oscillator();
      "reference_lost":  case_reference_lost();
      "loss_recal":      case_loss(1'b1);
      "loss_hold":       case_loss(1'b0);
      "registers":       case_registers();
      "bad_divide":      case_bad_divide();
      "write_div_ctrl":  case_write_pair(1'b1);
      "write_ctrl_div":  case_write_pair(1'b0);
      "no_reference":    case_no_reference();
      "write_pending":   case_write_pending();
      default: begin
        $display("result %s: cannot run, unknown case", case_name);
        $finish;
      end
    endcase

    // Allow one count, and a little more because the model puts its edges on a 50 ps grid
    if (windows > 0)
      check(worst_count < 1.1, $sformatf("%0d search windows within %.2f counts of the model", windows, worst_count));
    $display("result %s: %0d failed of %0d checks at %.2f us", case_name, failures, checks, now_us());
    $finish;
  end

endmodule
