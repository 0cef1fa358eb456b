// Reset test: every output bit of the logic must be known while RSTN is low and after release.
`timescale 1ns/1fs
module ecpll_reset_tb;

  logic       ref_clk = 1'b0;
  logic       ckr = 1'b0;
  logic       rstn = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic       perr = 1'b0, dhi = 1'b0, vhi = 1'b0, vlo = 1'b0;

  logic [7:0] reg_rdata;
  logic       lock, lol, ready;
  logic [4:0] band, icp;
  logic [7:0] ctr;
  logic [1:0] nsel;
  logic [5:0] trim;
  logic       preset, presetb, chop, clken, rstb;

  ecpll_logic dut (
    .REF(ref_clk), .RSTN(rstn),
    .REG_ADDR(reg_addr), .REG_WDATA(reg_wdata), .REG_WE(reg_we), .REG_RDATA(reg_rdata),
    .LOCK(lock), .LOL(lol), .READY(ready),
    .CKR(ckr), .PERR(perr), .DHI(dhi), .VHI(vhi), .VLO(vlo),
    .BAND(band), .CTR(ctr), .NSEL(nsel), .ICP(icp), .TRIM(trim),
    .PRESET(preset), .PRESETB(presetb), .CHOP(chop), .CLKEN(clken), .RSTB(rstb)
  );

  always #5 ref_clk = ~ref_clk;
  always #1 ckr = ~ckr;

  // every output bit, REG_RDATA at each address
  function automatic int unknown_bits(input logic [63:0] outputs, input int width);
    int count;
    count = 0;
    for (int i = 0; i < width; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) count++;
    return count;
  endfunction

  int unknowns = 0;
  int checks = 0;

  task automatic count_unknowns(input string when);
    int found;
    found = unknown_bits({lock, lol, ready, band, icp, ctr, nsel, trim,
                          preset, presetb, chop, clken, rstb}, 37);
    for (int addr = 0; addr < 16; addr++) begin
      reg_addr = 4'(addr);
      #0.1;
      found += unknown_bits({56'd0, reg_rdata}, 8);
    end
    reg_addr = 4'd0;
    if (found != 0)
      $display("%0d output bits unknown %s", found, when);
    unknowns += found;
    checks++;
  endtask

  initial begin
    repeat (3) @(posedge ref_clk);
    #1 count_unknowns("with RSTN low");
    @(negedge ref_clk);
    rstn = 1'b1;
    repeat (2) @(posedge ref_clk);
    #1 count_unknowns("two REF cycles after release");
    repeat (40) @(posedge ref_clk);
    #1 count_unknowns("forty REF cycles after release");
    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
