// Divider by 3, 4 or 5 on the ring clock, the same shift counter as the transistor divider,
// with RSTB retimed into the ring clock.
`timescale 1ns/1fs
module ecpll_divider_rnm (
  input  logic       ck,
  input  logic       rstb,
  input  logic [1:0] nsel,
  output logic       fb
);
  logic run, q0, q1, q2;
  logic sel3;

  assign sel3 = !(nsel[0] || nsel[1]);

  initial begin
    run = 1'b0;
    q0 = 1'b0;
    q1 = 1'b0;
    q2 = 1'b0;
  end

  always @(posedge ck) begin
    run <= rstb;
    q0  <= !(q1 || !run || (q0 && sel3) || (q2 && nsel[1]));
    q1  <= q0 && run;
    q2  <= q1 && run;
  end

  assign #0.05 fb = q0;

endmodule
