// Restoring divider that takes one quotient bit a cycle.
module ctrl_divider #(
    parameter int Width = 18
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [Width-1:0] numerator,
    input  logic [Width-1:0] denominator,
    output logic             done,
    output logic [Width-1:0] quotient
);
  localparam int CountWidth = $clog2(Width + 1);

  logic [Width-1:0]      dividend;
  logic [Width-1:0]      remainder;
  logic [Width-1:0]      divisor;
  logic [CountWidth-1:0] bits_left;
  logic [Width:0]        trial;

  assign trial = {remainder, dividend[Width-1]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dividend  <= '0;
      remainder <= '0;
      divisor   <= '0;
      quotient  <= '0;
      bits_left <= '0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        dividend  <= numerator;
        divisor   <= denominator;
        remainder <= '0;
        quotient  <= '0;
        bits_left <= CountWidth'(Width);
      end else if (bits_left != '0) begin
        dividend  <= dividend << 1;
        bits_left <= bits_left - 1'b1;
        if (bits_left == CountWidth'(1)) done <= 1'b1;
        if (trial >= {1'b0, divisor}) begin
          remainder <= Width'(trial - {1'b0, divisor});
          quotient  <= {quotient[Width-2:0], 1'b1};
        end else begin
          remainder <= trial[Width-1:0];
          quotient  <= {quotient[Width-2:0], 1'b0};
        end
      end
    end
  end
endmodule
