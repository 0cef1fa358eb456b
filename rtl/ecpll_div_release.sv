// Divider reset, asserted with the REF-side release flop and released on CKR.
// The divider's first FB edge comes on the second ring edge after RSTB rises. RSTB therefore
// rises on the (N - 1)th ring edge after the REF edge that releases the loop, the first of them
// in a synchroniser flop, which puts that FB edge within one ring period after the next REF edge
// at every ratio, so the detector starts with a small phase error.
module ecpll_div_release (
  input  logic       ckr,
  input  logic       rstn,
  input  logic       release_ref,
  input  logic [1:0] nsel,
  output logic       rstb
);

  logic       release_rstn;
  logic       release_meta;
  logic [1:0] delay;

  // the REF flop resets the chain asynchronously, so RSTB falls at once at a restart
  assign release_rstn = rstn & release_ref;

  always_ff @(posedge ckr or negedge release_rstn)
    if (!release_rstn) begin
      release_meta <= 1'b0;
      delay        <= '0;
      rstb         <= 1'b0;
    end else begin
      release_meta <= 1'b1;

      // N - 3 ring edges more after the synchroniser (NSEL 0, 1, 2 for N = 3, 4, 5)
      if (release_meta && delay != nsel)
        delay <= delay + 2'd1;
      if (release_meta && delay == nsel)
        rstb <= 1'b1;
    end

endmodule
