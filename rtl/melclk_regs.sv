// APB register block

module melclk_regs (
  input  logic       pclk,
  input  logic       rst_n,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [2:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       pready,
  output logic       pslverr,

  output logic       enable,
  output logic       band_override,
  output logic       auto_recal,
  output logic [3:0] override_band,
  output logic [4:0] divide,
  output logic [1:0] icp_sel,
  output logic       restart,
  output logic       changed,
  input  logic       sent,
  input  logic       sending,

  input  logic       lock,
  input  logic       cal_done,
  input  logic       cal_fail,
  input  logic       loss_toggle,
  input  logic       ref_lost,
  input  logic       lost_locked,
  input  logic [3:0] active_band
);

  localparam logic [2:0] CTRL = 3'h0, DIV = 3'h1, BAND = 3'h2, PUMP = 3'h3, STATUS = 3'h4;

  logic       setup, access, address_bad_q, divide_bad_q, restart_q, divide_write;
  logic       field_write, restart_write, write_pending;
  logic [4:0] select_q;
  logic [7:0] read_data;
  logic       lock_synced, done_synced, fail_synced, loss_synced, lost_locked_synced;
  logic       loss_last, lost_locked_last, loss_of_lock;
  logic [3:0] band_synced;

  // Bring the status in from clk_ctrl and fb_div2
  melclk_sync #(.WIDTH(5)) u_status_sync (
    .clk  (pclk),
    .rst_n(rst_n),
    .d    ({lock, cal_done, cal_fail, loss_toggle, lost_locked}),
    .q    ({lock_synced, done_synced, fail_synced, loss_synced, lost_locked_synced})
  );

  melclk_bus_sync #(.WIDTH(4)) u_band_sync (.clk(pclk), .rst_n(rst_n), .d(active_band), .q(band_synced));

  // Decode the transfer in its setup phase
  // paddr, pwrite and pwdata hold from the setup phase to the end of the access phase, so the
  // register select, pslverr and the read data are registered on the edge that opens the access
  // phase. The access phase's pclk period then carries only psel, penable and the write data.
  assign setup  = psel && !penable;
  assign access = psel && penable;

  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      select_q      <= '0;
      address_bad_q <= 1'b0;
      divide_bad_q  <= 1'b0;
      restart_q     <= 1'b0;
      prdata        <= '0;
    end else if (setup) begin
      for (int i = 0; i <= int'(STATUS); i++) select_q[i] <= pwrite && paddr == 3'(i);
      address_bad_q <= paddr > STATUS;
      divide_bad_q  <= pwdata != 8'd24 && pwdata != 8'd25;
      restart_q     <= pwrite && paddr == CTRL && pwdata[3];
      prdata        <= pwrite ? '0 : read_data;
    end
  end

  // Refuse an unknown register and a DIV write other than 24 or 25
  assign divide_write = select_q[DIV] && !divide_bad_q;
  assign pready       = 1'b1;
  assign pslverr      = access && (address_bad_q || (select_q[DIV] && divide_bad_q));

  assign field_write   = access && (select_q[CTRL] || divide_write || select_q[BAND] || select_q[PUMP]);
  assign restart_write = access && (restart_q || divide_write);

  // Write the fields
  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b0;
      band_override <= 1'b0;
      auto_recal    <= 1'b1;
      override_band <= '0;
      divide        <= 5'd24;
      icp_sel       <= 2'd2;
    end else if (access) begin
      if (select_q[CTRL]) begin
        enable        <= pwdata[0];
        band_override <= pwdata[1];
        auto_recal    <= pwdata[2];
      end
      if (divide_write)   divide        <= pwdata[4:0];
      if (select_q[BAND]) override_band <= pwdata[3:0];
      if (select_q[PUMP]) icp_sel       <= pwdata[1:0];
    end
  end

  // Keep a write for the next transfer into clk_ctrl
  // A write in the cycle that a snapshot is taken misses that snapshot, so it stays pending.
  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      changed <= 1'b0;
      restart <= 1'b0;
    end else begin
      changed <= field_write || (changed && !sent);
      restart <= restart_write || (restart && !sent);
    end
  end

  // Report a write that clk_ctrl has not loaded yet
  // The load needs clk_ctrl edges and its acknowledge pclk edges, so a write stays pending while
  // either clock is stopped, also while the reference is missing.
  assign write_pending = changed || sending;

  // Hold loss of lock until written with a one
  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      loss_last        <= 1'b0;
      lost_locked_last <= 1'b0;
      loss_of_lock     <= 1'b0;
    end else begin
      loss_last        <= loss_synced;
      lost_locked_last <= lost_locked_synced;
      if ((loss_synced != loss_last) || (lost_locked_synced && !lost_locked_last)) loss_of_lock <= 1'b1;
      else if (access && select_q[STATUS] && pwdata[1]) loss_of_lock <= 1'b0;
    end
  end

  // Select the read data
  always_comb begin
    case (paddr)
      CTRL:    read_data = {5'b0, auto_recal, band_override, enable};
      DIV:     read_data = {3'b0, divide};
      BAND:    read_data = {4'b0, band_synced};
      PUMP:    read_data = {6'b0, icp_sel};
      STATUS:  read_data = {2'b0, write_pending, ref_lost, fail_synced, done_synced, loss_of_lock, lock_synced};
      default: read_data = '0;
    endcase
  end

endmodule
