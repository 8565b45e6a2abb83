// Reset test of the PLL controller: every output must be known once reset is applied.
`timescale 1ns / 1ps

module pll_ctrl_reset_tb;
  logic       clk_ref = 1'b0;
  logic       rst_n;
  logic       fb_clk = 1'b0;
  logic       fb_running = 1'b0;
  logic [4:0] bank;
  logic [5:0] icp;
  logic [1:0] preset_sel;
  logic [7:0] reg_rdata;
  logic       preset, pump_en, pd, tap_pre, locked, lol, cal_done, cal_fail;
  logic [28:0] outputs, unknown;

  pll_ctrl dut (
      .clk_ref(clk_ref), .rst_n(rst_n), .fb_clk(fb_clk), .cmp_lo(1'b0), .cmp_hi(1'b0),
      .bank(bank), .icp(icp), .preset(preset), .preset_sel(preset_sel), .pump_en(pump_en), .pd(pd),
      .tap_pre(tap_pre), .locked(locked), .lol(lol), .cal_done(cal_done), .cal_fail(cal_fail),
      .reg_addr(4'd0), .reg_wdata(8'd0), .reg_we(1'b0), .reg_rdata(reg_rdata)
  );

  assign outputs = {bank, icp, preset, preset_sel, pump_en, pd, tap_pre, locked, lol, cal_done, cal_fail, reg_rdata};

  always #5 clk_ref = !clk_ref;
  always #4.9 if (fb_running) fb_clk = !fb_clk;

  task automatic sample(input string when);
    int count = 0;
    for (int index = 0; index < 29; index++) begin
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        unknown[index] = 1'b1;
        count++;
      end
    end
    $display("%s: %0d unknown output bits (%b)", when, count, outputs);
  endtask

  // The feedback clock stays stopped through reset, so that its domain must be reset without it.
  initial begin
    unknown = '0;
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    #50 sample("in reset");
    #100 rst_n = 1'b1;
    #30 sample("3 cycles after release, feedback clock stopped");
    fb_running = 1'b1;
    #500 sample("50 cycles after release, feedback clock running");
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end
endmodule
