// Self-checking testbench of the ecpll logic in its loops around the real-number models.
`timescale 1ns/1fs
module ecpll_tb;
  import ecpll_corners::*;

  // logic pins
  logic       ref_clk = 1'b0;
  logic       rstn = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic       lock, lol, ready;
  logic       ckr, perr, dhi, vhi, vlo;
  logic [4:0] band, icp;
  logic [7:0] ctr;
  logic [1:0] nsel;
  logic [5:0] trim;
  logic       preset, presetb, chop, clken, rstb;

  // analog nets
  logic up, dn, fb;
  real  vctrl;

  // REF as the logic and the models see it; ref_extra adds an edge of its own (design review P4)
  logic ref_pin;
  logic ref_extra = 1'b0;
  assign ref_pin = ref_clk | ref_extra;

  ecpll_logic dut (
    .REF(ref_pin), .RSTN(rstn),
    .REG_ADDR(reg_addr), .REG_WDATA(reg_wdata), .REG_WE(reg_we), .REG_RDATA(reg_rdata),
    .LOCK(lock), .LOL(lol), .READY(ready),
    .CKR(ckr), .PERR(perr), .DHI(dhi), .VHI(vhi), .VLO(vlo),
    .BAND(band), .CTR(ctr), .NSEL(nsel), .ICP(icp), .TRIM(trim),
    .PRESET(preset), .PRESETB(presetb), .CHOP(chop), .CLKEN(clken), .RSTB(rstb)
  );

  ecpll_ring_rnm        ring     (.band(band), .ctr(ctr), .preset(preset), .vctrl(vctrl), .ckr(ckr));
  ecpll_divider_rnm     divider  (.ck(ckr), .rstb(rstb), .nsel(nsel), .fb(fb));
  ecpll_pfd_rnm         pfd      (.ref_clk(ref_pin), .fb(fb), .rstb(rstb), .up(up), .dn(dn), .perr(perr));
  ecpll_pump_filter_rnm pump     (.up(up), .dn(dn), .preset(preset), .icp(icp), .vctrl(vctrl));
  ecpll_vwin_rnm        vwin     (.ref_clk(ref_pin), .vctrl(vctrl), .vhi(vhi), .vlo(vlo));
  ecpll_duty_rnm        detector (.ref_clk(ref_pin), .clken(clken), .trim(trim), .chop(chop), .dhi(dhi));

  // REF stops low while ref_run is clear, and restarts on its own 5 ns grid
  bit ref_run = 1'b1;
  always #5 ref_clk = ref_run ? ~ref_clk : 1'b0;

  // bookkeeping
  int    failures = 0;
  int    cases = 0;
  string case_name = "none";
  int    case_failures;
  real   case_start;

  // a case that is known to miss is kept and printed, and its misses are counted apart
  int    listed_misses = 0;
  bit    listed_miss;

  task automatic check(input bit condition, input string what);
    if (!condition && listed_miss) begin
      listed_misses++;
      case_failures++;
      $display("  MISS %s: %s (t = %0.3f us)", case_name, what, $realtime / 1000.0);
    end else if (!condition) begin
      failures++;
      case_failures++;
      $display("  FAIL %s: %s (t = %0.3f us)", case_name, what, $realtime / 1000.0);
    end
  endtask

  task automatic list_as_miss(input string reason);
    listed_miss = 1;
    $display("  listed miss: %s", reason);
  endtask

  // no trim step while CLKEN is low (design review R1), watched in every case
  logic [5:0] trim_before = 6'd32;
  logic       clken_before = 1'b0;
  int         gated_trim_steps = 0;

  always @(posedge ref_clk) begin
    #1;
    if (trim !== trim_before && !clken_before) begin
      gated_trim_steps++;
      failures++;
      $display("  FAIL %s: TRIM moved from %b to %b with CLKEN low", case_name, trim_before, trim);
    end
    trim_before  = trim;
    clken_before = clken;
  end

  // what a case watches after LOCK
  bit  watch = 0;
  int  perr_after_lock, lock_drops, ready_drops, lol_rises, ctr_steps;
  real worst_phase_ns;
  logic lock_before, lol_before, ready_before;
  logic [7:0] ctr_before;

  // kept in every case: LOL rises, and PERR cycles and bad count windows before the first LOCK
  int  case_lol_rises, acquiring_perr, acquiring_bad_windows;

  always @(posedge ref_clk) begin
    #2;
    if (watch) begin
      if (perr) perr_after_lock++;
      if (lock_before && !lock) lock_drops++;
      if (ready_before && !ready) ready_drops++;
      if (!lol_before && lol) lol_rises++;
      if (ctr !== ctr_before) ctr_steps++;
      if (pfd.phase_error_ns > worst_phase_ns) worst_phase_ns = pfd.phase_error_ns;
      if (-pfd.phase_error_ns > worst_phase_ns) worst_phase_ns = -pfd.phase_error_ns;
    end
    if (!lol_before && lol) case_lol_rises++;
    if (dut.sequencer.state == 3'd3 && !dut.sequencer.locked_once) begin
      if (perr) acquiring_perr++;
      if (dut.sequencer.window_bad) acquiring_bad_windows++;
    end

    // acquisition never sets LOL; only the lock timer may before the first LOCK (design review N3)
    if (rstn && lol === 1'b1 && lol_before === 1'b0 && !dut.sequencer.locked_once &&
        !dut.lock_timeout) begin
      failures++;
      case_failures++;
      $display("  FAIL %s: LOL set before the first LOCK without LOCK_TIMEOUT (t = %0.3f us)",
               case_name, $realtime / 1000.0);
    end
    lock_before  = lock;
    lol_before   = lol;
    ready_before = ready;
    ctr_before   = ctr;
  end

  task automatic start_watch();
    perr_after_lock = 0;
    lock_drops = 0;
    ready_drops = 0;
    lol_rises = 0;
    ctr_steps = 0;
    worst_phase_ns = 0.0;
    watch = 1;
  endtask

  // the detector is held while RSTB is low (design review M6), watched in every case
  always @(posedge up or posedge dn)
    if (rstb !== 1'b1) begin
      failures++;
      case_failures++;
      $display("  FAIL %s: UP or DN rose with RSTB low (t = %0.3f us)", case_name, $realtime / 1000.0);
    end

  // FB's first edge after each release against the next REF edge, checked in every case: it
  // must come within one ring period after that edge, with 0.7 ns of slack for the ring's
  // frequency error at release (up to 5.5 % of the 10 ns)
  real release_ns, release_error_ns, release_period_ns;
  bit  release_pending = 1'b0;
  int  releases = 0;

  always @(preset)
    if (preset === 1'b0 && rstn === 1'b1) begin
      release_ns = $realtime;
      release_pending = 1'b1;
    end else
      release_pending = 1'b0;

  always @(posedge fb)
    if (release_pending) begin
      release_pending = 1'b0;
      releases++;
      release_period_ns = 1000.0 / ring.freq_mhz;
      release_error_ns = $realtime - (release_ns + 10.0);
      if (release_error_ns < -0.7 || release_error_ns > release_period_ns + 0.7) begin
        failures++;
        case_failures++;
        $display("  FAIL %s: first FB edge %0.2f ns from the next REF edge, ring period %0.2f ns (t = %0.3f us)",
                 case_name, release_error_ns, release_period_ns, $realtime / 1000.0);
      end
    end

  // NSEL may change only with RSTB, LOCK and CLKEN low, so the divider never runs at a new ratio
  // with the loop released, and READY is never high with LOCK low (design review P5); watched in
  // every case
  logic [1:0] running_nsel = 2'd2;
  int         nsel_breaches = 0, ready_breaches = 0;

  always @(posedge rstb) running_nsel = nsel;

  always @(nsel) begin
    #0.001;
    if (rstn === 1'b1 && (rstb !== 1'b0 || lock !== 1'b0 || clken !== 1'b0)) begin
      nsel_breaches++;
      check(1'b0, $sformatf("NSEL changed to %0d with RSTB %b, LOCK %b, CLKEN %b",
                            nsel, rstb, lock, clken));
    end
  end

  // a mismatch is reported when it begins, not at every edge it lasts
  bit nsel_mismatch = 1'b0;

  always @(posedge ref_clk) begin
    #1;
    if ((rstb === 1'b1 || lock === 1'b1 || clken === 1'b1) && nsel !== running_nsel) begin
      if (!nsel_mismatch) begin
        nsel_breaches++;
        check(1'b0, $sformatf("NSEL %0d while the divider runs at %0d", nsel, running_nsel));
      end
      nsel_mismatch = 1'b1;
    end else
      nsel_mismatch = 1'b0;
  end

  always @(ready or lock) begin
    #0.001;
    if (ready === 1'b1 && lock !== 1'b1) begin
      ready_breaches++;
      check(1'b0, "READY high with LOCK low");
    end
  end

  // band at which a search ended in BAND_FAIL, and the sequencer's own restarts
  logic [4:0] fail_band;
  int         auto_restarts = 0;

  always @(posedge ref_clk) begin
    #1;
    if (dut.sequencer.state == 3'd4) fail_band = band;
    if (dut.auto_restart === 1'b1) auto_restarts++;
  end

  // the ring's largest frequency excursion while slip_watch is set
  bit  slip_watch = 0;
  real ring_high_mhz, ring_low_mhz;

  always @(posedge ckr)
    if (slip_watch) begin
      if (ring.freq_mhz > ring_high_mhz) ring_high_mhz = ring.freq_mhz;
      if (ring.freq_mhz < ring_low_mhz) ring_low_mhz = ring.freq_mhz;
    end

  // every change of LOCK, READY and LOL, zero-width glitches included
  int lock_edges = 0, ready_edges = 0, lol_edges = 0;
  always @(lock)  lock_edges++;
  always @(ready) ready_edges++;
  always @(lol)   lol_edges++;

  // register access between REF edges
  task automatic write_reg(input logic [3:0] addr, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge ref_clk);
    reg_we    = 1'b0;
    reg_addr  = 4'd0;

    // the write takes effect through registered restart and clear strobes
    @(posedge ref_clk);
    #1;
  endtask

  task automatic read_reg(input logic [3:0] addr, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = addr;
    #1 data = reg_rdata;
    reg_addr = 4'd0;
  endtask

  // models and logic from reset at one corner
  task automatic start_case(input string name, input int corner);
    case_name = name;
    case_failures = 0;
    listed_miss = 0;
    cases++;
    watch = 0;
    ref_run = 1'b1;
    rstn = 1'b0;
    ring.load(corner);
    pump.load(corner);
    pfd.load(corner);
    detector.load(corner);
    vwin.load(corner);
    repeat (3) @(posedge ref_clk);
    @(negedge ref_clk);
    rstn = 1'b1;
    case_start = $realtime;
    case_lol_rises = 0;
    acquiring_perr = 0;
    acquiring_bad_windows = 0;
    auto_restarts = 0;
    fail_band = 5'bx;
    $display("case %s", name);

    // the reset synchroniser releases the logic on the second REF edge
    repeat (2) @(posedge ref_clk);
    @(negedge ref_clk);
  endtask

  // a case that goes on from the state the previous case left
  task automatic continue_case(input string name);
    case_name = name;
    case_failures = 0;
    listed_miss = 0;
    cases++;
    $display("case %s", name);
  endtask

  // from a restart to the release: PRESET on, RSTB low and CTR at its reset code at every REF
  // edge, and the ring's bias within 0.5 % of its final value when the search starts
  task automatic watch_search(input real from_ns);
    bit  searching;
    real bias_error;
    searching = 0;
    while (dut.sequencer.state <= 3'd2 && ($realtime - from_ns) < 5000.0) begin
      @(posedge ref_clk);
      #1;
      if (dut.sequencer.state > 3'd2) break;
      check(preset === 1'b1 && rstb === 1'b0 && ctr == 8'd128,
            $sformatf("PRESET %b, RSTB %b, CTR %0d before the release", preset, rstb, ctr));
      if (!searching && dut.sequencer.state == 3'd1) begin
        searching = 1;
        bias_error = ring.bias - 1.0;
        if (bias_error < 0.0) bias_error = -bias_error;
        $display("  search starts %0.2f us after the restart, ring bias %0.4f of its final value",
                 ($realtime - from_ns) / 1000.0, ring.bias);
        check(bias_error <= 0.005, "ring bias not within 0.5 % when the search starts");
      end
    end
    check(searching, "the band search did not run");
  endtask

  task automatic end_case();
    watch = 0;
    $display("  %s: %0d failed checks", case_name, case_failures);
  endtask

  task automatic wait_ns(input real span);
    #(span);
  endtask

  // LOCK within a limit from a start time; returns the time taken in us, or -1
  task automatic wait_lock(input real from_ns, input real limit_us, output real taken_us);
    taken_us = -1.0;
    while (($realtime - from_ns) < limit_us * 1000.0) begin
      @(posedge ref_clk);
      if (lock) begin
        taken_us = ($realtime - from_ns) / 1000.0;
        break;
      end
    end
  endtask

  task automatic wait_ready(input real limit_us, output real taken_us);
    real from_ns;
    from_ns = $realtime;
    taken_us = -1.0;
    while (($realtime - from_ns) < limit_us * 1000.0) begin
      @(posedge ref_clk);
      if (ready || (dut.trim_search.done && dut.trim_search.fail)) begin
        taken_us = ($realtime - from_ns) / 1000.0;
        break;
      end
    end
  endtask

  // the band search is right when the band at VMID is within the reach of the target:
  // half the local step plus two counts of the 32-cycle window
  function automatic real band_vmid_mhz(input int code);
    return ring.scale * ring.band_mhz(code) * (1.0 + ring.kvf * (vmid_now() - ring.vctrl_mid))
           * (1.0 + ring.kt * (ring.temp - 25.0) + ring.kv * (ring.supply - 0.70));
  endfunction

  function automatic real vmid_now();
    return pump.vmid_v;
  endfunction

  function automatic int nearest_band(input real target_mhz);
    int best;
    real error, best_error;
    best = 0;
    best_error = 1.0e9;
    for (int code = 0; code < 32; code++) begin
      error = band_vmid_mhz(code) > target_mhz ? band_vmid_mhz(code) - target_mhz
                                                : target_mhz - band_vmid_mhz(code);
      if (error < best_error) begin
        best = code;
        best_error = error;
      end
    end
    return best;
  endfunction

  task automatic check_band(input int ratio);
    real target, found, error, step, allowed;
    int  code;
    target = 100.0 * ratio;
    code = band;
    found = band_vmid_mhz(code);
    error = found > target ? found - target : target - found;
    step = code < 31 ? band_vmid_mhz(code) - band_vmid_mhz(code + 1)
                     : band_vmid_mhz(30) - band_vmid_mhz(31);
    allowed = step / 2.0 + 2.0 * target / (32.0 * ratio);
    $display("  band %0d at VMID %0.1f MHz for %0.0f MHz, nearest %0d, error %0.2f %% (allowed %0.2f %%)",
             code, found, target, nearest_band(target), 100.0 * error / target,
             100.0 * allowed / target);
    check(error <= allowed, $sformatf("band %0d is %0.2f MHz from the target", code, error));
  endtask

  // duty of CLKOUT after the trim against the best code of the model
  task automatic check_trim_result();
    real best, reached;
    best = 1.0;
    for (int code = -31; code <= 31; code++) begin
      reached = detector.duty0 + detector.trim_step * code - 0.5;
      if (reached < 0.0) reached = -reached;
      if (reached < best) best = reached;
    end
    reached = detector.duty - 0.5;
    if (reached < 0.0) reached = -reached;
    $display("  TRIM %b, duty %0.2f %%, best code gives %0.2f %% off 50 %%",
             trim, 100.0 * detector.duty, 100.0 * best);
    check(reached <= best + detector.trim_step + 1.0e-9,
          $sformatf("trimmed duty %0.2f %% is more than a step worse than the best code",
                    100.0 * detector.duty));
  endtask

  // a normal start-up at one ratio: band, lock time, clock enable, trim, and lock held
  task automatic lock_and_trim(input int ratio, input real from_ns, output real lock_us);
    real ready_us;
    wait_lock(from_ns, 8.0, lock_us);
    $display("  LOCK after %0.2f us, VCTRL %0.3f V", lock_us, vctrl);
    check(lock_us > 0.0, "LOCK did not rise within 8 us");
    check(lock_us > 0.0 && lock_us <= 5.0, $sformatf("LOCK after %0.2f us, over 5 us", lock_us));
    check(nsel == ratio - 3, "NSEL does not match the ratio");
    if (lock_us > 0.0) begin
      check_band(ratio);
      #2;
      check(clken === 1'b1, "CLKEN is not high at LOCK");
      start_watch();
      wait_ready(8.0, ready_us);
      $display("  trim done %0.2f us after LOCK", ready_us);
      check(ready_us > 0.0 && ready_us <= 6.0, "trim not done within 6 us after LOCK");
    end
  endtask

  // ring scale that puts the target between two bands at VMID, at their geometric mean
  function automatic real scale_between(input int code, input real target_mhz);
    return target_mhz / $sqrt(ring.band_mhz(code) * ring.band_mhz(code + 1)
                              * (1.0 + ring.kvf * (vmid_now() - ring.vctrl_mid))
                              * (1.0 + ring.kvf * (vmid_now() - ring.vctrl_mid)));
  endfunction

  // the band whose frequency at VMID is just above the target
  function automatic int band_above(input real target_mhz);
    int found;
    found = 0;
    for (int code = 0; code < 32; code++)
      if (ring.scale * ring.band_mhz(code) > target_mhz) found = code;
    return found;
  endfunction

  // cases
  real lock_us, ready_us, from_ns, t_write;
  logic [7:0] value, snapshot [0:7];
  int   code;

  initial begin
    #0.5;

    // start-up at each ratio; N = 5 is the reset ratio
    for (int ratio = 3; ratio <= 5; ratio++) begin
      start_case($sformatf("startup_n%0d", ratio), TT);
      from_ns = $realtime;
      if (ratio != 5) begin
        write_reg(4'h0, 8'(ratio - 3));
      end
      lock_and_trim(ratio, from_ns, lock_us);
      check(ready === 1'b1, "READY is not high after the trim");
      check_trim_result();
      wait_ns(3000.0);
      check(lock_drops == 0 && lol_rises == 0 && lol === 1'b0, "lock lost after the trim");
      $display("  worst phase error after LOCK %0.1f ps, PERR cycles %0d", 1000.0 * worst_phase_ns,
               perr_after_lock);
      end_case();
    end

    // start-up at the slow and fast corners of the ring, pump, PFD and detector; a target
    // further from every band than the reach must end in BAND_FAIL instead
    for (int k = 0; k < 6; k++) begin
      int corner, ratio;
      real nearest_error;
      corner = k < 3 ? SS : FF;
      ratio = 3 + k % 3;
      start_case($sformatf("startup_%s_n%0d", corner == SS ? "ss" : "ff", ratio), corner);
      code = nearest_band(100.0 * ratio);
      nearest_error = band_vmid_mhz(code) / (100.0 * ratio) - 1.0;
      if (nearest_error < 0.0) nearest_error = -nearest_error;
      from_ns = $realtime;
      if (ratio != 5) begin
        write_reg(4'h0, 8'(ratio - 3));
      end
      if (nearest_error <= 14.0 / 256.0) begin
        lock_and_trim(ratio, from_ns, lock_us);
        check(ready === 1'b1 || dut.trim_search.fail === 1'b1, "trim did not finish");
      end else begin
        $display("  nearest band %0d is %0.1f %% from %0d MHz, beyond the reach",
                 code, 100.0 * nearest_error, 100 * ratio);
        wait_ns(4000.0);
        check(dut.band_fail === 1'b1 && lock === 1'b0, "BAND_FAIL not set");
      end
      end_case();
    end

    // target below the lowest band: BAND_FAIL, no LOCK, and a ratio write clears the timers
    start_case("below_lowest_band", TT);
    write_reg(4'h0, 8'd0);
    ring.scale = 1.6;
    wait_ns(4000.0);
    check(dut.band_fail === 1'b1, "BAND_FAIL not set for a target below the lowest band");
    check(fail_band == 5'd31, $sformatf("search ended on band %0d, expected the slowest (31)", fail_band));
    check(preset === 1'b1 && clken === 1'b0, "loop released or clock enabled after BAND_FAIL");
    t_write = $realtime;
    write_reg(4'h0, 8'd0);
    check(dut.band_fail === 1'b0, "BAND_FAIL not cleared by the ratio write");
    wait_ns(case_start + 8200.0 - $realtime);
    check(dut.lock_timeout === 1'b0, "LOCK_TIMEOUT counted from reset, not from the ratio write");
    wait_ns(t_write + 8200.0 - $realtime);
    check(dut.lock_timeout === 1'b1 && lol === 1'b1, "LOCK_TIMEOUT and LOL not set 8 us after the write");
    check(dut.band_fail === 1'b1, "BAND_FAIL not set again");
    read_reg(4'h4, value);
    check(value[0] == 1'b0 && value[1] && value[3] && value[4],
          $sformatf("status reads %b", value));
    check(lock === 1'b0 && clken === 1'b0, "LOCK or CLKEN rose");
    end_case();

    // target above the highest band
    start_case("above_highest_band", TT);
    ring.scale = 0.5;
    wait_ns(8200.0);
    check(dut.band_fail === 1'b1, "BAND_FAIL not set for a target above the highest band");
    check(fail_band == 5'd0, $sformatf("search ended on band %0d, expected the fastest (0)", fail_band));
    check(lock === 1'b0 && clken === 1'b0, "LOCK or CLKEN rose");
    check(dut.lock_timeout === 1'b1 && lol === 1'b1, "LOCK_TIMEOUT and LOL not set at 8 us");
    end_case();

    // target half way across the largest band step inside 300 to 500 MHz (design review R2),
    // at the low end of the loop gain (design review R5)
    for (int ratio = 3; ratio <= 5; ratio += 2) begin
      start_case($sformatf("band_edge_n%0d", ratio), TT);
      pump.gain = 0.8;
      code = band_above(100.0 * ratio);
      ring.scale = scale_between(code, 100.0 * ratio);
      $display("  target %0d MHz between bands %0d and %0d at VMID (%0.1f and %0.1f MHz)",
               100 * ratio, code, code + 1, band_vmid_mhz(code), band_vmid_mhz(code + 1));
      from_ns = $realtime;
      if (ratio != 5) begin
        write_reg(4'h0, 8'(ratio - 3));
      end
      lock_and_trim(ratio, from_ns, lock_us);
      check(band == code || band == code + 1, "band is neither of the two around the target");
      wait_ns(3000.0);
      check(lock_drops == 0 && lol === 1'b0, "lock lost");
      end_case();
    end

    // the same at the slow corner, N = 5, where the band step is largest against the reach
    start_case("band_edge_ss_n5", SS);
    pump.gain = 0.8;
    code = band_above(500.0);
    ring.scale = scale_between(code, 500.0);
    $display("  target 500 MHz between bands %0d and %0d at VMID (%0.1f and %0.1f MHz)",
             code, code + 1, band_vmid_mhz(code), band_vmid_mhz(code + 1));
    lock_and_trim(5, case_start, lock_us);
    check(band == code || band == code + 1, "band is neither of the two around the target");
    end_case();

    // a trim that cannot succeed (design review V2): CLKOUT 13 % above the model's untrimmed duty,
    // beyond the corrector's reach of 31 steps, as a broken corrector leg or a combiner far out of
    // balance would give
    start_case("trim_fail", TT);
    detector.duty0 = detector.duty0 + 0.13;
    $display("  untrimmed duty %0.2f %%, reach of the trim %0.2f %%", 100.0 * detector.duty0,
             3100.0 * detector.trim_step);
    lock_and_trim(5, case_start, lock_us);
    check(dut.trim_search.fail === 1'b1, "TRIM_FAIL not set");
    check(trim == 6'b011111, $sformatf("TRIM %b, expected the end code -31", trim));
    check(ready === 1'b0, "READY high after a failed trim");
    wait_ns(2000.0);
    check(clken === 1'b1 && lock === 1'b1, "clock stopped or lock lost after TRIM_FAIL");
    check(detector.running === 1'b1, "CLKOUT not running after TRIM_FAIL");
    read_reg(4'h4, value);
    check(value[5] == 1'b1 && value[2] == 1'b0, $sformatf("status reads %b", value));
    end_case();

    // loss of lock and its clearing
    start_case("loss_of_lock", TT);
    from_ns = $realtime;
    write_reg(4'h0, 8'd1);
    lock_and_trim(4, from_ns, lock_us);
    ring.kick = 1.03;
    wait_ns(500.0);
    ring.kick = 1.0;
    check(lol === 1'b1 && lol_rises == 1, "LOL not set by a 3 % frequency kick");
    check(lock_drops == 1, "LOCK did not fall");
    wait_lock($realtime, 6.0, lock_us);
    $display("  LOCK again %0.2f us after the kick ended", lock_us);
    check(lock_us > 0.0, "LOCK did not return");
    check(lol === 1'b1, "LOL not sticky");
    write_reg(4'h4, 8'h02);
    #2;
    check(lol === 1'b0, "LOL not cleared by the status write");
    check(lock === 1'b1 && clken === 1'b1, "the clearing write disturbed the loop");
    wait_ns(2000.0);
    check(lol === 1'b0 && lock === 1'b1, "LOL set again or lock lost after clearing");
    end_case();

    // loss of lock seen by the count windows alone, with PERR held low and the ring pushed
    // beyond the reach of VCTRL
    start_case("lol_from_count_window", TT);
    lock_and_trim(5, case_start, lock_us);
    force pfd.perr = 1'b0;
    ring.kick = 0.88;
    wait_ns(2000.0);
    $display("  VCTRL %0.3f V with the ring 12 %% slow", vctrl);
    check(lol === 1'b1 && lock_drops == 1, "a frequency error beyond the reach did not set LOL");
    ring.kick = 1.0;
    release pfd.perr;
    wait_lock($realtime, 6.0, lock_us);
    check(lock_us > 0.0, "LOCK did not return");
    end_case();

    // ratio write after LOCK restarts the whole sequence (second reading, S2)
    start_case("ratio_after_lock", TT);
    from_ns = $realtime;
    write_reg(4'h0, 8'd1);
    lock_and_trim(4, from_ns, lock_us);
    check(ready === 1'b1, "READY not high before the write");
    t_write = $realtime;
    write_reg(4'h0, 8'd2);
    check(clken === 1'b0 && preset === 1'b1 && rstb === 1'b0, "CLKEN, PRESET or RSTB not restarted");
    check(ctr == 8'd128 && trim == 6'b100000 && band == 5'b10000, "CTR, TRIM or BAND not at mid-scale");
    check(lock === 1'b0 && ready === 1'b0 && lol === 1'b0, "flags not cleared by the restart");
    check(dut.sequencer.timer == 10'd0, "lock timer not cleared");
    lock_and_trim(5, t_write, lock_us);
    end_case();

    // ratio write during the band search
    start_case("ratio_during_search", TT);
    wait_ns(1000.0);
    check(preset === 1'b1 && dut.sequencer.state == 3'd1, "not searching at 1 us");
    t_write = $realtime;
    write_reg(4'h0, 8'd0);
    check(band == 5'b10000 && preset === 1'b1 && dut.sequencer.timer == 10'd0,
          "search not restarted");
    lock_and_trim(3, t_write, lock_us);
    end_case();

    // writes that must change nothing
    start_case("illegal_writes", TT);
    lock_and_trim(5, case_start, lock_us);
    for (int addr = 0; addr < 8; addr++) read_reg(4'(addr), snapshot[addr]);
    for (int attempt = 0; attempt < 14; attempt++) begin
      case (attempt)
        0, 1, 2, 3, 4, 5, 6, 7: write_reg(4'(8 + attempt), 8'h01);
        8:  write_reg(4'h0, 8'd3);
        9:  write_reg(4'h1, 8'd0);
        10: write_reg(4'h3, 8'd32);
        11: write_reg(4'h5, 8'd3);
        12: write_reg(4'h7, 8'd0);
        default: write_reg(4'h4, 8'h01);
      endcase
      #1;
      check(dut.regs.bad_write === 1'b1, $sformatf("write %0d did not set BAD_WRITE", attempt));
      check(lock === 1'b1 && preset === 1'b0 && clken === 1'b1, $sformatf("write %0d restarted", attempt));
      for (int addr = 0; addr < 8; addr++) begin
        read_reg(4'(addr), value);
        if (addr == 4) value[6] = 1'b0;
        if (addr != 6)
          check(value == snapshot[addr], $sformatf("write %0d changed register %0d", attempt, addr));
      end
      write_reg(4'h4, 8'h40);
      #1;
      check(dut.regs.bad_write === 1'b0, "BAD_WRITE not cleared");
    end
    write_reg(4'h1, 8'd21);
    read_reg(4'h1, value);
    check(value == 8'd21 && icp == 5'd12 && dut.regs.bad_write === 1'b0 && lock === 1'b1,
          "a legal pump code write for ratio 3 failed or disturbed ratio 5");
    end_case();

    // the detector from a stopped clock at the ss passives (second reading, S3)
    start_case("detector_ss_stopped_clock", TT);
    detector.load(SS);

    // The nominal ss duty is within a few codes of 50 %, so the case takes the worst untrimmed duty
    // of the duty bench at ss (seed 4501 at code 0, schematic with mismatch, sign-off run of
    // 3d26f4d), which makes the search walk a dozen codes on the slow filters.
    detector.duty0 = 0.4538;
    $display("  detector at ss: untrimmed duty %0.2f %%, slow filters start at 0 V and %0.3f V",
             100.0 * detector.duty0, detector.supply);
    lock_and_trim(5, case_start, lock_us);
    check(ready === 1'b1 && dut.trim_search.fail === 1'b0, "trim did not finish at the ss detector");
    check_trim_result();
    end_case();

    // a ratio write while the trim runs: the clock is gated and no trim step follows (R1)
    start_case("no_trim_while_gated", TT);
    wait_lock(case_start, 8.0, lock_us);
    wait_ns(1200.0);
    check(clken === 1'b1 && ready === 1'b0 && trim !== 6'b100000, "the trim is not under way");
    t_write = $realtime;
    write_reg(4'h0, 8'd2);
    check(clken === 1'b0 && trim == 6'b100000 && chop === 1'b0, "trim not stopped at the restart");
    lock_and_trim(5, t_write, lock_us);
    check(gated_trim_steps == 0, "a trim step ran while CLKEN was low");
    end_case();

    // one CTR step at loop gain 0.8 and the narrowest PERR window (design review V1)
    start_case("ctr_step_gain_0p8", TT);
    pump.gain = 0.8;
    pfd.window_ns = 0.150;
    ring.step_ctr = 0.0025;
    lock_and_trim(5, case_start, lock_us);

    // slow drift of the ring after LOCK (8 % over 80 us) until VCTRL stays above the window;
    // the reworked ring drifts only 0.9 /V with supply, so a supply sag inside the range no
    // longer takes VCTRL out of the window
    for (int point = 1; point <= 800; point++) begin
      #100;
      ring.scale = 1.0 - 0.08 * point / 800.0;
    end
    wait_ns(15000.0);
    $display("  VCTRL %0.4f V, CTR %0d, %0d CTR steps, %0d PERR cycles, worst phase error %0.1f ps",
             vctrl, ctr, ctr_steps, perr_after_lock, 1000.0 * worst_phase_ns);
    check(ctr_steps >= 1, "no CTR step was taken");
    check(perr_after_lock == 0, "PERR set after LOCK");
    check(lol === 1'b0 && lock_drops == 0, "LOL set or lock lost by a CTR step");
    end_case();

    // temperature and supply over the whole range after LOCK (design review L1)
    start_case("drift_ramp", TT);
    ring.temp = -40.0;
    ring.supply = 0.735;
    lock_and_trim(5, case_start, lock_us);
    start_watch();
    for (int point = 1; point <= 4000; point++) begin
      #100;
      ring.temp = -40.0 + 165.0 * point / 4000.0;
      ring.supply = 0.735 - 0.070 * point / 4000.0;
    end
    wait_ns(10000.0);
    $display("  after the ramp to 125 C and 0.665 V: CTR %0d, VCTRL %0.3f V, %0d CTR steps",
             ctr, vctrl, ctr_steps);
    check(lock === 1'b1 && lock_drops == 0, "LOCK fell during the ramp");
    check(lol === 1'b0 && lol_rises == 0, "LOL set during the ramp");
    check(vctrl > 0.28 && vctrl < 0.42, "VCTRL not back inside the window after the ramp");
    for (int point = 1; point <= 4000; point++) begin
      #100;
      ring.temp = 125.0 - 165.0 * point / 4000.0;
      ring.supply = 0.665 + 0.070 * point / 4000.0;
    end
    wait_ns(10000.0);
    $display("  after the ramp back to -40 C and 0.735 V: CTR %0d, VCTRL %0.3f V", ctr, vctrl);
    check(lock === 1'b1 && lock_drops == 0, "LOCK fell during the ramp back");
    check(lol === 1'b0 && lol_rises == 0, "LOL set during the ramp back");
    end_case();

    // CTR at its end with VCTRL still out of the window: LOL while the loop holds
    start_case("ctr_at_end", TT);
    lock_and_trim(5, case_start, lock_us);
    // 0.03 % of f a microsecond: the built DAC's mean step is 0.15 %, and each step waits for
    // VHI over 64 REF cycles and then passes the 6.6 us line filter
    for (int point = 1; point <= 10000; point++) begin
      #100;
      ring.scale = 1.0 - 0.30 * point / 10000.0;
      if (lol) break;
    end
    $display("  LOL at ring scale %0.3f with CTR %0d and VCTRL %0.3f V", ring.scale, ctr, vctrl);
    check(lol === 1'b1 && ctr == 8'd255, "LOL not set with CTR at its top end");
    check(vctrl < 0.50, "VCTRL reached the compliance limit before LOL");
    end_case();

    // drift past the CTR range: LOL once, LOCK and READY steady (design review M3 b), and a
    // clear that loses to the held CTR-end condition (M3 a); goes on from ctr_at_end
    continue_case("ctr_past_end");
    begin
      real scale_at_lol;
      scale_at_lol = ring.scale;
      check(ready === 1'b1 && lock === 1'b1, "LOCK or READY not high at the CTR end");
      for (int point = 1; point <= 400; point++) begin
        #100;
        ring.scale = scale_at_lol - 0.02 * point / 400.0;
      end
      write_reg(4'h4, 8'h02);
      #2;
      check(lol === 1'b1, "LOL cleared while CTR is held at its end with VHI");
      wait_ns(3000.0);
      $display("  ring scale %0.3f, CTR %0d, VCTRL %0.3f V, LOL rises %0d, LOCK drops %0d, READY drops %0d",
               ring.scale, ctr, vctrl, lol_rises, lock_drops, ready_drops);
      check(lol === 1'b1 && lol_rises == 1, "LOL not set exactly once");
      check(lock_drops == 0 && ready_drops == 0 && lock === 1'b1 && ready === 1'b1,
            "LOCK or READY toggled with CTR at its end");
      check(ctr == 8'd255 && vctrl < 0.50, "CTR left its end or VCTRL reached 0.50 V");
    end
    end_case();

    // LOL stays clear through start-up at each ratio and through ratio writes after LOCK
    // (design review N3), at the slow corner and loop gain 0.8, where acquisition runs through PERR
    start_case("no_lol_through_restarts", SS);
    pump.gain = 0.8;
    lock_and_trim(5, case_start, lock_us);
    $display("  before LOCK: %0d PERR cycles, %0d bad count windows", acquiring_perr,
             acquiring_bad_windows);
    for (int ratio = 3; ratio <= 4; ratio++) begin
      t_write = $realtime;
      acquiring_perr = 0;
      acquiring_bad_windows = 0;
      write_reg(4'h0, 8'(ratio - 3));
      lock_and_trim(ratio, t_write, lock_us);
      $display("  before LOCK: %0d PERR cycles, %0d bad count windows", acquiring_perr,
               acquiring_bad_windows);
    end
    check(case_lol_rises == 0 && lol === 1'b0, "LOL set through a start-up or a ratio write");
    end_case();

    // slow and cold with the PERR window the detector gives there (no PERR up to 343 ps, detector
    // notes), N = 5, and a band that meets 500 MHz at VMID: an acquisition may then keep PERR
    // clear from the release on, and LOCK must still rise once the count window is good, within
    // 5 us and with no LOL or LOCK_TIMEOUT; the release phase is swept by the ring rate in steps
    // of 0.01 %
    start_case("perr_clear_ss_cold_n5", SS);
    begin
      int clear_releases, late_locks;
      clear_releases = 0;
      late_locks = 0;
      for (int k = 0; k < 9; k++) begin
        if (k > 0) start_case($sformatf("perr_clear_ss_cold_n5_%0d", k), SS);
        ring.temp = -40.0;
        pfd.window_ns = 0.343;
        ring.scale = (1.0 + 1.0e-4 * k) * 500.0 / band_vmid_mhz(nearest_band(500.0));
        wait_lock(case_start, 12.0, lock_us);
        if (lock_us < 0.0 || lock_us > 5.0) late_locks++;
        if (acquiring_perr == 0) clear_releases++;
        $display("  ring rate %+0.2f %%: LOCK after %0.2f us, %0d PERR cycles before LOCK, LOL %b, LOCK_TIMEOUT %b",
                 0.01 * k, lock_us, acquiring_perr, lol, dut.lock_timeout);
        check(lock_us > 0.0 && lock_us <= 5.0, $sformatf("LOCK after %0.2f us, over 5 us", lock_us));
        check(lol === 1'b0 && dut.lock_timeout === 1'b0 && auto_restarts == 0,
              "LOL, LOCK_TIMEOUT or an automatic restart on the way to LOCK");
        if (k < 8) end_case();
      end
      $display("  %0d of 9 releases kept PERR clear until LOCK, %0d over 5 us", clear_releases,
               late_locks);
      check(clear_releases > 0, "no release kept PERR clear, so the case did not test its condition");
    end
    end_case();

    // a clear of LOL while the ring is out of reach is taken back at once (design review M3 a)
    start_case("lol_clear_out_of_reach", TT);
    lock_and_trim(5, case_start, lock_us);
    ring.kick = 0.88;
    wait_ns(1000.0);
    check(lol === 1'b1 && lock === 1'b0, "LOL not set or LOCK high with the ring 12 % slow");
    write_reg(4'h4, 8'h02);
    #2;
    check(lol === 1'b1, "LOL cleared while the ring is out of reach");
    wait_ns(1000.0);
    check(lol === 1'b1, "LOL clear 1 us after the write with the ring out of reach");
    ring.kick = 1.0;
    wait_lock($realtime, 8.0, lock_us);
    $display("  LOCK again %0.2f us after the ring was restored", lock_us);
    check(lock_us > 0.0, "LOCK did not return");
    write_reg(4'h4, 8'h02);
    #2;
    check(lol === 1'b0, "LOL not cleared once the loop is back");
    wait_ns(1000.0);
    check(lol === 1'b0 && lock === 1'b1, "LOL set again or LOCK lost after the clear");
    end_case();

    // a ratio write taken on the REF edge at which LOCK would rise (design review M3 c)
    start_case("ratio_write_at_lock_edge", TT);
    begin
      bit due;
      due = 0;
      while (!due && ($realtime - case_start) < 8000.0) begin
        @(negedge ref_clk);
        due = dut.sequencer.lock_due;
      end
      check(due, "LOCK never became due");
      reg_addr  = 4'h0;
      reg_wdata = 8'd1;
      reg_we    = 1'b1;
      @(posedge ref_clk);
      t_write = $realtime;
      #1;
      check(lock === 1'b0 && clken === 1'b0, "LOCK or CLKEN rose on the edge that took the write");
      @(negedge ref_clk);
      reg_we   = 1'b0;
      reg_addr = 4'd0;
      @(posedge ref_clk);
      #1;
      check(lock === 1'b0 && clken === 1'b0 && preset === 1'b1 && rstb === 1'b0 && nsel == 2'd1,
            "the write did not restart the loop");
      lock_and_trim(4, t_write, lock_us);
    end
    end_case();

    // REF stopped for 2 us after READY, then back (design review M3 d)
    start_case("ref_stop", TT);
    begin
      int lock_at_stop, ready_at_stop, lol_at_stop;
      lock_and_trim(5, case_start, lock_us);
      check(ready === 1'b1 && lol === 1'b0, "not READY before the stop");
      @(negedge ref_clk);
      ref_run = 1'b0;
      lock_at_stop = lock_edges;
      ready_at_stop = ready_edges;
      lol_at_stop = lol_edges;
      wait_ns(1000.0);
      check(lock === 1'b0 && ready === 1'b0 && lol === 1'b1,
            "LOCK or READY high, or LOL clear, 1 us into the stop");
      wait_ns(1000.0);
      check(lock_edges == lock_at_stop + 1 && ready_edges == ready_at_stop + 1 &&
            lol_edges == lol_at_stop + 1, "LOCK, READY or LOL moved more than once in the stop");
      $display("  VCTRL %0.3f V, ring %0.1f MHz after 2 us without REF", vctrl, ring.freq_mhz);
      ref_run = 1'b1;
      t_write = $realtime;
      wait_lock(t_write, 8.0, lock_us);
      $display("  LOCK again %0.2f us after REF returned", lock_us);
      check(lock_us > 0.0, "LOCK did not return after REF came back");
      check(lock_edges == lock_at_stop + 2 && lol === 1'b1,
            "LOCK glitched before the relock, or LOL cleared");
      wait_ready(8.0, ready_us);
      check(ready === 1'b1 && ready_edges == ready_at_stop + 2, "READY did not return cleanly");
      wait_ns(1000.0);
      check(lock === 1'b1 && ready === 1'b1, "lock lost after the relock");
    end
    end_case();

    // a ratio write after centring has moved CTR: CTR back to 128 with PRESET on, the ring's filter
    // starts from the old code's state and settles through the bypass (design review N1 and M2)
    start_case("ratio_after_centring", TT);
    lock_and_trim(5, case_start, lock_us);
    for (int point = 1; point <= 1000; point++) begin
      #100;
      ring.scale = 1.0 + 0.085 * point / 1000.0;
    end
    wait_ns(5000.0);
    $display("  ring 8.5 %% fast: CTR %0d, filter at code %0.1f, VCTRL %0.3f V, LOL %b",
             ctr, ring.ctr_equivalent(), vctrl, lol);
    check(ctr <= 8'd85, "centring did not take CTR down to about 78");
    t_write = $realtime;
    write_reg(4'h0, 8'd1);
    $display("  after the write: CTR %0d, filter at code %0.1f", ctr, ring.ctr_equivalent());
    check(ring.ctr_equivalent() < 90.0, "the ring's filter did not hold the old code's state");
    watch_search(t_write);
    lock_and_trim(4, t_write, lock_us);
    end_case();

    // power-up with the ring's filters empty (design review M2)
    start_case("powerup_empty_filters", SS);
    watch_search(case_start);
    lock_and_trim(5, case_start, lock_us);
    end_case();

    // release timing at each ratio: detector held while RSTB is low, first FB edge with the
    // next REF edge (design review M6)
    start_case("release_timing", TT);
    begin
      int releases_before;
      releases_before = releases;
      for (int ratio = 5; ratio >= 3; ratio--) begin
        t_write = $realtime;
        if (ratio != 5) write_reg(4'h0, 8'(ratio - 3));
        wait_lock(t_write, 8.0, lock_us);
        check(lock_us > 0.0, $sformatf("no LOCK at N = %0d", ratio));
        $display("  N = %0d: first FB edge %0.2f ns after the next REF edge, ring period %0.2f ns",
                 ratio, release_error_ns, release_period_ns);
      end
      check(releases == releases_before + 3, "a release was not timed");
    end
    end_case();

    // reference current 38.7 % short after reset until a time before the first LOCK (during the
    // first band search) or after it (design review P3, Q1); every case must come to LOCK without
    // a register write. N = 5 reaches no band on the short current at tt, so its late case runs
    // at ff, where band 0 still does.
    for (int k = 0; k < 6; k++) begin
      int    ratio;
      bit    late;
      real   arrive_ns;
      string when;
      ratio = 3 + k % 3;
      late = k >= 3;
      when = late ? "after" : "before";
      start_case($sformatf("iref_%s_lock_n%0d", when, ratio), late && ratio == 5 ? FF : TT);
      ring.current = 0.613;
      if (ratio != 5) write_reg(4'h0, 8'(ratio - 3));
      if (late) begin
        wait_lock(case_start, 8.0, lock_us);
        $display("  first LOCK on the short current after %0.2f us, band %0d, VCTRL %0.3f V",
                 lock_us, band, vctrl);
        check(lock_us > 0.0, "no LOCK on the short current");
        wait_ns(2000.0);
      end else
        wait_ns(1000.0);
      check(lock === 1'b0 || late, "LOCK before the current arrived");
      ring.current = 1.0;
      arrive_ns = $realtime;
      if (late) begin
        start_watch();
        while (lock === 1'b1 && $realtime - arrive_ns < 20000.0) @(posedge ref_clk);
        $display("  LOCK fell %0.2f us after the current arrived, LOL %b", ($realtime - arrive_ns) / 1000.0, lol);
        check(lock === 1'b0 && lol === 1'b1, "LOCK held or LOL clear after the current arrived");
      end
      wait_lock(arrive_ns, 20.0, lock_us);
      $display("  LOCK %0.2f us after the current arrived (%0.2f us after reset), %0d automatic restarts, BAND_FAIL %b, LOCK_TIMEOUT %b, LOL %b",
               lock_us, ($realtime - case_start) / 1000.0, auto_restarts, dut.band_fail,
               dut.lock_timeout, lol);
      check(lock_us > 0.0, "no LOCK within 20 us of the current");
      check(!late || dut.lock_timeout === 1'b0, "LOCK_TIMEOUT after a LOCK");
      check(dut.lock_timeout === lol || late, "LOL and LOCK_TIMEOUT differ before the first LOCK");
      check(late || dut.band_fail === 1'b1 || dut.lock_timeout === 1'b1,
            "neither BAND_FAIL nor LOCK_TIMEOUT left set by the search on the short current");
      if (lock_us > 0.0) begin
        check_band(ratio);
        #2;
        check(clken === 1'b1, "CLKEN is not high at LOCK");
        start_watch();
        wait_ready(8.0, ready_us);
        check(ready === 1'b1, "READY did not follow the relock");
        wait_ns(2000.0);
        check(lock_drops == 0 && lock === 1'b1, "lock lost after the relock");
      end
      end_case();
    end

    // a target no band reaches: the sequencer restarts by itself and the lock timer still runs
    // from reset, so BAND_FAIL, LOCK_TIMEOUT and LOL are set and stay set (design review Q1)
    start_case("never_locks", TT);
    begin
      int flag_falls;
      bit band_before, timeout_before, lol_flag_before;
      ring.scale = 0.5;
      flag_falls = 0;
      band_before = 0;
      timeout_before = 0;
      lol_flag_before = 0;
      while ($realtime - case_start < 20000.0) begin
        @(posedge ref_clk);
        #1;
        if ((band_before && !dut.band_fail) || (timeout_before && !dut.lock_timeout) ||
            (lol_flag_before && !lol)) flag_falls++;
        band_before = dut.band_fail;
        timeout_before = dut.lock_timeout;
        lol_flag_before = lol;
        if ($realtime - case_start > 7900.0 && $realtime - case_start < 7910.0)
          check(dut.lock_timeout === 1'b0, "LOCK_TIMEOUT before 8 us");
        if (lock === 1'b1 || clken === 1'b1 || preset !== 1'b1) begin
          check(1'b0, "LOCK, CLKEN or a release with no band in reach");
          break;
        end
      end
      $display("  %0d automatic restarts in 20 us, last search ended on band %0d", auto_restarts, fail_band);
      check(dut.band_fail === 1'b1 && dut.lock_timeout === 1'b1 && lol === 1'b1,
            "BAND_FAIL, LOCK_TIMEOUT and LOL not all set");
      check(flag_falls == 0, "a flag was cleared by an automatic restart");
      check(auto_restarts >= 8, "the sequencer did not keep restarting");
      read_reg(4'h4, value);
      check(value[4:0] == 5'b11010, $sformatf("status reads %b", value));
    end
    end_case();

    // one REF edge left out and one added while locked: a cycle slip, LOL by the PERR rule, and a
    // relock without a write (design review P4); the ring's excursion is a datasheet figure
    for (int extra = 0; extra <= 1; extra++) begin
      real   slip_ns;
      string slip_name;
      slip_name = extra ? "extra" : "missing";
      start_case($sformatf("ref_%s_edge", slip_name), TT);
      lock_and_trim(5, case_start, lock_us);
      check(ready === 1'b1, "not READY before the slip");
      wait_ns(2000.0);
      start_watch();
      ring_high_mhz = ring.freq_mhz;
      ring_low_mhz = ring.freq_mhz;
      slip_watch = 1;
      @(negedge ref_clk);
      slip_ns = $realtime;
      if (extra) begin
        #1.5 ref_extra = 1'b1;
        #2 ref_extra = 1'b0;
      end else begin
        #1 ref_run = 1'b0;
        #11 ref_run = 1'b1;
      end
      while (lock === 1'b1 && $realtime - slip_ns < 1000.0) @(posedge ref_clk);
      #2;
      $display("  LOCK fell %0.2f us after the slip", ($realtime - slip_ns) / 1000.0);
      check(lol === 1'b1 && lock === 1'b0 && ready === 1'b0, "LOL clear, or LOCK or READY held after the slip");
      wait_lock(slip_ns, 8.0, lock_us);
      check(lock_us > 0.0, "no relock within 8 us");
      wait_ready(2.0, ready_us);
      wait_ns(2000.0);
      slip_watch = 0;
      $display("  LOCK again %0.2f us after the slip, %0d PERR cycles, ring %+0.2f %% to %+0.2f %% of 500 MHz, %0d automatic restarts",
               lock_us, perr_after_lock, 100.0 * (ring_high_mhz / 500.0 - 1.0),
               100.0 * (ring_low_mhz / 500.0 - 1.0), auto_restarts);
      $display("slip_%s_high_pct = %0.2f", slip_name, 100.0 * (ring_high_mhz / 500.0 - 1.0));
      $display("slip_%s_low_pct = %0.2f", slip_name, 100.0 * (ring_low_mhz / 500.0 - 1.0));
      check(lol === 1'b1 && lol_rises == 1 && dut.lock_timeout === 1'b0, "LOL not set once by the slip");
      check(lock_drops == 1 && ready_drops == 1, "LOCK or READY did not drop exactly once");
      check(lock === 1'b1 && ready === 1'b1 && auto_restarts == 0, "no relock of its own, or a restart");
      end_case();
    end

    // CTR following a temperature ramp from -40 to 125 C while locked, logged for the tracking plot;
    // the target sits between two bands, the lock point furthest from VMID (design review R2)
    start_case("ctr_tracking", TT);
    begin
      int log_file, steps_up, steps_down;
      logic [7:0] ctr_last;
      ring.temp = -40.0;
      code = band_above(500.0);
      ring.scale = scale_between(code, 500.0);
      lock_and_trim(5, case_start, lock_us);
      log_file = $fopen("ctr_tracking.log", "w");
      $fdisplay(log_file, "# logic bench ctr_tracking: tt models, N = 5, -40 to 125 C over 400 us at 0.70 V");
      $fdisplay(log_file, "# time_us temp_c ctr vctrl_v lock");
      start_watch();
      ctr_last = ctr;
      steps_up = 0;
      steps_down = 0;
      for (int point = 0; point <= 4400; point++) begin
        if (point % 10 == 0)
          $fdisplay(log_file, "%0.1f %0.2f %0d %0.4f %0d", ($realtime - case_start) / 1000.0,
                    ring.temp, ctr, vctrl, lock);
        if (point < 4000) ring.temp = -40.0 + 165.0 * (point + 1) / 4000.0;
        #100;
        if (ctr > ctr_last) steps_up++;
        if (ctr < ctr_last) steps_down++;
        ctr_last = ctr;
      end
      $fclose(log_file);
      $display("  CTR %0d after the ramp, %0d steps down and %0d up, VCTRL %0.3f V, %0d PERR cycles",
               ctr, steps_down, steps_up, vctrl, perr_after_lock);
      check(lock === 1'b1 && lock_drops == 0 && lol === 1'b0, "lock lost or LOL set during the ramp");
      check(vctrl > vwin.low_v && vctrl < vwin.high_v, "VCTRL not inside the window after the ramp");
    end
    end_case();

    check(gated_trim_steps == 0, "trim steps with CLKEN low in some case");
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $display("listed_misses = %0d", listed_misses);
    $finish;
  end

endmodule
