// Reset test

`timescale 1ns/1ps

module reset_tb;

  localparam int SEEDS = 8;

  logic       clk_ctrl = 1'b0, fb_div2 = 1'b0, pclk = 1'b0, phase_wide = 1'b0, rst_n = 1'b1;
  logic       psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [2:0] paddr = '0;
  logic [7:0] pwdata = '0;
  wire  [7:0] prdata;
  wire        pready, pslverr, lock;
  wire        b0, b1, b2, b3, p0, p1, p2, p3, hold, park, sel0, sel1, en, win_clr;
  wire  [26:0] outputs = {b0, b1, b2, b3, p0, p1, p2, p3, hold, park, sel0, sel1, en, win_clr,
                          prdata, pready, pslverr, lock};

  integer seed = 7;
  integer unknowns = 0;
  integer mode;
  reg [26:0] seen;

  melclk_ctrl dut (
    .clk_ctrl(clk_ctrl), .fb_div2(fb_div2), .phase_wide(phase_wide),
    .b0(b0), .b1(b1), .b2(b2), .b3(b3), .p0(p0), .p1(p1), .p2(p2), .p3(p3),
    .hold(hold), .park(park), .sel0(sel0), .sel1(sel1), .en(en), .win_clr(win_clr),
    .rst_n(rst_n), .pclk(pclk), .psel(psel), .penable(penable), .pwrite(pwrite),
    .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .lock(lock)
  );

  // Three unrelated clocks
  always #8.0  clk_ctrl = ~clk_ctrl;
  always #8.3  fb_div2  = ~fb_div2;
  always #13.5 pclk     = ~pclk;

  // Set every flop of the design
  // The list is written from the synthesised netlist, so that a new register cannot be missed.
  `define DEPOSIT(path) path = (mode == 2) ? {8{32'hffffffff}} : {8{$random(seed)}};

  task deposit;
    begin
      `include "reset_state.svh"
    end
  endtask

  task note_unknowns;
    begin
      for (int i = 0; i < 27; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) seen[i] = 1'b1;
    end
  endtask

  // Assert reset and watch the outputs through reset and 2 us after it
  task run(input string label);
    int count;
    begin
      seen  = '0;
      rst_n = 1'b0;
      #5 note_unknowns();
      #95 note_unknowns();
      rst_n = 1'b1;
      repeat (40) #50 note_unknowns();
      count = 0;
      for (int i = 0; i < 27; i++) count += seen[i];
      unknowns += count;
      $display("reset from %s: %0d unknown output bits", label, count);
    end
  endtask

  initial begin
    // Start from the simulator's own unknown state
    mode = 0;
    run("unknown state");

    for (int k = 0; k < SEEDS; k++) begin
      mode = 1;
      #7 deposit();
      #40 run($sformatf("random state %0d", k));
    end

    mode = 2;
    #7 deposit();
    #40 run("all-ones state");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
