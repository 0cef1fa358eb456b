// Figures of the real-number models, one column per corner (0 tt, 1 ss, 2 ff).
// The sources are given in rnm/README.md. Times are in ns, frequencies in MHz.
package ecpll_corners;

  localparam int TT = 0;
  localparam int SS = 1;
  localparam int FF = 2;

  // ring: span of the 32 bands, ring bench
  function automatic real ring_fmax_mhz(input int corner);   // code 0 at VCTRL 0.50 V
    case (corner)
      SS:      return 592.0;
      FF:      return 913.0;
      default: return 737.0;
    endcase
  endfunction

  function automatic real ring_fmin_mhz(input int corner);   // code 31 at VCTRL 0.20 V
    case (corner)
      SS:      return 157.0;
      FF:      return 262.0;
      default: return 200.0;
    endcase
  endfunction

  // Kvco/f at the 500 MHz lock point, ring bench
  function automatic real ring_kvf(input int corner);
    case (corner)
      SS:      return 0.461;
      FF:      return 0.553;
      default: return 0.526;
    endcase
  endfunction

  // drift with temperature (per C) and supply (per V), linear through band 9's three runs at tt of the first ring
  function automatic real ring_kt(input int corner);
    return 3.34e-4;
  endfunction

  function automatic real ring_kv(input int corner);
    return 3.54;
  endfunction

  // CTR: architecture budget, the DAC is not built
  function automatic real ctr_step(input int corner);         // fraction of f per LSB
    return 0.002;
  endfunction

  function automatic real ctr_tau_ns(input int corner);
    return 5000.0;
  endfunction

  // corner spreads of the ideal passives
  function automatic real rspread(input int corner);
    case (corner)
      SS:      return 1.15;
      FF:      return 0.85;
      default: return 1.0;
    endcase
  endfunction

  function automatic real cspread(input int corner);
    case (corner)
      SS:      return 1.10;
      FF:      return 0.90;
      default: return 1.0;
    endcase
  endfunction

  function automatic real vdd(input int corner);
    case (corner)
      SS:      return 0.665;
      FF:      return 0.735;
      default: return 0.70;
    endcase
  endfunction

  // bias block: VMID
  function automatic real vmid(input int corner);
    case (corner)
      SS:      return 0.333;
      FF:      return 0.354;
      default: return 0.342;
    endcase
  endfunction

  // PFD: shortest UP or DN pulse (PFD bench) and the PERR window (window bench)
  function automatic real pfd_reset_ns(input int corner);
    case (corner)
      SS:      return 0.1075;
      FF:      return 0.0563;
      default: return 0.0763;
    endcase
  endfunction

  function automatic real pfd_window_ns(input int corner);
    case (corner)
      SS:      return 0.183;
      FF:      return 0.192;
      default: return 0.192;
    endcase
  endfunction

  // output buffer: untrimmed CLKOUT duty, output buffer runs
  function automatic real duty_untrimmed(input int corner);
    case (corner)
      SS:      return 0.5899;
      FF:      return 0.4969;
      default: return 0.4997;
    endcase
  endfunction

endpackage
