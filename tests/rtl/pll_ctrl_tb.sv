// Self-checking testbench of the PLL controller around a behavioural oscillator and loop.
`timescale 1ns / 1fs

module pll_ctrl_tb;
  // DEVICE UNDER TEST
  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b0;
  logic       fb_clk = 1'b0;
  logic       cmp_lo, cmp_hi;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic [4:0] bank;
  logic [5:0] icp;
  logic [1:0] preset_sel;
  logic [7:0] reg_rdata;
  logic       preset, pump_en, pd, tap_pre, locked, lol, cal_done, cal_fail;

  pll_ctrl dut (
      .clk_ref(clk_ref), .rst_n(rst_n), .fb_clk(fb_clk), .cmp_lo(cmp_lo), .cmp_hi(cmp_hi),
      .bank(bank), .icp(icp), .preset(preset), .preset_sel(preset_sel), .pump_en(pump_en), .pd(pd),
      .tap_pre(tap_pre), .locked(locked), .lol(lol), .cal_done(cal_done), .cal_fail(cal_fail),
      .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata)
  );

  // REGISTER ADDRESSES
  localparam logic [3:0] RegStatus = 4'h0, RegControl = 4'h1, RegRestart = 4'h2, RegBank = 4'h3,
                         RegIcp = 4'h4, RegSearch = 4'h5, RegFinal = 4'h6, RegTrim = 4'h7, RegLock = 4'h8,
                         RegTrimKLow = 4'h9, RegTrimKHigh = 4'hA, RegDiffLow = 4'hB, RegDiffHigh = 4'hC,
                         RegStep = 4'hD, RegError = 4'hE, RegLockError = 4'hF;

  // BEHAVIOURAL OSCILLATOR, LOOP AND COMPARATORS
  // The oscillator runs at code_hz[bank] + kvco * (vctrl - vdd/2). In preset, vctrl follows the ladder tap
  // with a 300 ns time constant; with the pump on it moves to the lock voltage of the code with 500 ns.
  localparam real Vdd = 1.8;
  localparam real TargetHz = 2.4e9;
  localparam real Divide = 24.0;
  localparam real PresetTau = 300.0;
  localparam real LoopTau = 500.0;
  localparam int  ModeOscillator = 0, ModeForced = 1, ModeStopped = 2, ModeAligned = 3;

  real code_hz[0:31];
  real kvco;
  real vctrl;
  real forced_hz;
  int  fb_mode;
  bit  ref_running;
  bit  force_hi;
  int  seed;

  function automatic real oscillator_hz(input real volts);
    return code_hz[bank] + kvco * (volts - Vdd / 2.0);
  endfunction

  function automatic real preset_volts(input logic [1:0] select);
    case (select)
      2'b01:   return Vdd / 3.0;
      2'b10:   return 2.0 * Vdd / 3.0;
      default: return Vdd / 2.0;
    endcase
  endfunction

  task automatic move_vctrl(input real step_ns);
    real target, tau;
    if (preset) begin
      target = preset_volts(preset_sel);
      tau = PresetTau;
    end else if (pump_en) begin
      target = Vdd / 2.0 + (TargetHz - code_hz[bank]) / kvco;
      tau = LoopTau;
    end else begin
      target = vctrl;
      tau = PresetTau;
    end
    vctrl = vctrl + (target - vctrl) * (1.0 - $exp(-step_ns / tau));
  endtask

  assign cmp_lo = vctrl < 0.19 * Vdd;
  assign cmp_hi = force_hi || vctrl > 0.85 * Vdd;

  always #5 if (ref_running) clk_ref = !clk_ref;

  // Aligned mode puts each feedback edge on a reference edge, 1 ps early, on time or 1 ps late.
  initial begin : feedback
    real frequency, half_ns;
    int  offset;
    forever begin
      case (fb_mode)
        ModeOscillator, ModeForced: begin
          frequency = (fb_mode == ModeForced) ? forced_hz * Divide : oscillator_hz(vctrl);
          half_ns = (frequency > 1.0e8) ? 0.5e9 * Divide / frequency : 10.0;
          #(half_ns);
          if (frequency > 1.0e8) fb_clk = !fb_clk;
          move_vctrl(half_ns);
        end
        ModeAligned: begin
          fb_clk = 1'b0;
          @(negedge clk_ref);
          offset = ($random(seed) & 32'h7fff_ffff) % 3;
          #(5.0 + 0.001 * (offset - 1));
          fb_clk = 1'b1;
          #4.0;
          fb_clk = 1'b0;
          move_vctrl(10.0);
        end
        default: begin
          #10.0;
          move_vctrl(10.0);
        end
      endcase
    end
  end

  // BOOKKEEPING
  int  cases = 0;
  int  failed_cases = 0;
  int  case_failures;
  string case_name;
  bit  locked_seen;

  always @(posedge locked) locked_seen = 1'b1;

  // TAP PRECHARGE EDGES
  // tap_pre drives an analog switch, so every edge outside reset must fall on a reference edge.
  realtime ref_edge_at, released_at, tap_rose_at, tap_fell_at;
  int      tap_pre_stray = 0;

  always @(posedge clk_ref) ref_edge_at = $realtime;
  always @(posedge rst_n) released_at = $realtime;
  always @(posedge tap_pre) tap_rose_at = $realtime;
  always @(negedge tap_pre) tap_fell_at = $realtime;
  always @(tap_pre) if (rst_n === 1'b1 && $realtime != ref_edge_at) tap_pre_stray++;

  task automatic check(input string what, input bit pass);
    if (pass) begin
      $display("PASS %s: %s", case_name, what);
    end else begin
      $display("FAIL %s: %s", case_name, what);
      case_failures++;
    end
  endtask

  task automatic start_case(input string name);
    case_name = name;
    case_failures = 0;
    cases++;
  endtask

  task automatic end_case;
    if (case_failures == 0) begin
      $display("PASS case %s", case_name);
    end else begin
      $display("FAIL case %s (%0d checks failed)", case_name, case_failures);
      failed_cases++;
    end
  endtask

  // STIMULUS HELPERS
  task automatic linear_codes(input real top_hz, input real step_hz);
    for (int code = 0; code < 32; code++) code_hz[code] = top_hz - code * step_hz;
  endtask

  task automatic cycles(input int count);
    #(10.0 * count);
  endtask

  task automatic reset_all(input real gain);
    rst_n = 1'b0;
    ref_running = 1'b1;
    fb_mode = ModeOscillator;
    force_hi = 1'b0;
    kvco = gain;
    vctrl = Vdd / 2.0;
    reg_we = 1'b0;
    reg_addr = 4'd0;
    reg_wdata = 8'd0;
    cycles(10);
    locked_seen = 1'b0;
    @(negedge clk_ref);
    rst_n = 1'b1;

    // the reset synchroniser holds the registers for two more cycles
    cycles(3);
  endtask

  task automatic write_reg(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk_ref);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge clk_ref);
    reg_we = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] address, output logic [7:0] data);
    @(negedge clk_ref);
    reg_addr = address;
    @(negedge clk_ref);
    data = reg_rdata;
  endtask

  // Waits up to a number of cycles for calibration to end; returns the cycles taken.
  task automatic wait_calibration(input int limit, output int taken);
    taken = 0;
    while (taken < limit && !cal_done && !cal_fail) begin
      cycles(1);
      taken++;
    end
  endtask

  task automatic wait_state(input logic [3:0] state, input int limit, output int taken);
    taken = 0;
    while (taken < limit && dut.sequencer.state != state) begin
      cycles(1);
      taken++;
    end
  endtask

  task automatic wait_locked(input int limit, output int taken);
    taken = 0;
    while (taken < limit && !locked) begin
      cycles(1);
      taken++;
    end
  endtask

  // Reference answers of the behavioural oscillator.
  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  function automatic int nearest_code;
    int best = 0;
    for (int code = 1; code < 32; code++)
      if (magnitude(code_hz[code] - TargetHz) < magnitude(code_hz[best] - TargetHz)) best = code;
    return best;
  endfunction

  function automatic int expected_icp(input int trim_k, input int window);
    real difference, quotient;
    difference = window * kvco * (Vdd / 3.0) / Divide / 1.0e8;
    quotient = trim_k / difference;
    if (quotient > 63.0) return 63;
    if (quotient < 1.0) return 1;
    return int'($floor(quotient + 0.5));
  endfunction

  function automatic bit near(input int value, input int expected, input int tolerance);
    return value >= expected - tolerance && value <= expected + tolerance;
  endfunction

  // Cold start at the production windows; returns whether it locked.
  task automatic cold_start(output bit ok);
    int taken, lock_taken;
    wait_calibration(40000, taken);
    wait_locked(5000, lock_taken);
    ok = cal_done && !cal_fail && locked;
  endtask

  // CASES
  task automatic case_cold_start(input string name, input real gain, input real top_hz);
    int taken, lock_taken, code, icp_expected, trim_release;
    logic [7:0] low, high, status;
    start_case(name);
    linear_codes(top_hz, 17.0e6);
    code = nearest_code();
    reset_all(gain);
    icp_expected = expected_icp(6144, 4096);
    check("pd low and vctrl held at vdd/2 after reset", pd == 1'b0 && preset && preset_sel == 2'b00 && !pump_en);
    wait_calibration(40000, taken);
    check($sformatf("calibration ends in %0d cycles at the production windows", taken),
          cal_done && !cal_fail && taken > 20000 && taken < 30000);
    check($sformatf("bank %0d, nearest code %0d", bank, code), bank == code);
    check($sformatf("icp %0d, expected %0d +-1", icp, icp_expected), near(icp, icp_expected, 1));
    check("released: preset off, pump on", !preset && pump_en);
    read_reg(RegDiffLow, low);
    read_reg(RegDiffHigh, high);
    check($sformatf("trim difference %0d, expected %0d +-2", {high, low},
                    $rtoi(4096 * gain * 0.6 / Divide / 1.0e8 + 0.5)),
          near({high, low}, $rtoi(4096 * gain * 0.6 / Divide / 1.0e8 + 0.5), 2));
    wait_locked(5000, lock_taken);
    check($sformatf("locked %0d cycles after release", lock_taken), locked && !lol);
    cycles(3000);
    read_reg(RegStatus, status);
    check($sformatf("status register %02h: state 8, locked, no lol, calibrated", status), status == 8'h85);
    check("still locked, bank and icp unchanged", locked && !lol && bank == code && near(icp, icp_expected, 1));
    end_case();
  endtask

  // The release must come at least 300 cycles after vctrl returned to vdd/2.
  task automatic case_release_hold;
    int taken;
    realtime back_at_mid, released_at;
    start_case("release_hold");
    linear_codes(2.70e9, 17.0e6);
    reset_all(150.0e6);
    taken = 0;
    while (taken < 40000 && preset_sel != 2'b10) begin cycles(1); taken++; end
    while (taken < 40000 && preset_sel != 2'b00) begin cycles(1); taken++; end
    back_at_mid = $realtime;
    while (taken < 40000 && preset) begin cycles(1); taken++; end
    released_at = $realtime;
    check($sformatf("hold at vdd/2 lasts %0.0f cycles before release", (released_at - back_at_mid) / 10.0),
          !preset && (released_at - back_at_mid) >= 3000.0);
    end_case();
  endtask

  // Short windows: 256-cycle search, 1024-cycle final and trim, trim_k scaled by 1/4. One count of a
  // 256-cycle search exceeds half a code step, so the code may be off by one; the trim's counts of about
  // 38 give icp within 3 of its value at the production windows.
  task automatic case_short_windows;
    int taken, lock_taken, code, icp_expected;
    start_case("short_windows");
    linear_codes(2.70e9, 17.0e6);
    code = nearest_code();
    reset_all(150.0e6);
    icp_expected = expected_icp(6144, 4096);
    write_reg(RegSearch, 8'd8);
    write_reg(RegFinal, 8'd10);
    write_reg(RegTrim, 8'd10);
    write_reg(RegTrimKLow, 8'h00);
    write_reg(RegTrimKHigh, 8'h06);
    wait_calibration(20000, taken);
    check($sformatf("calibration ends in %0d cycles", taken), cal_done && !cal_fail && taken < 9000);
    check($sformatf("bank %0d, nearest code %0d +-1", bank, code), near(bank, code, 1));
    check($sformatf("icp %0d, expected %0d +-3", icp, icp_expected), near(icp, icp_expected, 3));
    wait_locked(5000, lock_taken);
    check("locked", locked && !lol);
    end_case();
  endtask

  // Counts of 257, 258 and 259 in a 256-cycle lock window: within 1 keeps lock, 2 keeps it without a
  // new good window, 3 is loss of lock. A 256-wide counter would read these as 1, 2 and 3.
  task automatic case_count_above_target;
    bit ok;
    logic [7:0] error;
    start_case("count_above_target");
    linear_codes(2.70e9, 17.0e6);
    reset_all(150.0e6);
    cold_start(ok);
    check("locked at the start", ok);
    forced_hz = 1.0e8 * 257.0 / 256.0;
    fb_mode = ModeForced;
    cycles(2000);
    read_reg(RegLockError, error);
    check($sformatf("count 257: lock error %0d, locked kept", $signed(error)),
          $signed(error) == 1 && locked && !lol);
    forced_hz = 1.0e8 * 258.0 / 256.0;
    cycles(2000);
    read_reg(RegLockError, error);
    check($sformatf("count 258: lock error %0d, no loss of lock", $signed(error)), $signed(error) == 2 && !lol);
    forced_hz = 1.0e8 * 259.0 / 256.0;
    cycles(2000);
    read_reg(RegLockError, error);
    check($sformatf("count 259: lock error %0d, loss of lock", $signed(error)),
          $signed(error) == 3 && lol && !locked);
    forced_hz = 1.0e8 * 253.0 / 256.0;
    cycles(2000);
    read_reg(RegLockError, error);
    check($sformatf("count 253: lock error %0d", $signed(error)), $signed(error) == -3 && lol && !locked);
    end_case();
  endtask

  // Target between two codes, nearer to one of them by 6 % of a step.
  task automatic case_code_boundary(input string name, input int lower_code, input real above_share);
    int taken;
    logic [7:0] step, error;
    start_case(name);
    linear_codes(TargetHz + above_share * 17.0e6 + lower_code * 17.0e6, 17.0e6);
    reset_all(150.0e6);
    wait_calibration(40000, taken);
    check($sformatf("bank %0d, expected %0d", bank, (above_share < 0.5) ? lower_code : lower_code + 1),
          cal_done && bank == ((above_share < 0.5) ? lower_code : lower_code + 1));
    read_reg(RegStep, step);
    read_reg(RegError, error);
    check($sformatf("step %0d counts, expected 29 +-1", step), near(step, 29, 1));
    check($sformatf("error %0d counts, expected 14 +-1", error), near(error, 14, 1));
    end_case();
  endtask

  // Feedback edges on the reference edges after release: the counts dither by one and lock must hold.
  task automatic case_coincident_edges;
    int taken, lock_taken, windows_locked;
    logic [7:0] error;
    bit error_bounded;
    start_case("coincident_edges");
    linear_codes(2.70e9, 17.0e6);
    reset_all(150.0e6);
    wait_calibration(40000, taken);
    fb_mode = ModeAligned;
    wait_locked(6000, lock_taken);
    check($sformatf("locked %0d cycles after release", lock_taken), locked);
    windows_locked = 0;
    error_bounded = 1'b1;
    for (int window = 0; window < 40; window++) begin
      cycles(270);
      if (locked) windows_locked++;
      read_reg(RegLockError, error);
      if ($signed(error) > 1 || $signed(error) < -1) error_bounded = 1'b0;
    end
    check($sformatf("locked in %0d of 40 windows, no lol", windows_locked), windows_locked == 40 && !lol);
    check("lock errors within +-1", error_bounded);
    end_case();
  endtask

  task automatic case_fb_stopped;
    bit ok;
    int taken;
    logic [4:0] code;
    start_case("fb_stopped");
    linear_codes(2.70e9, 17.0e6);
    reset_all(150.0e6);
    cold_start(ok);
    check("locked at the start", ok);
    code = bank;
    fb_mode = ModeStopped;
    taken = 0;
    while (taken < 2000 && locked) begin cycles(1); taken++; end
    check($sformatf("locked cleared %0d cycles after the feedback clock stopped", taken), !locked && taken < 400);
    cycles(5);
    check("lol set", lol);
    cycles(5000);
    check("no re-band and no calibration failure", bank == code && !preset && !cal_fail && lol && !locked);
    end_case();
  endtask

  task automatic case_ref_stopped;
    bit ok;
    int taken;
    start_case("ref_stopped");
    linear_codes(2.70e9, 17.0e6);
    reset_all(150.0e6);
    cold_start(ok);
    check("locked at the start", ok);
    ref_running = 1'b0;
    taken = 0;
    while (taken < 200 && locked) begin #10; taken++; end
    check($sformatf("watchdog clears locked %0d ns after the reference stopped", 10 * taken),
          !locked && taken < 100);
    #2000;
    check("locked stays low while the reference is stopped", !locked);
    ref_running = 1'b1;
    cycles(100);
    check("lol set once the reference runs again", lol && !locked);
    end_case();
  endtask

  // The reference stops while the feedback counter is in one phase (1 arm, 2 run, 3 drain). Locked clears and
  // lol is set; lock must come back after four good windows once the reference runs again.
  task automatic case_ref_stopped_in_phase(input string name, input logic [1:0] phase);
    bit ok;
    int taken, lock_taken;
    start_case(name);
    linear_codes(2.70e9, 17.0e6);
    reset_all(150.0e6);
    cold_start(ok);
    check("locked at the start", ok);
    cycles(1000);
    taken = 0;
    do begin
      @(negedge clk_ref);
      taken++;
    end while (taken < 2000 && dut.counter.phase != phase);
    check($sformatf("counter in phase %0d when the reference stops", phase), dut.counter.phase == phase);
    ref_running = 1'b0;
    #3000;
    check("locked low while the reference is stopped", !locked);
    ref_running = 1'b1;
    cycles(100);
    check("lol set once the reference runs again", lol && !locked);
    wait_locked(3000, lock_taken);
    check($sformatf("locked again %0d cycles after the reference came back", lock_taken + 100), locked && lol);
    end_case();
  endtask

  // Overrides written in the middle of calibration: an icp override during the band search skips the trim,
  // and a bank override during the trim takes effect at once and the trim finishes on that code.
  task automatic case_override_during_calibration;
    int taken, lock_taken, code, icp_expected;
    start_case("override_during_calibration");
    linear_codes(2.70e9, 17.0e6);
    code = nearest_code();
    icp_expected = expected_icp(6144, 4096);

    reset_all(150.0e6);
    wait_state(4'd2, 1000, taken);
    check($sformatf("band search after %0d cycles", taken), dut.sequencer.state == 4'd2);
    cycles(500);
    write_reg(RegIcp, 8'd33);
    write_reg(RegControl, 8'h04);
    cycles(1);
    check($sformatf("icp %0d at once during the search", icp), icp == 33);
    wait_calibration(40000, taken);
    check($sformatf("calibration without the trim ends in %0d cycles", taken),
          cal_done && !cal_fail && taken > 10000 && taken < 16000);
    check($sformatf("bank %0d, nearest code %0d, icp %0d", bank, code, icp), bank == code && icp == 33);
    wait_locked(5000, lock_taken);
    check("locked with the icp override", locked && !lol);

    reset_all(150.0e6);
    wait_state(4'd4, 40000, taken);
    check($sformatf("trim after %0d cycles", taken), dut.sequencer.state == 4'd4);
    cycles(500);
    write_reg(RegBank, 8'(code + 1));
    write_reg(RegControl, 8'h02);
    cycles(1);
    check($sformatf("bank %0d at once during the trim", bank), bank == code + 1);
    wait_calibration(40000, taken);
    check($sformatf("icp %0d trimmed on the override code, expected %0d +-1", icp, icp_expected),
          cal_done && !cal_fail && near(icp, icp_expected, 1));
    wait_locked(5000, lock_taken);
    check("locked on the override code", locked && !lol && bank == code + 1);
    write_reg(RegControl, 8'h00);
    cycles(1);
    check($sformatf("override off gives the searched code %0d", bank), bank == code);
    end_case();
  endtask

  // A low oscillator gain gives a trim quotient between 64 and 126: icp is clamped to 63 and calibration
  // passes.
  task automatic case_trim_quotient_clamped;
    int taken, lock_taken, difference, quotient;
    logic [7:0] low, high;
    start_case("trim_quotient_clamped");
    linear_codes(2.70e9, 17.0e6);
    reset_all(60.0e6);
    wait_calibration(40000, taken);
    read_reg(RegDiffLow, low);
    read_reg(RegDiffHigh, high);
    difference = {high, low};
    quotient = (difference > 0) ? (2 * 6144 + difference) / (2 * difference) : 0;
    check($sformatf("difference %0d gives quotient %0d", difference, quotient), quotient >= 64 && quotient <= 126);
    check($sformatf("icp %0d clamped, calibration passed", icp), cal_done && !cal_fail && icp == 63);
    wait_locked(5000, lock_taken);
    check("locked", locked && !lol);
    end_case();
  endtask

  task automatic case_no_code(input string name, input real top_hz);
    int taken;
    logic [7:0] error;
    start_case(name);
    linear_codes(top_hz, 17.0e6);
    reset_all(150.0e6);
    wait_calibration(40000, taken);
    read_reg(RegError, error);
    check($sformatf("cal_fail after %0d cycles, error %0d counts", taken, error), cal_fail && !cal_done);
    cycles(3000);
    check("never locked, pump off, vctrl held at vdd/2",
          !locked_seen && !pump_en && preset && preset_sel == 2'b00 && cal_fail);
    end_case();
  endtask

  task automatic case_fb_missing;
    int taken;
    start_case("fb_missing");
    linear_codes(2.70e9, 17.0e6);
    reset_all(150.0e6);
    fb_mode = ModeStopped;
    wait_calibration(40000, taken);
    check($sformatf("cal_fail after %0d cycles", taken), cal_fail && !cal_done && taken < 2000);
    cycles(1000);
    check("never locked, pump off", !locked_seen && !pump_en && preset);
    end_case();
  endtask

  task automatic case_trim_range(input string name, input real gain);
    int taken;
    start_case(name);
    linear_codes(2.70e9, 17.0e6);
    reset_all(gain);
    wait_calibration(40000, taken);
    check($sformatf("cal_fail after %0d cycles at %0.0f MHz/V", taken, gain / 1.0e6), cal_fail && !cal_done);
    cycles(1000);
    check("never locked, pump off", !locked_seen && !pump_en && preset);
    end_case();
  endtask

  task automatic case_restart;
    bit ok;
    int taken, lock_taken;
    start_case("restart");
    linear_codes(2.70e9, 17.0e6);
    reset_all(150.0e6);
    cold_start(ok);
    check($sformatf("locked at code %0d", bank), ok && bank == 18);
    fb_mode = ModeStopped;
    cycles(1000);
    fb_mode = ModeOscillator;
    check("lol set by a stopped feedback clock", lol);
    linear_codes(2.751e9, 17.0e6);
    write_reg(RegRestart, 8'd0);
    cycles(2);
    check("restart clears cal_done, lol and locked and presets vctrl",
          !cal_done && !lol && !locked && preset && !pump_en);
    wait_calibration(40000, taken);
    wait_locked(5000, lock_taken);
    check($sformatf("recalibrated to code %0d, expected 21", bank), cal_done && bank == 21);
    check("locked again, lol clear", locked && !lol);
    end_case();
  endtask

  task automatic case_override;
    bit ok;
    int taken;
    logic [5:0] icp_trimmed;
    logic [7:0] value;
    start_case("override");
    linear_codes(2.70e9, 17.0e6);
    reset_all(150.0e6);
    cold_start(ok);
    check("locked at the start", ok);
    icp_trimmed = icp;
    write_reg(RegBank, 8'd5);
    write_reg(RegIcp, 8'd33);
    write_reg(RegControl, 8'h06);
    cycles(1);
    check($sformatf("override gives bank %0d and icp %0d", bank, icp), bank == 5 && icp == 33);
    read_reg(RegBank, value);
    check($sformatf("bank register reads %0d", value), value == 8'd5);
    write_reg(RegControl, 8'h00);
    cycles(1);
    check("override off gives the calibrated codes back", bank == 18 && icp == icp_trimmed);

    // both overrides from reset skip the search and the trim
    reset_all(150.0e6);
    write_reg(RegBank, 8'd20);
    write_reg(RegIcp, 8'd0);
    write_reg(RegControl, 8'h06);
    wait_calibration(40000, taken);
    check($sformatf("calibration with both overrides ends in %0d cycles", taken), cal_done && taken < 1000);
    check($sformatf("bank %0d and icp %0d (a written 0 reads as 1)", bank, icp), bank == 20 && icp == 1);

    // power-down holds the sequencer
    write_reg(RegControl, 8'h01);
    cycles(2000);
    check("pd set, sequencer held with vctrl preset", pd && preset && !pump_en && !cal_done);
    write_reg(RegControl, 8'h00);
    wait_calibration(40000, taken);
    check($sformatf("calibration after power-down, bank %0d", bank), !pd && cal_done && bank == 18);
    end_case();
  endtask

  // One window with a comparator outside keeps lock, two in a row lose it.
  task automatic case_comparator;
    bit ok;
    start_case("comparator");
    linear_codes(2.70e9, 17.0e6);
    reset_all(150.0e6);
    cold_start(ok);
    check("locked at the start", ok);
    cycles(30);
    force_hi = 1'b1;
    cycles(100);
    force_hi = 1'b0;
    cycles(1500);
    check("a short excursion keeps lock", locked && !lol);
    force_hi = 1'b1;
    cycles(1000);
    check("a lasting excursion is loss of lock", lol && !locked);
    force_hi = 1'b0;
    end_case();
  endtask

  // Follows tap_pre cycle by cycle until calibration ends. It must be high exactly while the sequencer is in
  // Bias and low while the counter is busy. Returns the cycles from the fall of tap_pre to the first count's
  // enable, and from that enable to the first rise of bank bit 3, which ends the first search count.
  task automatic follow_precharge(output bit follows_state, output bit low_in_counts, output int fall_to_count,
                                  output int count_to_decision);
    int  taken;
    bit  fallen, counting, decided;
    follows_state = 1'b1;
    low_in_counts = 1'b1;
    fall_to_count = -1;
    count_to_decision = -1;
    fallen = 1'b0;
    counting = 1'b0;
    decided = 1'b0;
    taken = 0;
    while (taken < 40000 && !cal_done && !cal_fail) begin
      if (tap_pre !== (dut.sequencer.state == 4'd0)) follows_state = 1'b0;
      if (tap_pre !== 1'b0 && dut.counter.phase != 2'd0) low_in_counts = 1'b0;
      if (fallen && !counting && dut.counter.count_en) begin
        counting = 1'b1;
        count_to_decision = 0;
      end
      if (fallen && !counting) fall_to_count++;
      if (counting && !decided) begin
        if (bank[3]) decided = 1'b1;
        else count_to_decision++;
      end
      if (!fallen && !tap_pre) begin
        fallen = 1'b1;
        fall_to_count = 0;
      end
      cycles(1);
      taken++;
    end
  endtask

  // tap_pre after reset release, through calibration and lock, and after a restart and a power-down.
  task automatic case_tap_precharge;
    bit  follows_state, low_in_counts, ok;
    int  fall_to_count, count_to_decision, taken;
    real high_cycles;
    realtime written_at;
    start_case("tap_precharge");
    linear_codes(2.70e9, 17.0e6);
    tap_pre_stray = 0;
    reset_all(150.0e6);
    check("tap_pre high at reset release", tap_pre === 1'b1 && tap_rose_at <= released_at);
    follow_precharge(follows_state, low_in_counts, fall_to_count, count_to_decision);
    high_cycles = (tap_fell_at - released_at) / 10.0;
    check($sformatf("tap_pre high for %0.1f cycles from reset release", high_cycles),
          high_cycles >= 128.0 && high_cycles <= 132.0);
    check("tap_pre high exactly while the sequencer is in Bias", follows_state);
    check("tap_pre low in every calibration count", low_in_counts);
    check($sformatf("first count %0d cycles after tap_pre fell", fall_to_count), fall_to_count >= 200);
    $display("tap_precharge: first search count decided %0d cycles after its enable", count_to_decision);
    check($sformatf("first count decided %0d cycles after its enable (1024 cycles and 5 to 12 more)",
                    count_to_decision), count_to_decision >= 1029 && count_to_decision <= 1036);
    wait_locked(5000, taken);
    check("locked", locked && !tap_pre);
    low_in_counts = 1'b1;
    for (int cycle = 0; cycle < 3000; cycle++) begin
      if (tap_pre !== 1'b0) low_in_counts = 1'b0;
      cycles(1);
    end
    check("tap_pre low through the lock windows", low_in_counts && locked);

    write_reg(RegRestart, 8'd0);
    cycles(2);
    check("tap_pre high after a restart", tap_pre === 1'b1 && dut.sequencer.state == 4'd0);
    follow_precharge(follows_state, low_in_counts, fall_to_count, count_to_decision);
    high_cycles = (tap_fell_at - tap_rose_at) / 10.0;
    check($sformatf("tap_pre high for %0.1f cycles after the restart", high_cycles),
          high_cycles >= 128.0 && high_cycles <= 130.0);
    check("after the restart: high exactly in Bias, low in every count", follows_state && low_in_counts);
    check($sformatf("after the restart: first count %0d cycles after tap_pre fell", fall_to_count),
          fall_to_count >= 200);
    check("calibrated again", cal_done && !cal_fail);

    write_reg(RegControl, 8'h01);
    cycles(500);
    check("tap_pre high while pd holds the sequencer in Bias", pd && tap_pre === 1'b1);
    write_reg(RegControl, 8'h00);
    written_at = $realtime;
    follow_precharge(follows_state, low_in_counts, fall_to_count, count_to_decision);
    high_cycles = (tap_fell_at - written_at) / 10.0;
    check($sformatf("tap_pre high for %0.1f cycles after the power-down write", high_cycles),
          high_cycles >= 127.0 && high_cycles <= 130.0);
    check("after power-down: high exactly in Bias, low in every count, first count 200 cycles on",
          follows_state && low_in_counts && fall_to_count >= 200 && cal_done);
    check($sformatf("%0d edges of tap_pre off the reference edges", tap_pre_stray), tap_pre_stray == 0);
    end_case();
  endtask

  // RUN
  initial begin
    seed = 1;
    ref_running = 1'b1;
    fb_mode = ModeOscillator;
    force_hi = 1'b0;
    kvco = 150.0e6;
    vctrl = Vdd / 2.0;
    linear_codes(2.70e9, 17.0e6);

    case_cold_start("cold_start", 150.0e6, 2.70e9);
    case_cold_start("cold_start_low_gain", 100.0e6, 2.53e9);
    case_release_hold();
    case_short_windows();
    case_count_above_target();
    case_code_boundary("code_boundary_lower", 20, 0.47);
    case_code_boundary("code_boundary_upper", 9, 0.53);
    case_coincident_edges();
    case_fb_stopped();
    case_ref_stopped();
    case_ref_stopped_in_phase("ref_stopped_arm", 2'd1);
    case_ref_stopped_in_phase("ref_stopped_run", 2'd2);
    case_ref_stopped_in_phase("ref_stopped_drain", 2'd3);
    case_no_code("no_code_too_fast", 3.05e9);
    case_no_code("no_code_too_slow", 2.35e9);
    case_fb_missing();
    case_trim_range("trim_gain_too_low", 10.0e6);
    case_trim_range("trim_gain_negative", -150.0e6);
    case_restart();
    case_override();
    case_override_during_calibration();
    case_trim_quotient_clamped();
    case_comparator();
    case_tap_precharge();

    $display("rtl_cases = %0d", cases);
    $display("rtl_failures = %0d", failed_cases);
    $finish;
  end

  // Bounded run: a hang is a failure, reported by the missing result lines.
  initial begin
    #20ms;
    $display("FAIL bench watchdog at case %s", case_name);
    $finish;
  end
endmodule
