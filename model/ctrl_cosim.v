// The PLL controller with one input and one output vector, for d_cosim.
module ctrl_cosim (
    input  logic [4:0]  din,    // rst_n, clk_ref, fb_clk, cmp_lo, cmp_hi
    output logic [20:0] dout    // bank, icp, preset, preset_sel, pump_en, pd, tap_pre, locked, lol, cal_done, cal_fail
);
  logic [4:0] bank;
  logic [5:0] icp;
  logic [1:0] preset_sel;
  logic       preset, pump_en, pd, tap_pre, locked, lol, cal_done, cal_fail;

  // Registers keep their production values: no write reaches them here.
  pll_ctrl ctrl (
      .clk_ref(din[3]), .rst_n(din[4]), .fb_clk(din[2]), .cmp_lo(din[1]), .cmp_hi(din[0]),
      .bank(bank), .icp(icp), .preset(preset), .preset_sel(preset_sel), .pump_en(pump_en), .pd(pd),
      .tap_pre(tap_pre), .locked(locked), .lol(lol), .cal_done(cal_done), .cal_fail(cal_fail),
      .reg_addr(4'd0), .reg_wdata(8'd0), .reg_we(1'b0),
      // verilator lint_off PINCONNECTEMPTY
      .reg_rdata()
      // verilator lint_on PINCONNECTEMPTY
  );

  assign dout = {bank, icp, preset, preset_sel, pump_en, pd, tap_pre, locked, lol, cal_done, cal_fail};
endmodule
