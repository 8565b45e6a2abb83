`include "disciplines.vams"

module lpf(vctrl, mid, vss);
  inout vctrl, mid, vss;
  electrical vctrl, mid, vss;

  parameter real lpf_r = 5.33e3 from (0:inf);
  parameter real lpf_c1 = 56.7e-12 from [0:inf);
  parameter real lpf_c2 = 1.525e-12 from [0:inf);

  analog begin
    I(vctrl, mid) <+ V(vctrl, mid) / lpf_r;
    I(mid, vss) <+ ddt(lpf_c1 * V(mid, vss));
    I(vctrl, vss) <+ ddt(lpf_c2 * V(vctrl, vss));
  end
endmodule
