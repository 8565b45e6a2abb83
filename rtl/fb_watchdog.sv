// Watchdog on the feedback clock that flags a stopped reference.
module fb_watchdog (
    input  logic clk_ref,
    input  logic rst_ref_n,
    input  logic fb_clk,
    input  logic rst_fb_n,
    output logic expired_fb,    // feedback domain, clears once the reference side has seen it
    output logic expired_ref    // reference domain
);
  localparam logic [5:0] Limit = 6'd32;

  logic       heartbeat;
  logic       beat_fb;
  logic       beat_last;
  logic       ack_fb;
  logic [5:0] quiet;

  // HEARTBEAT
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) heartbeat <= 1'b0;
    else heartbeat <= !heartbeat;
  end

  // FEEDBACK SIDE
  ctrl_sync beat_sync (.clk(fb_clk), .rst_n(rst_fb_n), .d(heartbeat), .q(beat_fb));
  ctrl_sync ack_sync (.clk(fb_clk), .rst_n(rst_fb_n), .d(expired_ref), .q(ack_fb));

  always_ff @(posedge fb_clk or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      beat_last  <= 1'b0;
      quiet      <= '0;
      expired_fb <= 1'b0;
    end else begin
      beat_last <= beat_fb;
      if (beat_fb != beat_last) quiet <= '0;
      else if (quiet != Limit) quiet <= quiet + 1'b1;

      if (quiet == Limit) expired_fb <= 1'b1;
      else if (ack_fb) expired_fb <= 1'b0;
    end
  end

  // REFERENCE SIDE
  ctrl_sync expired_sync (.clk(clk_ref), .rst_n(rst_ref_n), .d(expired_fb), .q(expired_ref));
endmodule
