// Controller of the 2.4 GHz PLL, clocked by the 100 MHz reference.
module pll_ctrl (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       fb_clk,
    input  logic       cmp_lo,
    input  logic       cmp_hi,
    output logic [4:0] bank,
    output logic [5:0] icp,
    output logic       preset,
    output logic [1:0] preset_sel,
    output logic       pump_en,
    output logic       pd,
    output logic       tap_pre,        // shorts the taps' reference filter, analog switch
    output logic       locked,
    output logic       lol,
    output logic       cal_done,
    output logic       cal_fail,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata
);
  logic        rst_ref_n, rst_fb_n;
  logic        cmp_lo_sync, cmp_hi_sync;
  logic        stalled_fb, stalled_ref;

  logic        restart, bank_override, icp_override;
  logic [4:0]  bank_value, bank_cal;
  logic [5:0]  icp_value, icp_cal;
  logic [3:0]  search_exp, final_exp, trim_exp, lock_exp;
  logic [15:0] trim_k;

  logic        meas_start, meas_abort, meas_done, meas_timeout;
  logic [3:0]  meas_exp;
  logic [13:0] meas_count;
  logic        div_start, div_done;
  logic [16:0] div_numerator, div_quotient;
  logic [13:0] div_denominator;

  logic [3:0]  state;
  logic        locked_ref;
  logic        locked_status;  // locked as the reference domain sees it
  logic [15:0] trim_diff;
  logic [7:0]  code_step, code_error, lock_error;

  // RESETS AND SYNCHRONISERS
  ctrl_reset_sync ref_reset (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
  ctrl_reset_sync fb_reset (.clk(fb_clk), .rst_n(rst_n), .rst_sync_n(rst_fb_n));
  ctrl_sync lo_sync (.clk(clk_ref), .rst_n(rst_ref_n), .d(cmp_lo), .q(cmp_lo_sync));
  ctrl_sync hi_sync (.clk(clk_ref), .rst_n(rst_ref_n), .d(cmp_hi), .q(cmp_hi_sync));

  // FEEDBACK COUNTER AND WATCHDOG
  fb_counter counter (
      .clk_ref(clk_ref), .rst_ref_n(rst_ref_n), .fb_clk(fb_clk), .rst_fb_n(rst_fb_n),
      .start(meas_start), .abort(meas_abort), .window_exp(meas_exp),
      .done(meas_done), .timeout(meas_timeout), .count(meas_count)
  );

  fb_watchdog watchdog (
      .clk_ref(clk_ref), .rst_ref_n(rst_ref_n), .fb_clk(fb_clk), .rst_fb_n(rst_fb_n),
      .expired_fb(stalled_fb), .expired_ref(stalled_ref)
  );

  // SEQUENCER
  ctrl_divider #(.NumeratorWidth(17), .DenominatorWidth(14)) divider (
      .clk(clk_ref), .rst_n(rst_ref_n), .start(div_start), .numerator(div_numerator),
      .denominator(div_denominator), .done(div_done), .quotient(div_quotient)
  );

  ctrl_sequencer sequencer (
      .clk(clk_ref), .rst_n(rst_ref_n),
      .pd(pd), .restart(restart), .bank_override(bank_override), .icp_override(icp_override),
      .search_exp(search_exp), .final_exp(final_exp), .trim_exp(trim_exp), .lock_exp(lock_exp),
      .trim_k(trim_k),
      .cmp_lo(cmp_lo_sync), .cmp_hi(cmp_hi_sync), .ref_stalled(stalled_ref),
      .meas_start(meas_start), .meas_abort(meas_abort), .meas_exp(meas_exp),
      .meas_done(meas_done), .meas_timeout(meas_timeout), .meas_count(meas_count),
      .div_start(div_start), .div_numerator(div_numerator), .div_denominator(div_denominator),
      .div_done(div_done), .div_quotient(div_quotient),
      .bank(bank_cal), .icp(icp_cal), .preset(preset), .preset_sel(preset_sel), .pump_en(pump_en),
      .tap_pre(tap_pre),
      .state(state), .locked(locked_ref), .lol(lol), .cal_done(cal_done), .cal_fail(cal_fail),
      .trim_diff(trim_diff), .code_step(code_step), .code_error(code_error), .lock_error(lock_error)
  );

  // REGISTERS
  ctrl_regs registers (
      .clk(clk_ref), .rst_n(rst_ref_n),
      .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
      .state(state), .locked(locked_status), .lol(lol), .cal_done(cal_done), .cal_fail(cal_fail),
      .bank(bank), .icp(icp), .trim_diff(trim_diff), .code_step(code_step), .code_error(code_error),
      .lock_error(lock_error),
      .pd(pd), .restart(restart), .bank_override(bank_override), .icp_override(icp_override),
      .bank_value(bank_value), .icp_value(icp_value), .search_exp(search_exp), .final_exp(final_exp),
      .trim_exp(trim_exp), .lock_exp(lock_exp), .trim_k(trim_k)
  );

  // OUTPUTS
  // The watchdog clears locked from the feedback side, because a stopped reference can no longer clock it.
  // The status register reads the synchronised flag instead, so no feedback-domain signal reaches its flops.
  assign locked        = locked_ref && !stalled_fb;
  assign locked_status = locked_ref && !stalled_ref;
  assign bank   = bank_override ? bank_value : bank_cal;
  assign icp    = icp_override ? icp_value : icp_cal;
endmodule
