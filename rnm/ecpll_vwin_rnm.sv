// VCTRL window comparator, sampled on REF.
`timescale 1ns/1fs
module ecpll_vwin_rnm (
  input  logic ref_clk,
  input  real  vctrl,
  output logic vhi,
  output logic vlo
);
  import ecpll_corners::*;

  real high_v = 0.42;
  real low_v  = 0.28;

  // thresholds of the built comparator at the corner (vwin bench, nominal devices)
  task automatic load(input int corner);
    high_v = vwin_high_v(corner);
    low_v  = vwin_low_v(corner);
  endtask

  initial begin
    vhi = 1'b0;
    vlo = 1'b0;
  end

  always @(posedge ref_clk) begin
    vhi <= #0.1 vctrl > high_v;
    vlo <= #0.1 vctrl < low_v;
  end

endmodule
