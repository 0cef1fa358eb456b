// Output buffer duty and its detector as a real-number model.
// CLKOUT runs two to three CKC cycles after CLKEN rises, at a duty set by the untrimmed duty and
// TRIM. CLKOUT and its complement are averaged by two RC sections each (the second loads the
// first), and a comparator with an offset decides on each REF rising edge, swapped by CHOP.
// While the clock is gated the filters sit at 0 V and VDD.
`timescale 1ns/1fs
module ecpll_duty_rnm (
  input  logic       ref_clk,
  input  logic       clken,
  input  logic [5:0] trim,
  input  logic       chop,
  output logic       dhi
);
  import ecpll_corners::*;

  real r1, c1, r2, c2, supply, offset_v, duty0, trim_step, enable_ns;
  real true_a, true_b, comp_a, comp_b;
  real true_in, comp_in, last_ns;
  logic running;

  // duty of CLKOUT for the code on TRIM
  real duty;

  task automatic load(input int corner);
    r1        = 100.0e3 * rspread(corner);
    c1        = 20.0e-15 * cspread(corner);
    r2        = 250.0e3 * rspread(corner);
    c2        = 20.0e-15 * cspread(corner);
    supply    = vdd(corner);
    duty0     = duty_untrimmed(corner);
    trim_step = duty_trim_step(corner);
    offset_v  = 0.003;
    enable_ns = 0.5;
    // stopped clock
    true_a    = 0.0;
    true_b    = 0.0;
    comp_a    = supply;
    comp_b    = supply;
    last_ns   = $realtime;
    set_inputs();
  endtask

  function automatic real code_of(input logic [5:0] value);
    return value[5] ? real'(value[4:0]) : -real'(value[4:0]);
  endfunction

  task automatic set_inputs();
    duty = duty0 + trim_step * code_of(trim);
    if (duty > 0.95) duty = 0.95;
    if (duty < 0.05) duty = 0.05;
    true_in = running ? supply * duty : 0.0;
    comp_in = running ? supply * (1.0 - duty) : supply;
  endtask

  // exact solution of the two-section ladder between events: the deviation from the input
  // decays as exp(A t), with A's two real eigenvalues l1 and l2 (Sylvester's formula)
  task automatic advance();
    real span, a11, a12, a21, a22, trace, root, l1, l2, e1, e2, p, q;
    real m11, m12, m21, m22, da, db;
    span = ($realtime - last_ns) * 1.0e-9;
    last_ns = $realtime;
    if (span > 0.0) begin
      a11 = -(1.0 / r1 + 1.0 / r2) / c1;
      a12 = 1.0 / (r2 * c1);
      a21 = 1.0 / (r2 * c2);
      a22 = -1.0 / (r2 * c2);
      trace = a11 + a22;
      root = $sqrt(trace * trace / 4.0 - (a11 * a22 - a12 * a21));
      l1 = trace / 2.0 + root;
      l2 = trace / 2.0 - root;
      e1 = $exp(l1 * span);
      e2 = $exp(l2 * span);
      p = (l1 * e2 - l2 * e1) / (l1 - l2);
      q = (e1 - e2) / (l1 - l2);
      m11 = p + q * a11;
      m12 = q * a12;
      m21 = q * a21;
      m22 = p + q * a22;
      da = true_a - true_in;
      db = true_b - true_in;
      true_a = true_in + m11 * da + m12 * db;
      true_b = true_in + m21 * da + m22 * db;
      da = comp_a - comp_in;
      db = comp_b - comp_in;
      comp_a = comp_in + m11 * da + m12 * db;
      comp_b = comp_in + m21 * da + m22 * db;
    end
  endtask

  function automatic real abs(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  initial begin
    running = 1'b0;
    dhi = 1'b0;
    load(TT);
  end

  always @(clken)
    running <= #(enable_ns) clken;

  always @(running or trim) begin
    advance();
    set_inputs();
  end

  // DHI is valid about 70 ps after the REF rising edge and held for the cycle
  always @(posedge ref_clk) begin
    advance();
    dhi <= #0.07 (chop ? comp_b - true_b : true_b - comp_b) + offset_v > 0.0;
  end

endmodule
