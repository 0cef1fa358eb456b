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
    trim_step = 0.0033;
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

  // explicit steps of 20 ps, well under the faster pole (1.3 ns)
  task automatic advance();
    real span, step, da, db;
    span = ($realtime - last_ns) * 1.0e-9;
    last_ns = $realtime;
    while (span > 0.0) begin
      if (abs(true_b - true_in) < 1.0e-7 && abs(true_a - true_in) < 1.0e-7 &&
          abs(comp_b - comp_in) < 1.0e-7 && abs(comp_a - comp_in) < 1.0e-7)
        span = 0.0;
      else begin
        step = span < 20.0e-12 ? span : 20.0e-12;
        da = ((true_in - true_a) / r1 - (true_a - true_b) / r2) / c1;
        db = ((true_a - true_b) / r2) / c2;
        true_a = true_a + da * step;
        true_b = true_b + db * step;
        da = ((comp_in - comp_a) / r1 - (comp_a - comp_b) / r2) / c1;
        db = ((comp_a - comp_b) / r2) / c2;
        comp_a = comp_a + da * step;
        comp_b = comp_b + db * step;
        span = span - step;
      end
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
