// Counts feedback clock edges over a window of reference cycles.
module fb_counter (
    input  logic        clk_ref,
    input  logic        rst_ref_n,
    input  logic        fb_clk,
    input  logic        rst_fb_n,
    input  logic        start,
    input  logic        abort,
    input  logic [3:0]  window_exp,    // window is 2**window_exp reference cycles
    output logic        done,          // one cycle; count and timeout valid with it
    output logic        timeout,
    output logic [13:0] count
);
  localparam logic [1:0] Idle = 2'd0, Arm = 2'd1, Run = 2'd2, Drain = 2'd3;
  localparam logic [12:0] QuietCycles = 13'd8;
  localparam logic [12:0] TimeoutCycles = 13'd63;

  logic [1:0]  phase;
  logic [12:0] timer;
  logic [12:0] window_last;
  logic        count_en;
  logic        seen;
  logic        en_fb;
  logic        en_back;
  logic        en_last;
  logic [13:0] count_fb;

  // FEEDBACK DOMAIN
  ctrl_sync enable_sync (.clk(fb_clk), .rst_n(rst_fb_n), .d(count_en), .q(en_fb));

  always_ff @(posedge fb_clk or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      en_last  <= 1'b0;
      count_fb <= '0;
    end else begin
      en_last <= en_fb;
      if (en_fb && !en_last) count_fb <= 14'd1;
      else if (en_fb && count_fb != '1) count_fb <= count_fb + 1'b1;
    end
  end

  // REFERENCE DOMAIN
  // The count is read only after the enable has come back low, so count_fb is static when it is sampled.
  ctrl_sync return_sync (.clk(clk_ref), .rst_n(rst_ref_n), .d(en_fb), .q(en_back));

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      phase       <= Idle;
      timer       <= '0;
      window_last <= '0;
      count_en    <= 1'b0;
      seen        <= 1'b0;
      done        <= 1'b0;
      timeout     <= 1'b0;
      count       <= '0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        phase    <= Idle;
        count_en <= 1'b0;
      end else begin
        case (phase)
          Idle: begin
            if (start) begin
              phase       <= Arm;
              timer       <= '0;
              timeout     <= 1'b0;
              window_last <= 13'((14'd1 << window_exp) - 14'd1);
            end
          end

          // the enable must have been low long enough for the feedback side to see it
          Arm: begin
            timer <= timer + 1'b1;
            if (timer >= QuietCycles && !en_back) begin
              phase    <= Run;
              timer    <= '0;
              seen     <= 1'b0;
              count_en <= 1'b1;
            end else if (timer == TimeoutCycles) begin
              phase   <= Idle;
              done    <= 1'b1;
              timeout <= 1'b1;
              count   <= '0;
            end
          end

          Run: begin
            if (en_back) seen <= 1'b1;
            if (timer == window_last) begin
              phase    <= Drain;
              timer    <= '0;
              count_en <= 1'b0;
            end else begin
              timer <= timer + 1'b1;
            end
          end

          Drain: begin
            if (en_back) seen <= 1'b1;
            timer <= timer + 1'b1;
            if (seen && !en_back) begin
              phase <= Idle;
              done  <= 1'b1;
              count <= count_fb;
            end else if (timer == TimeoutCycles) begin
              phase   <= Idle;
              done    <= 1'b1;
              timeout <= 1'b1;
              count   <= '0;
            end
          end

          default: phase <= Idle;
        endcase
      end
    end
  end
endmodule
