// REF-loss detector in the CKR domain.
// A REF flop toggles on every REF edge, and the ring clock watches it through two flops; when no
// toggle comes for 64 ring cycles, ref_lost rises. Everything else runs on REF, so ref_lost gates
// LOCK and READY directly. It falls only once the REF side has seen it (ref_seen, synchronised
// back) and REF edges are coming again, so the REF side always learns of a stop, however short.
module ecpll_ref_loss #(
  parameter int GAP_CYCLES = 64
) (
  input  logic ref_clk,
  input  logic ckr,
  input  logic rstn,
  input  logic ref_seen,
  output logic ref_lost
);

  logic ref_toggle;
  logic toggle_meta, toggle_sync, toggle_last;
  logic seen_meta, seen_sync;
  logic [6:0] gap;

  always_ff @(posedge ref_clk or negedge rstn)
    if (!rstn) ref_toggle <= 1'b0;
    else       ref_toggle <= ~ref_toggle;

  always_ff @(posedge ckr or negedge rstn)
    if (!rstn) begin
      toggle_meta <= 1'b0;
      toggle_sync <= 1'b0;
      toggle_last <= 1'b0;
      seen_meta   <= 1'b0;
      seen_sync   <= 1'b0;
      gap         <= '0;
      ref_lost    <= 1'b0;
    end else begin
      toggle_meta <= ref_toggle;
      toggle_sync <= toggle_meta;
      toggle_last <= toggle_sync;
      seen_meta   <= ref_seen;
      seen_sync   <= seen_meta;

      // ring cycles since the last REF edge
      if (toggle_sync != toggle_last)
        gap <= '0;
      else if (gap != 7'(GAP_CYCLES))
        gap <= gap + 7'd1;

      if (gap == 7'(GAP_CYCLES))
        ref_lost <= 1'b1;
      else if (seen_sync)
        ref_lost <= 1'b0;
    end

endmodule
