// Background centring of VCTRL through CTR, on REF.
// Once the loop has locked, CTR is stepped by one LSB when VHI (up) or VLO (down) has held for
// 64 REF cycles, and steps are at least 128 REF cycles apart, because the ring sees CTR through a
// 5 us low-pass. A step that is due with CTR already at that end raises ctr_fault for LOL, and
// ctr_fault stays up until VCTRL is back inside the window, so it sets LOL once and again after
// a clear while it lasts, and never touches LOCK.
module ecpll_centring #(
  parameter int HOLD_CYCLES    = 64,
  parameter int SPACING_CYCLES = 128
) (
  input  logic       ref_clk,
  input  logic       rstn,
  input  logic       restart,
  input  logic       enable,
  input  logic       vhi,
  input  logic       vlo,
  output logic [7:0] ctr,
  output logic       ctr_fault
);

  localparam logic [7:0] CTR_MID = 8'd128;

  logic       vhi_q, vlo_q, up, down, held_up;
  logic [6:0] hold;
  logic [7:0] spacing;
  logic       step_due;

  assign up       = vhi_q && !vlo_q;
  assign down     = vlo_q && !vhi_q;
  assign step_due = (up || down) && hold == 7'(HOLD_CYCLES) && spacing == 8'(SPACING_CYCLES);

  always_ff @(posedge ref_clk or negedge rstn)
    if (!rstn) begin
      vhi_q <= 1'b0;
      vlo_q <= 1'b0;
    end else begin
      vhi_q <= vhi;
      vlo_q <= vlo;
    end

  always_ff @(posedge ref_clk or negedge rstn)
    if (!rstn) begin
      ctr       <= CTR_MID;
      hold      <= '0;
      held_up   <= 1'b0;
      spacing   <= 8'(SPACING_CYCLES);
      ctr_fault <= 1'b0;
    end else if (restart || !enable) begin
      ctr       <= restart ? CTR_MID : ctr;
      hold      <= '0;
      held_up   <= 1'b0;
      spacing   <= 8'(SPACING_CYCLES);
      ctr_fault <= 1'b0;
    end else begin

      // how long VCTRL has stayed out on one side
      if (!(up || down) || up != held_up) begin
        hold      <= {6'd0, up || down};
        held_up   <= up;
        ctr_fault <= 1'b0;
      end else if (hold != 7'(HOLD_CYCLES))
        hold <= hold + 7'd1;

      if (spacing != 8'(SPACING_CYCLES))
        spacing <= spacing + 8'd1;

      if (step_due) begin
        spacing <= '0;
        if (up && ctr != 8'd255)
          ctr <= ctr + 8'd1;
        else if (down && ctr != 8'd0)
          ctr <= ctr - 8'd1;
        else
          ctr_fault <= 1'b1;
      end
    end

endmodule
