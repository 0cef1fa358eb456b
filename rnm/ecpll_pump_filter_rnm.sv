// Charge pump and loop filter as a real-number model, solved exactly between events.
// The filter is R in series with C1, and C2, from VCTRL to ground. PRESET ties VCTRL and C1 to
// VMID, as the pump's transmission gates do.
`timescale 1ns/1fs
module ecpll_pump_filter_rnm (
  input  logic       up,
  input  logic       dn,
  input  logic       preset,
  input  logic [4:0] icp,
  output real        vctrl
);
  import ecpll_corners::*;

  real r_ohm, c1_f, c2_f, icp_unit_a, gain, vmid_v, supply;
  real v1, v2, last_ns, current_a;

  // IREF follows 1/rspread, so Icp*R does not move with the resistor spread
  task automatic load(input int corner);
    r_ohm      = 11.0e3 * rspread(corner);
    c1_f       = 42.0e-12 * cspread(corner);
    c2_f       = 1.3e-12 * cspread(corner);
    icp_unit_a = 2.5e-6 / rspread(corner);
    gain       = 1.0;
    vmid_v     = vmid(corner);
    supply     = vdd(corner);
    v1         = vmid_v;
    v2         = vmid_v;
    vctrl      = vmid_v;
    current_a  = 0.0;
    last_ns    = $realtime;
  endtask

  task automatic advance();
    real dt, tau, total, diff, diff_end;
    dt = ($realtime - last_ns) * 1.0e-9;
    last_ns = $realtime;
    if (preset) begin
      v1 = vmid_v;
      v2 = vmid_v;
    end else if (dt > 0.0) begin
      // charge on C1 + C2 grows with the pump current, and the voltage across R relaxes
      tau      = r_ohm * c1_f * c2_f / (c1_f + c2_f);
      total    = c1_f * v1 + c2_f * v2 + current_a * dt;
      diff_end = current_a * r_ohm * c1_f / (c1_f + c2_f);
      diff     = diff_end + (v2 - v1 - diff_end) * $exp(-dt / tau);
      v2       = (total + c1_f * diff) / (c1_f + c2_f);
      v1       = v2 - diff;
      if (v2 > supply) v2 = supply;
      if (v2 < 0.0)    v2 = 0.0;
    end
    vctrl = v2;
  endtask

  always @(up or dn or preset or icp) begin
    advance();
    current_a = gain * icp_unit_a * real'(icp) * (real'(up) - real'(dn));
  end

  // keep VCTRL current for the ring between pump events; the ring reads it once a half period,
  // and between events VCTRL only relaxes with a 14 ns time constant
  initial begin
    load(TT);
    forever #1 advance();
  end

endmodule
