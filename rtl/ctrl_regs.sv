// Register block of the PLL controller.
module ctrl_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,

    // status and results
    input  logic [3:0]  state,
    input  logic        locked,
    input  logic        lol,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic [4:0]  bank,
    input  logic [5:0]  icp,
    input  logic [15:0] trim_diff,
    input  logic [7:0]  code_step,
    input  logic [7:0]  code_error,
    input  logic [7:0]  lock_error,

    // controls
    output logic        pd,
    output logic        restart,
    output logic        bank_override,
    output logic        icp_override,
    output logic [4:0]  bank_value,
    output logic [5:0]  icp_value,
    output logic [3:0]  search_exp,
    output logic [3:0]  final_exp,
    output logic [3:0]  trim_exp,
    output logic [3:0]  lock_exp,
    output logic [15:0] trim_k
);
  localparam logic [3:0] AddrStatus = 4'h0, AddrControl = 4'h1, AddrRestart = 4'h2, AddrBank = 4'h3,
                         AddrIcp = 4'h4, AddrSearch = 4'h5, AddrFinal = 4'h6, AddrTrim = 4'h7,
                         AddrLock = 4'h8, AddrTrimKLow = 4'h9, AddrTrimKHigh = 4'hA, AddrDiffLow = 4'hB,
                         AddrDiffHigh = 4'hC, AddrStep = 4'hD, AddrError = 4'hE, AddrLockError = 4'hF;

  // Window exponents outside 4 to 12 are clamped: the counters hold 14 bits.
  function automatic logic [3:0] window_exp(input logic [7:0] value);
    if (value < 8'd4) return 4'd4;
    if (value > 8'd12) return 4'd12;
    return value[3:0];
  endfunction

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd            <= 1'b0;
      restart       <= 1'b0;
      bank_override <= 1'b0;
      icp_override  <= 1'b0;
      bank_value    <= 5'd16;
      icp_value     <= 6'd40;
      search_exp    <= 4'd10;
      final_exp     <= 4'd12;
      trim_exp      <= 4'd12;
      lock_exp      <= 4'd8;
      trim_k        <= 16'd6144;
    end else begin
      restart <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          AddrControl: begin
            pd            <= reg_wdata[0];
            bank_override <= reg_wdata[1];
            icp_override  <= reg_wdata[2];
          end
          AddrRestart:   restart <= 1'b1;
          AddrBank:      bank_value <= reg_wdata[4:0];
          AddrIcp:       icp_value <= (reg_wdata[5:0] == 6'd0) ? 6'd1 : reg_wdata[5:0];
          AddrSearch:    search_exp <= window_exp(reg_wdata);
          AddrFinal:     final_exp <= window_exp(reg_wdata);
          AddrTrim:      trim_exp <= window_exp(reg_wdata);
          AddrLock:      lock_exp <= window_exp(reg_wdata);
          AddrTrimKLow:  trim_k[7:0] <= reg_wdata;
          AddrTrimKHigh: trim_k[15:8] <= reg_wdata;
          default: ;
        endcase
      end
    end
  end

  // READS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata <= '0;
    end else begin
      case (reg_addr)
        AddrStatus:    reg_rdata <= {state, cal_fail, cal_done, lol, locked};
        AddrControl:   reg_rdata <= {5'd0, icp_override, bank_override, pd};
        AddrBank:      reg_rdata <= {3'd0, bank};
        AddrIcp:       reg_rdata <= {2'd0, icp};
        AddrSearch:    reg_rdata <= {4'd0, search_exp};
        AddrFinal:     reg_rdata <= {4'd0, final_exp};
        AddrTrim:      reg_rdata <= {4'd0, trim_exp};
        AddrLock:      reg_rdata <= {4'd0, lock_exp};
        AddrTrimKLow:  reg_rdata <= trim_k[7:0];
        AddrTrimKHigh: reg_rdata <= trim_k[15:8];
        AddrDiffLow:   reg_rdata <= trim_diff[7:0];
        AddrDiffHigh:  reg_rdata <= trim_diff[15:8];
        AddrStep:      reg_rdata <= code_step;
        AddrError:     reg_rdata <= code_error;
        AddrLockError: reg_rdata <= lock_error;
        default:       reg_rdata <= '0;
      endcase
    end
  end
endmodule
