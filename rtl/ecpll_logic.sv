// ecpll logic: start-up sequencer, band search, lock detection, duty trim, centring and registers.
// Everything runs on REF except the band counter, which counts CKR. The sequencer finds the band
// with PRESET on, releases the loop with the divider reset and raises LOCK; CLKEN follows the
// first LOCK, the trim then runs on the enabled clock, and centring keeps VCTRL in its window.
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

  logic       restart, lol_clear;
  logic       count_clear, count_gate;
  logic [9:0] count;
  logic       ctr_fault, locked_once;
  logic       band_fail, lock_timeout;
  logic       trim_done, trim_fail;

  ecpll_regs regs (
    .ref_clk(REF), .rstn(RSTN),
    .reg_addr(REG_ADDR), .reg_wdata(REG_WDATA), .reg_we(REG_WE), .reg_rdata(REG_RDATA),
    .lock(LOCK), .lol(LOL), .ready(READY), .band_fail(band_fail),
    .lock_timeout(lock_timeout), .trim_fail(trim_fail),
    .band(BAND), .ctr(CTR), .trim(TRIM),
    .nsel(NSEL), .icp(ICP), .restart(restart), .lol_clear(lol_clear)
  );

  ecpll_band_counter counter (
    .ckr(CKR), .rstn(RSTN), .clear(count_clear), .gate(count_gate), .count(count)
  );

  ecpll_sequencer sequencer (
    .ref_clk(REF), .rstn(RSTN), .restart(restart), .nsel(NSEL),
    .count_clear(count_clear), .count_gate(count_gate), .count(count),
    .perr(PERR), .ctr_fault(ctr_fault), .lol_clear(lol_clear),
    .band(BAND), .preset(PRESET), .div_rstb(RSTB), .lock(LOCK), .locked_once(locked_once),
    .lol(LOL), .band_fail(band_fail), .lock_timeout(lock_timeout)
  );

  ecpll_trim trim_search (
    .ref_clk(REF), .rstn(RSTN), .restart(restart), .clken(CLKEN), .dhi(DHI),
    .trim(TRIM), .chop(CHOP), .done(trim_done), .fail(trim_fail)
  );

  ecpll_centring centring (
    .ref_clk(REF), .rstn(RSTN), .restart(restart), .enable(locked_once),
    .vhi(VHI), .vlo(VLO), .ctr(CTR), .ctr_fault(ctr_fault)
  );

  // the analog enable is glitch-free, so CLKEN only has to rise at the first LOCK
  assign CLKEN   = locked_once;
  assign PRESETB = ~PRESET;

  always_ff @(posedge REF or negedge RSTN)
    if (!RSTN) READY <= 1'b0;
    else       READY <= trim_done && !trim_fail && LOCK && !restart;

endmodule
