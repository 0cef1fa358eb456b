// Figures of the real-number models, one column per corner (0 tt, 1 ss, 2 ff).
// The sources are given in rnm/README.md. Times are in ns, frequencies in MHz.
package ecpll_corners;

  localparam int TT = 0;
  localparam int SS = 1;
  localparam int FF = 2;

  // ring: span of the 32 bands, ring bench
  function automatic real ring_fmax_mhz(input int corner);   // code 0 at VCTRL 0.50 V
    case (corner)
      SS:      return 581.5;
      FF:      return 940.7;
      default: return 744.5;
    endcase
  endfunction

  function automatic real ring_fmin_mhz(input int corner);   // code 31 at VCTRL 0.20 V
    case (corner)
      SS:      return 154.9;
      FF:      return 270.0;
      default: return 202.5;
    endcase
  endfunction

  // Kvco/f at the 500 MHz lock point, ring bench
  function automatic real ring_kvf(input int corner);
    case (corner)
      SS:      return 0.433;
      FF:      return 0.548;
      default: return 0.529;
    endcase
  endfunction

  // drift with temperature (per C) and supply (per V), linear through the ring bench's runs at tt
  // of the three picked bands at VMID at -40 C and 0.735 V, 25 C and 0.70 V, 125 C and 0.665 V
  function automatic real ring_kt(input int corner);
    return 1.94e-4;
  endfunction

  function automatic real ring_kv(input int corner);
    return 0.897;
  endfunction

  // CTR: mean step of the built DAC over its range at VMID, ring bench (schematic)
  function automatic real ctr_step(input int corner);         // fraction of f per LSB
    case (corner)
      SS:      return 0.00134;
      FF:      return 0.00157;
      default: return 0.00151;
    endcase
  endfunction

  // each CTR line's low-pass, 3.3 Mohm and 2 pF scaled by the passive spreads
  function automatic real ctr_tau_ns(input int corner);
    return 6600.0 * rspread(corner) * cspread(corner);
  endfunction

  // the same filter with its bypass switches on while PRESET is on; an assumed figure until the
  // bias bench gives the settling with the bypass (5.3 tau to 0.5 % is 0.16 us at tt)
  function automatic real bias_bypass_tau_ns(input int corner);
    return 30.0 * rspread(corner) * cspread(corner);
  endfunction

  // window comparator thresholds, vwin bench (schematic, nominal devices)
  function automatic real vwin_low_v(input int corner);
    case (corner)
      SS:      return 0.2662;
      FF:      return 0.2942;
      default: return 0.2802;
    endcase
  endfunction

  function automatic real vwin_high_v(input int corner);
    case (corner)
      SS:      return 0.3988;
      FF:      return 0.4412;
      default: return 0.4202;
    endcase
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

  // output buffer: untrimmed CLKOUT duty at code 0 with CKC from the combiner, schematic runs of
  // the rebuilt corrector (design/outbuf_trim.py --source comb --codes=-1:1 --tstop 4n --periods 9,
  // output buffer notes of 2be6dc8)
  function automatic real duty_untrimmed(input int corner);
    case (corner)
      SS:      return 0.5081;
      FF:      return 0.4933;
      default: return 0.4992;
    endcase
  endfunction

  // trim step, the mean over codes -31 to +31 of the same notes' trim tables
  // (design/outbuf_trim.py --tstop 2n, wire 1, CKC from the bench driver)
  function automatic real duty_trim_step(input int corner);
    case (corner)
      SS:      return 0.00358;
      FF:      return 0.00357;
      default: return 0.00348;
    endcase
  endfunction

endpackage
