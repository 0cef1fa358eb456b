// Reset synchroniser: RSTN clears at once and is released on the second REF edge after it rises.
module ecpll_reset_sync (
  input  logic ref_clk,
  input  logic rstn_in,
  output logic rstn_out
);

  logic meta;

  always_ff @(posedge ref_clk or negedge rstn_in)
    if (!rstn_in) begin
      meta     <= 1'b0;
      rstn_out <= 1'b0;
    end else begin
      meta     <= 1'b1;
      rstn_out <= meta;
    end

endmodule
