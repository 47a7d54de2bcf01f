// melclk control logic

module melclk_ctrl (
  input  logic       clk_ctrl,
  input  logic       fb_div2,
  input  logic       phase_wide,
  output logic       b0,
  output logic       b1,
  output logic       b2,
  output logic       b3,
  output logic       p0,
  output logic       p1,
  output logic       p2,
  output logic       p3,
  output logic       hold,
  output logic       park,
  output logic       sel0,
  output logic       sel1,
  output logic       en,
  output logic       win_clr,
  input  logic       rst_n,
  input  logic       pclk,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [2:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       pready,
  output logic       pslverr,
  output logic       lock
);

  localparam int FIELDS = 15;
  localparam logic [FIELDS-1:0] FIELDS_RESET = {1'b0, 2'd2, 5'd24, 4'd0, 1'b1, 1'b0, 1'b0};

  logic              ctrl_rst_n, fb_rst_n, apb_rst_n;
  logic [FIELDS-1:0] fields_apb, fields;
  logic              changed, sent, sending, loaded;
  logic              enable, band_override, auto_recal, restart;
  logic [3:0]        override_band;
  logic [4:0]        divide;
  logic [1:0]        icp_sel;

  logic              override_last;
  logic [3:0]        override_band_last;
  logic [4:0]        divide_q;
  logic [1:0]        icp_sel_q;
  logic [2:0]        ctrl_count;
  logic              ctrl_toggle, ctrl_beat;
  logic              lost_synced, lost_event, lost_seen, pending;
  logic              recalibrate;

  logic [2:0]        edges;
  logic              search_start, band_load, search_done, search_fail;
  logic [3:0]        band;
  logic              detect, confirmed, lost;
  logic              hold_q, locked, cal_done, cal_fail, loss_toggle;
  logic              ref_lost, lost_toggle, lost_locked;

  // Release reset in each domain
  melclk_reset_sync u_ctrl_reset (.clk(clk_ctrl), .rst_n(rst_n), .sync_rst_n(ctrl_rst_n));
  melclk_reset_sync u_fb_reset   (.clk(fb_div2),  .rst_n(rst_n), .sync_rst_n(fb_rst_n));
  melclk_reset_sync u_apb_reset  (.clk(pclk),     .rst_n(rst_n), .sync_rst_n(apb_rst_n));

  // Keep the registers on pclk
  melclk_regs u_regs (
    .pclk          (pclk),
    .rst_n         (apb_rst_n),
    .psel          (psel),
    .penable       (penable),
    .pwrite        (pwrite),
    .paddr         (paddr),
    .pwdata        (pwdata),
    .prdata        (prdata),
    .pready        (pready),
    .pslverr       (pslverr),
    .enable        (fields_apb[0]),
    .band_override (fields_apb[1]),
    .auto_recal    (fields_apb[2]),
    .override_band (fields_apb[6:3]),
    .divide        (fields_apb[11:7]),
    .icp_sel       (fields_apb[13:12]),
    .restart       (fields_apb[14]),
    .changed       (changed),
    .sent          (sent),
    .sending       (sending),
    .lock          (lock),
    .cal_done      (cal_done),
    .cal_fail      (cal_fail),
    .loss_toggle   (loss_toggle),
    .ref_lost      (ref_lost),
    .lost_locked   (lost_locked),
    .active_band   (band)
  );

  // Hand the fields over to clk_ctrl
  melclk_handshake #(.WIDTH(FIELDS), .RESET(FIELDS_RESET)) u_fields (
    .source_clk  (pclk),
    .source_rst_n(apb_rst_n),
    .source_data (fields_apb),
    .source_valid(changed),
    .source_taken(sent),
    .source_busy (sending),
    .dest_clk    (clk_ctrl),
    .dest_rst_n  (ctrl_rst_n),
    .dest_data   (fields),
    .dest_loaded (loaded)
  );

  assign {restart, icp_sel, divide, override_band, auto_recal, band_override, enable} = fields;

  // Watch the reference from the feedback clock
  // The flag changes every second clk_ctrl cycle. At lock fb_div2 can run edge on edge with
  // clk_ctrl, and a flag that changed on every edge could then be sampled at one value for ever.
  always_ff @(posedge clk_ctrl or negedge ctrl_rst_n) begin
    if (!ctrl_rst_n) ctrl_count <= '0;
    else ctrl_count <= ctrl_count + 1'b1;
  end

  assign ctrl_toggle = ctrl_count[1];
  assign ctrl_beat   = ctrl_count[2];

  melclk_watchdog u_watchdog (
    .clk        (fb_div2),
    .rst_n      (fb_rst_n),
    .ctrl_toggle(ctrl_toggle),
    .locked     (locked),
    .ref_lost   (),
    .lost_toggle(lost_toggle),
    .lost_locked(lost_locked)
  );

  melclk_sync u_lost_sync (.clk(clk_ctrl), .rst_n(ctrl_rst_n), .d(lost_toggle), .q(lost_synced));

  // Watch the reference from pclk for STATUS
  // The beat stands still while clk_ctrl stops and while its domain is held in reset, so ref_lost
  // is also reported before the first enable. The beat holds each level for four clk_ctrl cycles
  // (64 ns), which pclk from 20 to 300 MHz samples without aliasing inside 32 of its cycles.
  melclk_watchdog u_ref_monitor (
    .clk        (pclk),
    .rst_n      (apb_rst_n),
    .ctrl_toggle(ctrl_beat),
    .locked     (1'b0),
    .ref_lost   (ref_lost),
    .lost_toggle(),
    .lost_locked()
  );

  // Restart on a restart write, a change of N or of the override, or the return of the reference
  // lost_seen follows one cycle after locked falls, so that lock cannot pulse high between them.
  always_ff @(posedge clk_ctrl or negedge ctrl_rst_n) begin
    if (!ctrl_rst_n) begin
      override_last      <= 1'b0;
      override_band_last <= '0;
      divide_q           <= 5'd24;
      icp_sel_q          <= 2'd2;
      lost_event         <= 1'b0;
      lost_seen          <= 1'b0;
    end else begin
      override_last      <= band_override;
      override_band_last <= override_band;
      divide_q           <= divide;
      icp_sel_q          <= icp_sel;
      lost_event         <= lost_synced;
      lost_seen          <= lost_event;
    end
  end

  assign recalibrate = (loaded && restart)
                    || divide != divide_q
                    || band_override != override_last
                    || (band_override && override_band != override_band_last)
                    || lost_synced != lost_event;

  // Count the feedback edges
  melclk_edge_counter u_counter (
    .fb_div2 (fb_div2),
    .fb_rst_n(fb_rst_n),
    .clk     (clk_ctrl),
    .rst_n   (ctrl_rst_n),
    .edges   (edges)
  );

  // Sequence the start, search and lock
  melclk_sequencer u_sequencer (
    .clk          (clk_ctrl),
    .rst_n        (ctrl_rst_n),
    .enable       (enable),
    .band_override(band_override),
    .auto_recal   (auto_recal),
    .recalibrate  (recalibrate),
    .search_done  (search_done),
    .search_fail  (search_fail),
    .confirmed    (confirmed),
    .lost         (lost),
    .search_start (search_start),
    .band_load    (band_load),
    .detect       (detect),
    .en           (en),
    .hold         (hold_q),
    .locked       (locked),
    .cal_done     (cal_done),
    .cal_fail     (cal_fail),
    .loss_toggle  (loss_toggle)
  );

  melclk_search u_search (
    .clk      (clk_ctrl),
    .rst_n    (ctrl_rst_n),
    .start    (search_start),
    .stop     (!enable),
    .load     (band_load),
    .load_band(override_band),
    .edges    (edges),
    .band     (band),
    .done     (search_done),
    .fail     (search_fail)
  );

  melclk_lock_detect u_lock_detect (
    .clk       (clk_ctrl),
    .rst_n     (ctrl_rst_n),
    .active    (detect),
    .locked    (locked),
    .edges     (edges),
    .phase_wide(phase_wide),
    .win_clr   (win_clr),
    .confirmed (confirmed),
    .lost      (lost)
  );

  // Drive the analog controls
  // While the reference is missing clk_ctrl stands still, so the watchdog parks the loop and drops
  // lock directly. Until it fires, 32 fb_div2 cycles after the last reference edge, the detector
  // holds dn and vctrl falls to the bottom of the pump's range.
  // pending mixes the fb_div2 toggle with its clk_ctrl copy, so these outputs stay glitch-free only
  // while no two inputs of a gate switch together. Each is therefore one kept gate fed by the flops.
  melclk_keep_xor     u_pending_gate (.a(lost_toggle), .b(lost_seen), .y(pending));
  melclk_keep_and_not u_lock_gate    (.a(locked),      .b(pending),   .y(lock));
  melclk_keep_or      u_hold_gate    (.a(hold_q),      .b(pending),   .y(hold));
  melclk_keep_or      u_park_gate    (.a(hold_q),      .b(pending),   .y(park));

  assign {b3, b2, b1, b0} = band;
  assign {p3, p2, p1, p0} = 4'(divide_q - 5'd16);
  assign {sel1, sel0}     = icp_sel_q;

endmodule
