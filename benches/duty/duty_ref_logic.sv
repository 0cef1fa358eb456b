// The trim logic with one-bit ports, for the d_cosim instance of the REF-rate duty deck.
`timescale 1ps/1ps

module duty_ref_logic (
  input  logic ref_clk,
  input  logic rstn,
  input  logic clken,
  input  logic dhi,
  output logic trim0,
  output logic trim1,
  output logic trim2,
  output logic trim3,
  output logic trim4,
  output logic trim5,
  output logic chop,
  output logic done,
  output logic fail
);

  logic [5:0] trim;

  ecpll_trim trim_search (
    .ref_clk (ref_clk),
    .rstn    (rstn),
    .restart (1'b0),
    .clken   (clken),
    .dhi     (dhi),
    .trim    (trim),
    .chop    (chop),
    .done    (done),
    .fail    (fail)
  );

  assign {trim5, trim4, trim3, trim2, trim1, trim0} = trim;

  // progress in the ngspice log, readable while the run goes on
  always @(posedge ref_clk)
    $display("logic %0d ps: dhi %b trim %b chop %b done %b fail %b state %0d",
             $time, dhi, trim, chop, done, fail, trim_search.state);

endmodule
