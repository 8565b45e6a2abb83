// Restoring divider that takes two cycles a quotient bit.
module ctrl_divider #(
    parameter int NumeratorWidth = 17,
    parameter int DenominatorWidth = 14
) (
    input  logic                        clk,
    input  logic                        rst_n,
    input  logic                        start,
    input  logic [NumeratorWidth-1:0]   numerator,
    input  logic [DenominatorWidth-1:0] denominator,
    output logic                        done,
    output logic [NumeratorWidth-1:0]   quotient
);
  localparam int CountWidth = $clog2(NumeratorWidth + 1);

  logic [NumeratorWidth-1:0]   dividend;
  logic [DenominatorWidth-1:0] remainder;   // always below the divisor
  logic [DenominatorWidth-1:0] divisor;
  logic [DenominatorWidth:0]   trial;
  logic [DenominatorWidth+1:0] reduced;     // trial minus divisor, with its borrow on top
  logic                        subtract;    // second cycle of a bit
  logic [CountWidth-1:0]       bits_left;

  assign trial = {remainder, dividend[NumeratorWidth-1]};

  // The trial subtraction is registered and the remainder chosen a cycle later, because a subtraction of
  // this width and its select don't fit one reference cycle at the slow corner.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dividend  <= '0;
      remainder <= '0;
      divisor   <= '0;
      reduced   <= '0;
      subtract  <= 1'b0;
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
        subtract  <= 1'b0;
        bits_left <= CountWidth'(NumeratorWidth);
      end else if (bits_left != '0) begin
        subtract <= !subtract;
        if (!subtract) begin
          reduced <= {1'b0, trial} - {2'b0, divisor};
        end else begin
          dividend  <= dividend << 1;
          bits_left <= bits_left - 1'b1;
          if (bits_left == CountWidth'(1)) done <= 1'b1;
          if (!reduced[DenominatorWidth+1]) begin
            remainder <= reduced[DenominatorWidth-1:0];
            quotient  <= {quotient[NumeratorWidth-2:0], 1'b1};
          end else begin
            remainder <= trial[DenominatorWidth-1:0];
            quotient  <= {quotient[NumeratorWidth-2:0], 1'b0};
          end
        end
      end
    end
  end
endmodule
