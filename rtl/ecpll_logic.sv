// ecpll logic: start-up sequencer, band search, lock detection, duty trim, centring and registers.
// Everything runs on REF except the band counter, the divider release and the REF-loss detector,
// which run on CKR. The sequencer finds the band with PRESET on, releases the loop with the
// divider reset and raises LOCK; CLKEN follows the first LOCK, the trim then runs on the enabled
// clock, and centring keeps VCTRL in its window. A stopped REF drops LOCK and READY through the
// CKR side, since no REF flop can act without REF. A ratio write restarts everything and clears
// the flags; the sequencer's own restarts keep them.
module ecpll_logic (
  input  logic       REF,
  input  logic       RSTN,

  // registers
  input  logic [3:0] REG_ADDR,
  input  logic [7:0] REG_WDATA,
  input  logic       REG_WE,
  output logic [7:0] REG_RDATA,

  output logic       LOCK,
  output logic       LOL,
  output logic       READY,

  // from the analog top
  input  logic       CKR,
  input  logic       PERR,
  input  logic       DHI,
  input  logic       VHI,
  input  logic       VLO,

  // to the analog top
  output logic [4:0] BAND,
  output logic [7:0] CTR,
  output logic [1:0] NSEL,
  output logic [4:0] ICP,
  output logic [5:0] TRIM,
  output logic       PRESET,
  output logic       PRESETB,
  output logic       CHOP,
  output logic       CLKEN,
  output logic       RSTB
);

  logic       ratio_write, restart, lol_clear, auto_restart, restart_any;
  logic       count_clear, count_gate;
  logic [9:0] count;
  logic       ctr_fault, locked_once;
  logic       band_fail, lock_timeout;
  logic       trim_done, trim_fail, trim_fail_flag;
  logic       lock_q, lock_next, lol_q, ready_q, release_ref;
  logic       ref_lost, ref_lost_meta, ref_lost_sync, ref_seen;
  logic       rstn_ref;

  // The CKR side is released from rstn_ref too: its counters hold while the REF side keeps
  // their gates shut, so a release that lands near a ring edge changes no state.
  ecpll_reset_sync reset_sync (.ref_clk(REF), .rstn_in(RSTN), .rstn_out(rstn_ref));

  ecpll_regs regs (
    .ref_clk(REF), .rstn(rstn_ref),
    .reg_addr(REG_ADDR), .reg_wdata(REG_WDATA), .reg_we(REG_WE), .reg_rdata(REG_RDATA),
    .lock(LOCK), .lol(LOL), .ready(READY), .band_fail(band_fail),
    .lock_timeout(lock_timeout), .trim_fail(trim_fail_flag),
    .band(BAND), .ctr(CTR), .trim(TRIM),
    .nsel(NSEL), .icp(ICP), .ratio_write(ratio_write), .restart(restart),
    .lol_clear(lol_clear)
  );

  ecpll_band_counter counter (
    .ckr(CKR), .rstn(rstn_ref), .clear(count_clear), .gate(count_gate), .count(count)
  );

  ecpll_sequencer sequencer (
    .ref_clk(REF), .rstn(rstn_ref), .restart(restart), .nsel(NSEL),
    .count_clear(count_clear), .count_gate(count_gate), .count(count),
    .perr(PERR), .ctr_fault(ctr_fault), .ref_lost(ref_lost_sync), .ratio_write(ratio_write),
    .lol_clear(lol_clear),
    .band(BAND), .preset(PRESET), .div_rstb(release_ref), .lock(lock_q), .lock_next(lock_next),
    .locked_once(locked_once), .auto_restart(auto_restart), .lol(lol_q), .band_fail(band_fail), .lock_timeout(lock_timeout)
  );

  ecpll_div_release div_release (
    .ckr(CKR), .rstn(rstn_ref), .release_ref(release_ref), .nsel(NSEL), .rstb(RSTB)
  );

  ecpll_ref_loss ref_loss (
    .ref_clk(REF), .ckr(CKR), .rstn(rstn_ref), .ref_seen(ref_seen), .ref_lost(ref_lost)
  );

  ecpll_trim trim_search (
    .ref_clk(REF), .rstn(rstn_ref), .restart(restart_any), .clken(CLKEN), .dhi(DHI),
    .trim(TRIM), .chop(CHOP), .done(trim_done), .fail(trim_fail)
  );

  ecpll_centring centring (
    .ref_clk(REF), .rstn(rstn_ref), .restart(restart_any), .enable(locked_once),
    .vhi(VHI), .vlo(VLO), .ctr(CTR), .ctr_fault(ctr_fault)
  );

  // the analog enable is glitch-free, so CLKEN only has to rise at the first LOCK
  assign CLKEN       = locked_once;
  assign PRESETB     = ~PRESET;
  assign restart_any = restart | auto_restart;

  // READY takes LOCK's next value, so it never outlasts LOCK by a cycle
  always_ff @(posedge REF or negedge rstn_ref)
    if (!rstn_ref) ready_q <= 1'b0;
    else           ready_q <= trim_done && !trim_fail && lock_next;

  // TRIM_FAIL is kept over an automatic restart, like the sequencer's flags
  always_ff @(posedge REF or negedge rstn_ref)
    if (!rstn_ref)      trim_fail_flag <= 1'b0;
    else if (restart)   trim_fail_flag <= 1'b0;
    else if (trim_fail) trim_fail_flag <= 1'b1;

  // REF loss seen on the REF side once REF runs again; ref_seen rises on the edge at which
  // lock_q and ready_q fall and lol_q is set
  always_ff @(posedge REF or negedge rstn_ref)
    if (!rstn_ref) begin
      ref_lost_meta <= 1'b0;
      ref_lost_sync <= 1'b0;
      ref_seen      <= 1'b0;
    end else begin
      ref_lost_meta <= ref_lost;
      ref_lost_sync <= ref_lost_meta;
      ref_seen      <= ref_lost_sync;
    end

  // Each output gate joins REF flops and the CKR flop ref_lost. ref_lost rises only after 64
  // ring cycles without a REF edge, when the REF flops are still, and falls only after the REF
  // side has dropped lock_q and ready_q and set lol_q, so no gate input moves against the other.
  // Like the other loss conditions, REF loss sets LOL only from the first LOCK on, because a ring
  // still starved at power-up could alias the REF toggle.
  assign LOCK  = lock_q & ~ref_lost;
  assign READY = ready_q & ~ref_lost;
  assign LOL   = lol_q | (ref_lost & locked_once);

endmodule
