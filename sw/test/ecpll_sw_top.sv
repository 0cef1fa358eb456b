// ecpll logic in its loops around the real-number models, with the IP's pins for the driver test.
`timescale 1ns/1fs
module ecpll_sw_top (
  input  logic       REF,
  input  logic       RSTN,
  input  logic [3:0] REG_ADDR,
  input  logic [7:0] REG_WDATA,
  input  logic       REG_WE,
  output logic [7:0] REG_RDATA,
  output logic       LOCK,
  output logic       LOL,
  output logic       READY
);

  logic       ckr, perr, dhi, vhi, vlo;
  logic [4:0] band, icp;
  logic [7:0] ctr;
  logic [1:0] nsel;
  logic [5:0] trim;
  logic       preset, presetb, chop, clken, rstb;
  logic       up, dn, fb;
  real        vctrl;

  ecpll_logic dut (
    .REF(REF), .RSTN(RSTN),
    .REG_ADDR(REG_ADDR), .REG_WDATA(REG_WDATA), .REG_WE(REG_WE), .REG_RDATA(REG_RDATA),
    .LOCK(LOCK), .LOL(LOL), .READY(READY),
    .CKR(ckr), .PERR(perr), .DHI(dhi), .VHI(vhi), .VLO(vlo),
    .BAND(band), .CTR(ctr), .NSEL(nsel), .ICP(icp), .TRIM(trim),
    .PRESET(preset), .PRESETB(presetb), .CHOP(chop), .CLKEN(clken), .RSTB(rstb)
  );

  ecpll_ring_rnm        ring     (.band(band), .ctr(ctr), .preset(preset), .vctrl(vctrl), .ckr(ckr));
  ecpll_divider_rnm     divider  (.ck(ckr), .rstb(rstb), .nsel(nsel), .fb(fb));
  ecpll_pfd_rnm         pfd      (.ref_clk(REF), .fb(fb), .rstb(rstb), .up(up), .dn(dn), .perr(perr));
  ecpll_pump_filter_rnm pump     (.up(up), .dn(dn), .preset(preset), .icp(icp), .vctrl(vctrl));
  ecpll_vwin_rnm        vwin     (.ref_clk(REF), .vctrl(vctrl), .vhi(vhi), .vlo(vlo));
  ecpll_duty_rnm        detector (.ref_clk(REF), .clken(clken), .trim(trim), .chop(chop), .dhi(dhi));

  // bench settings from the harness
  export "DPI-C" task bench_load;
  export "DPI-C" function bench_ring_scale;
  export "DPI-C" function bench_ring_kick;
  export "DPI-C" function bench_ring_current;
  export "DPI-C" function bench_vctrl;
  export "DPI-C" function bench_ring_mhz;
  export "DPI-C" function bench_trim_code;

  // every model from power-up at one corner (0 tt, 1 ss, 2 ff)
  task automatic bench_load(input int corner);
    ring.load(corner);
    pump.load(corner);
    pfd.load(corner);
    detector.load(corner);
    vwin.load(corner);
  endtask

  function automatic void bench_ring_scale(input real value);
    ring.scale = value;
  endfunction

  function automatic void bench_ring_kick(input real value);
    ring.kick = value;
  endfunction

  // starving current ahead of the ring's bias filter, 1 when IREF is valid
  function automatic void bench_ring_current(input real value);
    ring.current = value;
  endfunction

  function automatic real bench_vctrl();
    return vctrl;
  endfunction

  function automatic real bench_ring_mhz();
    return ring.freq_mhz;
  endfunction

  // the code on the TRIM pins as the duty model applies it
  function automatic int bench_trim_code();
    return $rtoi(detector.code_of(trim));
  endfunction

endmodule
