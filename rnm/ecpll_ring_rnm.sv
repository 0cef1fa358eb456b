// Ring and tap 0 as a real-number model: CKR toggles every half period of a frequency set by
// BAND, VCTRL, the starving current, temperature and supply. The starving current (fixed part and
// CTR DAC) passes one low-pass that starts empty at power-up and is bypassed while PRESET is on.
`timescale 1ns/1fs
module ecpll_ring_rnm (
  input  logic [4:0] band,
  input  logic [7:0] ctr,
  input  logic       preset,
  input  real        vctrl,
  output logic       ckr
);
  import ecpll_corners::*;

  // fitted figures, set by load()
  real period0_ns, period_step_ns, kvf, kt, kv, step_ctr, tau_ctr_ns, tau_bypass_ns;
  real vctrl_mid;

  // bench settings; current scales the starving current ahead of its filter (a late IREF)
  real temp, supply, scale, kick, current;

  // state; bias is the filtered starving current, 1 at CTR 128
  real bias, last_ns, freq_mhz, vctrl_used;

  // 1/f is linear in the bank code, with Kvco/f about VCTRL 0.35 V; fitted to the two ends
  // of the span (code 0 at 0.50 V, code 31 at 0.20 V)
  task automatic load(input int corner);
    kvf            = ring_kvf(corner);
    vctrl_mid      = 0.35;
    period0_ns     = 1.0e3 * (1.0 + kvf * 0.15) / ring_fmax_mhz(corner);
    period_step_ns = (1.0e3 * (1.0 - kvf * 0.15) / ring_fmin_mhz(corner) - period0_ns) / 31.0;
    kt             = ring_kt(corner);
    kv             = ring_kv(corner);
    step_ctr       = ctr_step(corner);
    tau_ctr_ns     = ctr_tau_ns(corner);
    tau_bypass_ns  = bias_bypass_tau_ns(corner);
    temp           = 25.0;
    supply         = 0.70;
    scale          = 1.0;
    kick           = 1.0;
    current        = 1.0;
    bias           = 0.0;
    last_ns        = $realtime;
  endtask

  // the filter state as the CTR code it stands for
  function automatic real ctr_equivalent();
    return 128.0 + (bias - 1.0) / step_ctr;
  endfunction

  // frequency of a band at VCTRL = 0.35 V, CTR at mid-scale, 25 C and 0.70 V
  function automatic real band_mhz(input int code);
    return 1.0e3 / (period0_ns + period_step_ns * code);
  endfunction

  function automatic real frequency_now();
    real now_ns, target;
    now_ns = $realtime;
    target = current * (1.0 + step_ctr * (real'(ctr) - 128.0));
    bias = bias + (target - bias) *
           (1.0 - $exp(-(now_ns - last_ns) / (preset ? tau_bypass_ns : tau_ctr_ns)));
    last_ns = now_ns;

    // the pump holds VCTRL inside its compliance range
    vctrl_used = vctrl < 0.20 ? 0.20 : (vctrl > 0.50 ? 0.50 : vctrl);
    return scale * kick * band_mhz(band) * (1.0 + kvf * (vctrl_used - vctrl_mid)) * bias
           * (1.0 + kt * (temp - 25.0) + kv * (supply - 0.70));
  endfunction

  // a starved ring at power-up is slow, but its half period is capped at 10 ns so that the
  // model looks at the current again soon
  initial begin
    ckr = 1'b0;
    load(TT);
    #1;
    forever begin
      freq_mhz = frequency_now();
      #(freq_mhz > 50.0 ? 500.0 / freq_mhz : 10.0) ckr = ~ckr;
    end
  end

endmodule
