// Phase-frequency detector with its PERR flag as a logic model with real delays.
// UP and DN are reset together after the reset delay. PERR is set for a REF cycle in which UP or
// DN lasted longer than the window, and is retimed on the falling edge of REF. While RSTB is low
// the detector is held in reset, and it takes only edges that come after RSTB has risen.
`timescale 1ns/1fs
module ecpll_pfd_rnm (
  input  logic ref_clk,
  input  logic fb,
  input  logic rstb,
  output logic up,
  output logic dn,
  output logic perr
);
  import ecpll_corners::*;

  real reset_ns, window_ns;
  real up_start, dn_start, ref_edge;
  logic up_long, dn_long;

  // phase of FB against REF at the last reset, for the bench
  real phase_error_ns;

  task automatic load(input int corner);
    reset_ns  = pfd_reset_ns(corner);
    window_ns = pfd_window_ns(corner);
  endtask

  initial begin
    up = 1'b0;
    dn = 1'b0;
    perr = 1'b0;
    up_long = 1'b0;
    dn_long = 1'b0;
    up_start = 0.0;
    dn_start = 0.0;
    phase_error_ns = 0.0;
    load(TT);
  end

  always @(posedge ref_clk)
    if (rstb && !up) begin
      up = 1'b1;
      up_start = $realtime;
    end

  always @(posedge fb)
    if (rstb && !dn) begin
      dn = 1'b1;
      dn_start = $realtime;
    end

  always @(negedge rstb) begin
    up = 1'b0;
    dn = 1'b0;
    up_long = 1'b0;
    dn_long = 1'b0;
  end

  always @(posedge up or posedge dn)
    if (up && dn) begin
      phase_error_ns = dn_start - up_start;
      #(reset_ns);
      if ($realtime - up_start > window_ns) up_long = 1'b1;
      if ($realtime - dn_start > window_ns) dn_long = 1'b1;
      up = 1'b0;
      dn = 1'b0;
    end

  always @(negedge ref_clk) begin
    perr = up_long || dn_long || (up && $realtime - up_start > window_ns)
                              || (dn && $realtime - dn_start > window_ns);
    up_long = 1'b0;
    dn_long = 1'b0;
  end

endmodule
