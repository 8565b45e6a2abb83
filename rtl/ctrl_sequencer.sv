// Start-up sequencer: band search, gain trim, release and lock detection.
module ctrl_sequencer (
    input  logic        clk,
    input  logic        rst_n,

    // controls
    input  logic        pd,
    input  logic        restart,
    input  logic        bank_override,
    input  logic        icp_override,
    input  logic [3:0]  search_exp,
    input  logic [3:0]  final_exp,
    input  logic [3:0]  trim_exp,
    input  logic [3:0]  lock_exp,
    input  logic [15:0] trim_k,

    // synchronised inputs
    input  logic        cmp_lo,
    input  logic        cmp_hi,
    input  logic        ref_stalled,

    // window counter
    output logic        meas_start,
    output logic        meas_abort,
    output logic [3:0]  meas_exp,
    input  logic        meas_done,
    input  logic        meas_timeout,
    input  logic [13:0] meas_count,

    // divider
    output logic        div_start,
    output logic [16:0] div_numerator,
    output logic [13:0] div_denominator,
    input  logic        div_done,
    input  logic [16:0] div_quotient,

    // analog controls
    output logic [4:0]  bank,
    output logic [5:0]  icp,
    output logic        preset,
    output logic [1:0]  preset_sel,
    output logic        pump_en,
    output logic        tap_pre,

    // status and results
    output logic [3:0]  state,
    output logic        locked,
    output logic        lol,
    output logic        cal_done,
    output logic        cal_fail,
    output logic [15:0] trim_diff,
    output logic [7:0]  code_step,
    output logic [7:0]  code_error,
    output logic [7:0]  lock_error
);
  localparam logic [3:0] Bias = 4'd0, Centre = 4'd1, Search = 4'd2, Final = 4'd3, TrimLow = 4'd4,
                         TrimHigh = 4'd5, Divide = 4'd6, Hold = 4'd7, Run = 4'd8, Fail = 4'd9;
  localparam logic [1:0] SelMid = 2'b00, SelLow = 2'b01, SelHigh = 2'b10;

  localparam logic [8:0] BiasCycles = 9'd128;
  localparam logic [8:0] SettleCycles = 9'd200;   // 2 us for the oscillator and the preset drive
  localparam logic [8:0] HoldCycles = 9'd320;     // above 6 R*C1, so that C1 has settled at release

  logic [8:0]  wait_count;
  logic        measuring;
  logic        second;
  logic [2:0]  bit_index;
  logic [4:0]  code;
  logic [13:0] first_count;
  logic [13:0] first_error;
  logic [2:0]  good_run;
  logic        cmp_seen;
  logic        cmp_last;

  // WINDOW TARGETS
  // Registered from the exponents, so that no decoder lies on a decision path.
  logic [13:0] search_target, final_target, lock_target;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      search_target <= 14'd1024;
      final_target  <= 14'd4096;
      lock_target   <= 14'd256;
    end else begin
      search_target <= 14'd1 << search_exp;
      final_target  <= 14'd1 << final_exp;
      lock_target   <= 14'd1 << lock_exp;
    end
  end

  always_comb begin
    case (state)
      Search:            meas_exp = search_exp;
      Final:             meas_exp = final_exp;
      TrimLow, TrimHigh: meas_exp = trim_exp;
      default:           meas_exp = lock_exp;
    endcase
  end

  function automatic logic [13:0] distance(input logic [13:0] a, input logic [13:0] b);
    return (a > b) ? a - b : b - a;
  endfunction

  function automatic logic [7:0] saturate(input logic [13:0] value);
    return (value > 14'd255) ? 8'd255 : value[7:0];
  endfunction

  // DECISION PIPELINE
  // A finished count is only captured with its comparisons. The next two cycles reduce them to single flags,
  // and the third acts on them, so that no count reaches the state in the cycle that reads it.
  logic               decide_compare, decide_reduce, decide_act;
  logic               count_timeout;
  logic               count_above;       // count at or above the search target
  logic [13:0]        count_value;
  logic [13:0]        count_error;       // distance from the final target
  logic [13:0]        count_gap;         // distance from the first count
  logic signed [14:0] difference;        // count minus the first count
  logic signed [14:0] lock_offset;       // count minus the lock target
  logic               window_outside;    // a comparator outside at any time in the window
  logic               end_outside;       // a comparator outside at the window's end

  logic               take_second, difference_positive, in_window, far_off;
  logic [15:0]        gap_limit;         // 1.5 steps plus one count, doubled
  logic [13:0]        best_error;
  logic               too_far, window_good;
  logic [7:0]         lock_clamped;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count_timeout       <= 1'b0;
      count_above         <= 1'b0;
      count_value         <= '0;
      count_error         <= '0;
      count_gap           <= '0;
      difference          <= '0;
      lock_offset         <= '0;
      window_outside      <= 1'b0;
      end_outside         <= 1'b0;
      take_second         <= 1'b0;
      difference_positive <= 1'b0;
      in_window           <= 1'b0;
      far_off             <= 1'b0;
      gap_limit           <= '0;
      best_error          <= '0;
      too_far             <= 1'b0;
      window_good         <= 1'b0;
      lock_clamped        <= '0;
    end else begin
      // capture
      if (meas_done) begin
        count_timeout  <= meas_timeout;
        count_above    <= meas_count >= search_target;
        count_value    <= meas_count;
        count_error    <= distance(meas_count, final_target);
        count_gap      <= distance(first_count, meas_count);
        difference     <= $signed({1'b0, meas_count}) - $signed({1'b0, first_count});
        lock_offset    <= $signed({1'b0, meas_count}) - $signed({1'b0, lock_target});
        window_outside <= cmp_seen || cmp_lo || cmp_hi;
        end_outside    <= cmp_lo || cmp_hi;
      end

      // compare
      if (decide_compare) begin
        take_second         <= count_error < first_error;
        gap_limit           <= {1'b0, count_gap, 1'b0} + {2'b0, count_gap} + 16'd2;
        difference_positive <= difference > 15'sd0;
        in_window           <= !count_timeout && lock_offset >= -15'sd1 && lock_offset <= 15'sd1;
        far_off             <= count_timeout || lock_offset > 15'sd2 || lock_offset < -15'sd2;
        lock_clamped        <= (lock_offset > 15'sd127) ? 8'sd127 :
                               (lock_offset < -15'sd128) ? -8'sd128 : lock_offset[7:0];
      end

      // reduce
      if (decide_reduce) begin
        best_error  <= take_second ? count_error : first_error;
        too_far     <= {1'b0, (take_second ? count_error : first_error), 1'b0} > gap_limit;
        window_good <= in_window && !window_outside;
      end
    end
  end

  // GAIN TRIM
  // icp = round(trim_k / difference) = (floor(2 trim_k / difference) + 1) / 2, so that no adder lies ahead of
  // the divider. The checks on the rounded quotient are made on the doubled one.
  logic [5:0] rounded;
  assign div_numerator   = {trim_k, 1'b0};
  assign div_denominator = trim_diff[13:0];
  assign rounded         = div_quotient[6:1] + {5'd0, div_quotient[0]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= Bias;
      wait_count     <= '0;
      measuring      <= 1'b0;
      second         <= 1'b0;
      bit_index      <= '0;
      code           <= '0;
      first_count    <= '0;
      first_error    <= '0;
      good_run       <= '0;
      cmp_seen       <= 1'b0;
      cmp_last       <= 1'b0;
      decide_compare <= 1'b0;
      decide_reduce  <= 1'b0;
      decide_act     <= 1'b0;
      meas_start     <= 1'b0;
      meas_abort     <= 1'b0;
      div_start      <= 1'b0;
      bank           <= 5'd16;
      icp            <= 6'd40;
      preset         <= 1'b1;
      preset_sel     <= SelMid;
      pump_en        <= 1'b0;
      tap_pre        <= 1'b1;
      locked         <= 1'b0;
      lol            <= 1'b0;
      cal_done       <= 1'b0;
      cal_fail       <= 1'b0;
      trim_diff      <= '0;
      code_step      <= '0;
      code_error     <= '0;
      lock_error     <= '0;
    end else begin
      meas_start     <= 1'b0;
      meas_abort     <= 1'b0;
      div_start      <= 1'b0;
      decide_compare <= meas_done;
      decide_reduce  <= decide_compare;
      decide_act     <= decide_reduce;

      if (pd || restart) begin
        state          <= Bias;
        wait_count     <= '0;
        measuring      <= 1'b0;
        decide_compare <= 1'b0;
        decide_reduce  <= 1'b0;
        decide_act     <= 1'b0;
        meas_abort     <= 1'b1;
        bank           <= 5'd16;
        preset         <= 1'b1;
        preset_sel     <= SelMid;
        pump_en        <= 1'b0;
        tap_pre        <= 1'b1;
        locked         <= 1'b0;
        lol            <= 1'b0;
        cal_done       <= 1'b0;
        cal_fail       <= 1'b0;
      end else begin
        case (state)
          // BIAS SETTLING
          // tap_pre falls on the same edge as the state leaves Bias, so it is high for exactly the settling.
          Bias: begin
            if (wait_count == BiasCycles - 1'b1) begin
              state      <= Centre;
              wait_count <= '0;
              tap_pre    <= 1'b0;
            end else begin
              wait_count <= wait_count + 1'b1;
            end
          end

          // VCTRL TO MID-SUPPLY
          Centre: begin
            if (wait_count == SettleCycles - 1'b1) begin
              wait_count <= '0;
              if (bank_override && icp_override) begin
                state <= Hold;
              end else if (bank_override) begin
                state      <= TrimLow;
                preset_sel <= SelLow;
              end else begin
                state     <= Search;
                code      <= '0;
                bit_index <= 3'd4;
                bank      <= 5'd16;
              end
            end else begin
              wait_count <= wait_count + 1'b1;
            end
          end

          // SETTLE, COUNT, DECIDE
          Search, Final, TrimLow, TrimHigh: begin
            if (meas_done) begin
              measuring <= 1'b0;
            end else if (!measuring && !decide_compare && !decide_reduce && !decide_act) begin
              if (wait_count == SettleCycles - 1'b1) begin
                meas_start <= 1'b1;
                measuring  <= 1'b1;
              end else begin
                wait_count <= wait_count + 1'b1;
              end
            end

            if (decide_act) begin
              wait_count <= '0;
              if (count_timeout) begin
                state      <= Fail;
                cal_fail   <= 1'b1;
                preset_sel <= SelMid;
              end else begin
                case (state)
                  // A bank bit adds capacitance, so a count at or above the target keeps the trial bit.
                  Search: begin
                    code <= count_above ? bank : code;
                    if (bit_index == 3'd0) begin
                      state  <= Final;
                      second <= 1'b0;
                      bank   <= count_above ? bank : code;
                    end else begin
                      bit_index <= bit_index - 1'b1;
                      bank      <= (count_above ? bank : code) | (5'd1 << (bit_index - 1'b1));
                    end
                  end

                  // The step is the count difference between the two codes measured. The search fails when
                  // the nearer code is more than 1.5 steps plus one count from the target.
                  Final: begin
                    if (!second) begin
                      second      <= 1'b1;
                      first_count <= count_value;
                      first_error <= count_error;
                      bank        <= (code == 5'd31) ? 5'd30 : code + 1'b1;
                    end else begin
                      code_step  <= saturate(count_gap);
                      code_error <= saturate(best_error);
                      if (!take_second) bank <= code;
                      if (too_far) begin
                        state    <= Fail;
                        cal_fail <= 1'b1;
                      end else if (icp_override) begin
                        state <= Hold;
                      end else begin
                        state      <= TrimLow;
                        preset_sel <= SelLow;
                      end
                    end
                  end

                  TrimLow: begin
                    first_count <= count_value;
                    state       <= TrimHigh;
                    preset_sel  <= SelHigh;
                  end

                  default: begin
                    trim_diff  <= {difference[14], difference};
                    preset_sel <= SelMid;
                    if (!difference_positive) begin
                      state    <= Fail;
                      cal_fail <= 1'b1;
                    end else begin
                      state <= Divide;
                    end
                  end
                endcase
              end
            end
          end

          // ICP = ROUND(TRIM_K / DIFFERENCE)
          // A rounded quotient above 126 or of 0 is more than a factor of two beyond the clamp, so the trim fails.
          Divide: begin
            if (wait_count == '0) begin
              div_start  <= 1'b1;
              wait_count <= 9'd1;
            end else if (div_done) begin
              wait_count <= '0;
              if (div_quotient == '0 || div_quotient > 17'd252) begin
                state    <= Fail;
                cal_fail <= 1'b1;
              end else begin
                state <= Hold;
                icp   <= (div_quotient > 17'd126) ? 6'd63 : rounded;
              end
            end
          end

          // HOLD AT MID-SUPPLY, THEN RELEASE
          Hold: begin
            if (wait_count == HoldCycles - 1'b1) begin
              state      <= Run;
              wait_count <= '0;
              preset     <= 1'b0;
              pump_en    <= 1'b1;
              cal_done   <= 1'b1;
              good_run   <= '0;
              cmp_last   <= 1'b0;
            end else begin
              wait_count <= wait_count + 1'b1;
            end
          end

          // LOCK DETECTION
          // A good window needs both comparators inside all through it. Loss of lock reads them at the ends of
          // two windows in a row, so that a short excursion across a window boundary is not taken as two
          // windows. The next window starts while the last one is decided.
          Run: begin
            if (cmp_lo || cmp_hi) cmp_seen <= 1'b1;
            if (meas_done) begin
              measuring <= 1'b0;
            end else if (!measuring) begin
              meas_start <= 1'b1;
              measuring  <= 1'b1;
              cmp_seen   <= cmp_lo || cmp_hi;
            end

            if (decide_act) begin
              cmp_last   <= end_outside;
              lock_error <= lock_clamped;
              if (count_timeout || (locked && (far_off || (end_outside && cmp_last)))) begin
                locked   <= 1'b0;
                lol      <= 1'b1;
                good_run <= '0;
              end else if (window_good) begin
                if (good_run == 3'd3) locked <= 1'b1;
                if (good_run != 3'd4) good_run <= good_run + 1'b1;
              end else begin
                good_run <= '0;
              end
            end

            // A stopped reference restarts the run of good windows, or lock would never come back.
            if (ref_stalled) begin
              locked   <= 1'b0;
              lol      <= 1'b1;
              good_run <= '0;
            end
          end

          // CALIBRATION FAILED: VCTRL HELD, PUMP OFF
          default: begin
            state      <= Fail;
            preset     <= 1'b1;
            preset_sel <= SelMid;
            pump_en    <= 1'b0;
            locked     <= 1'b0;
          end
        endcase
      end
    end
  end
endmodule
