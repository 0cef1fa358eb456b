// Ring-cycle counter on CKR, gated from the REF domain.
// The REF side clears the counter while the gate is low, opens the gate for a window of REF
// cycles and reads the count two REF cycles after closing it. The gate reaches the CKR domain
// through two flip-flops, so the count window is the REF window shifted by the same synchroniser
// delay at both ends. The count is stable when it is read, and that read is a false path.
module ecpll_band_counter #(
  parameter int WIDTH = 10
) (
  input  logic             ckr,
  input  logic             rstn,
  input  logic             clear,
  input  logic             gate,
  output logic [WIDTH-1:0] count
);

  logic gate_meta, gate_sync;
  logic counter_rstn;

  // clear is a REF-domain register output and only changes while the gate is low
  assign counter_rstn = rstn & ~clear;

  always_ff @(posedge ckr or negedge rstn)
    if (!rstn) begin
      gate_meta <= 1'b0;
      gate_sync <= 1'b0;
    end else begin
      gate_meta <= gate;
      gate_sync <= gate_meta;
    end

  always_ff @(posedge ckr or negedge counter_rstn)
    if (!counter_rstn)
      count <= '0;
    else if (gate_sync && count != {WIDTH{1'b1}})
      count <= count + 1'b1;

endmodule
