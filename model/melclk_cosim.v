// Control logic for co-simulation

// d_cosim takes one input and one output vector, because vlnggen reorders named ports.
// ins: clk_ctrl, fb_div2, phase_wide, pclk, rst_n, n25
// outs: b0..b3, p0..p3, hold, park, sel0, sel1, en, win_clr, lock, started
module melclk_cosim (
  input  wire [5:0]  ins,
  output wire [15:0] outs
);
  wire clk_ctrl = ins[0];
  wire fb_div2 = ins[1];
  wire phase_wide = ins[2];
  wire pclk = ins[3];
  wire rst_n = ins[4];
  wire n25 = ins[5];

  reg        psel;
  reg        penable;
  reg        pwrite;
  reg  [2:0] paddr;
  reg  [7:0] pwdata;
  reg  [1:0] settle;
  reg  [2:0] step;
  reg        started;
  wire [7:0] prdata;
  wire       pready;
  wire       pslverr;
  wire       b0, b1, b2, b3, p0, p1, p2, p3, hold, park, sel0, sel1, en, win_clr, lock;

  melclk_ctrl ctrl (
    .clk_ctrl(clk_ctrl), .fb_div2(fb_div2), .phase_wide(phase_wide),
    .b0(b0), .b1(b1), .b2(b2), .b3(b3), .p0(p0), .p1(p1), .p2(p2), .p3(p3),
    .hold(hold), .park(park), .sel0(sel0), .sel1(sel1), .en(en), .win_clr(win_clr),
    .rst_n(rst_n), .pclk(pclk), .psel(psel), .penable(penable), .pwrite(pwrite),
    .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .lock(lock)
  );

  // Write DIV, then CTRL with enable and auto_recal, once after reset
  // The register block leaves reset two pclk edges after rst_n through its synchroniser, and it
  // decodes a transfer in its setup phase, so the first transfer waits four edges.
  always @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      psel <= 1'b0;
      penable <= 1'b0;
      pwrite <= 1'b0;
      paddr <= 3'd0;
      pwdata <= 8'd0;
      settle <= 2'd0;
      step <= 3'd0;
      started <= 1'b0;
    end else if (settle != 2'd3) begin
      settle <= settle + 2'd1;
    end else begin
      case (step)
        3'd0: begin
          psel <= 1'b1;
          pwrite <= 1'b1;
          paddr <= 3'd1;
          pwdata <= n25 ? 8'd25 : 8'd24;
          step <= 3'd1;
        end
        3'd1: begin
          penable <= 1'b1;
          step <= 3'd2;
        end
        3'd2: begin
          psel <= 1'b0;
          penable <= 1'b0;
          step <= 3'd3;
        end
        3'd3: begin
          psel <= 1'b1;
          paddr <= 3'd0;
          pwdata <= 8'h05;
          step <= 3'd4;
        end
        3'd4: begin
          penable <= 1'b1;
          step <= 3'd5;
        end
        3'd5: begin
          psel <= 1'b0;
          penable <= 1'b0;
          started <= 1'b1;
          step <= 3'd6;
        end
        default: step <= 3'd6;
      endcase
    end
  end

  assign outs = {started, lock, win_clr, en, sel1, sel0, park, hold, p3, p2, p1, p0, b3, b2, b1, b0};
endmodule
