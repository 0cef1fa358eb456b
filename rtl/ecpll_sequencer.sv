// Start-up sequencer, band search and lock detection on REF.
// After the bias wait the band is searched by successive approximation with PRESET on, counting
// ring cycles against 16*N (first three decisions) or 32*N (last two), then one more 32-cycle
// count on the neighbouring band keeps the nearer of the two. The loop is then released together
// with the divider reset, and count windows keep running while PERR is watched: LOCK rises once
// PERR has been clear for 32 cycles and the last count window came within two counts, in either
// order. The PERR, count and REF-loss conditions are armed at the first LOCK after a restart and
// then hold LOL set for as long as they last, so a clearing write cannot hide them; before that
// only the lock timer acts, because an acquisition may run through PERR and bad windows. After
// BAND_FAIL, LOCK_TIMEOUT or 8 us of LOCK low the sequence restarts by itself and keeps the
// flags, while the lock timer runs from RSTN or a ratio write only.
module ecpll_sequencer #(
  parameter int BIAS_WAIT      = 30,   // REF cycles of bias settling and VCTRL preset
  parameter int LOCK_CYCLES    = 32,   // PERR clear before LOCK
  parameter int LOL_PERR_RUN   = 4,    // consecutive PERR cycles that lose lock
  parameter int WINDOW_SLACK   = 2,    // counts a window may be off once locked
  parameter int REACH_EIGHTHS  = 14,   // reach of a band, eighths of a count per unit of N (5.5 %)
  parameter int TIMEOUT_CYCLES = 800,  // LOCK_TIMEOUT after 8 us
  parameter int RETRY_CYCLES   = 800   // automatic restart after 8 us of LOCK low
) (
  input  logic       ref_clk,
  input  logic       rstn,
  input  logic       restart,
  input  logic [1:0] nsel,

  // band counter; count_clear is a flop because it resets the counter asynchronously
  output logic       count_clear,
  output logic       count_gate,
  input  logic [9:0] count,

  input  logic       perr,
  input  logic       ctr_fault,
  input  logic       ref_lost,
  input  logic       ratio_write,
  input  logic       lol_clear,

  output logic [4:0] band,
  output logic       preset,
  output logic       div_rstb,
  output logic       lock,
  output logic       lock_next,
  output logic       locked_once,
  output logic       auto_restart,
  output logic       lol,
  output logic       band_fail,
  output logic       lock_timeout
);

  typedef enum logic [2:0] {
    ST_SETTLE, ST_SEARCH, ST_NEIGHBOUR, ST_TRACK, ST_FAIL
  } state_t;

  typedef enum logic [1:0] {
    WIN_IDLE, WIN_CLEAR, WIN_OPEN, WIN_FLUSH
  } window_t;

  state_t     state;
  window_t    window;
  logic [5:0] window_cycles;
  logic       window_long;
  logic [4:0] settle_cycles;
  logic [2:0] sar_bit;
  logic [4:0] last_code;
  logic [9:0] last_count;
  logic [5:0] clear_cycles;
  logic [2:0] perr_run;
  logic [9:0] timer;
  logic [9:0] low_cycles;
  logic       ever_locked;
  logic       restart_any;
  logic       perr_q;
  logic       window_good;

  // targets for the ratio in use
  logic [2:0]  ratio;
  logic [9:0]  target16, target32, target;
  logic [9:0]  reach;
  logic        window_done;
  logic [9:0]  count_error, last_error;
  logic        faster;

  assign ratio    = 3'(nsel) + 3'd3;
  assign target16 = 10'(ratio) << 4;
  assign target32 = 10'(ratio) << 5;
  assign target   = window_long ? target32 : target16;
  assign reach    = 10'((32'(ratio) * REACH_EIGHTHS) >> 3);

  // the count is read on the second flush cycle, two REF cycles after the gate closed
  assign window_done = window == WIN_FLUSH && window_cycles == 6'd1;
  assign faster      = count > target;
  assign count_error = count > target ? count - target : target - count;
  assign last_error  = last_count > target32 ? last_count - target32 : target32 - last_count;


  // loss of lock; each condition is a level that lasts as long as its cause
  logic window_bad, perr_loss, count_loss, phase_loss, lol_set, timeout_set, lock_due, retry_due;

  assign window_bad  = state == ST_TRACK && window_done && count_error > 10'(WINDOW_SLACK);
  assign perr_loss   = perr_q && perr_run >= 3'(LOL_PERR_RUN - 1);
  assign count_loss  = window_done ? window_bad : !window_good;
  assign phase_loss  = locked_once && (perr_loss || count_loss || ref_lost);
  assign lol_set     = phase_loss || ctr_fault || timeout_set;
  assign timeout_set = !ever_locked && !lock_timeout && timer == 10'(TIMEOUT_CYCLES - 1);

  // LOCK rises at the next edge unless a ratio write is taken on it: PERR clear for 32 cycles
  // and the last count window good, in whichever order the two come (clear_cycles holds at 32)
  assign lock_due = state == ST_TRACK && !lock && !perr_q && !ref_lost &&
                    clear_cycles >= 6'(LOCK_CYCLES - 1) && (window_good || window_done) &&
                    !window_bad;

  // READY is made from lock_next so that it falls on the same edge as LOCK
  assign restart_any = restart || auto_restart;
  assign lock_next   = !restart_any && state == ST_TRACK && !phase_loss &&
                       (lock || (lock_due && !ratio_write));

  // automatic restart
  assign retry_due = state == ST_FAIL || timeout_set ||
                     (!lock && low_cycles == 10'(RETRY_CYCLES - 1));

  always_ff @(posedge ref_clk or negedge rstn)
    if (!rstn) perr_q <= 1'b1;
    else       perr_q <= perr;

  always_ff @(posedge ref_clk or negedge rstn)
    if (!rstn) begin
      state         <= ST_SETTLE;
      window        <= WIN_IDLE;
      window_cycles <= '0;
      window_long   <= 1'b0;
      count_gate    <= 1'b0;
      count_clear   <= 1'b0;
      settle_cycles <= '0;
      sar_bit       <= 3'd4;
      band          <= 5'b10000;
      last_code     <= '0;
      last_count    <= '0;
      preset        <= 1'b1;
      div_rstb      <= 1'b0;
      locked_once   <= 1'b0;
      clear_cycles  <= '0;
      window_good   <= 1'b0;
      perr_run      <= '0;
    end else if (restart_any) begin
      state         <= ST_SETTLE;
      window        <= WIN_IDLE;
      window_cycles <= '0;
      window_long   <= 1'b0;
      count_gate    <= 1'b0;
      count_clear   <= 1'b0;
      settle_cycles <= '0;
      sar_bit       <= 3'd4;
      band          <= 5'b10000;
      last_code     <= '0;
      last_count    <= '0;
      preset        <= 1'b1;
      div_rstb      <= 1'b0;
      locked_once   <= 1'b0;
      clear_cycles  <= '0;
      window_good   <= 1'b0;
      perr_run      <= '0;
    end else begin

      // count window
      case (window)
        WIN_CLEAR: begin
          window        <= WIN_OPEN;
          count_clear   <= 1'b0;
          count_gate    <= 1'b1;
          window_cycles <= window_long ? 6'd31 : 6'd15;
        end
        WIN_OPEN:
          if (window_cycles == 6'd0) begin
            window        <= WIN_FLUSH;
            count_gate    <= 1'b0;
            window_cycles <= 6'd0;
          end else
            window_cycles <= window_cycles - 6'd1;
        WIN_FLUSH:
          if (window_done) window <= WIN_IDLE;
          else             window_cycles <= window_cycles + 6'd1;
        default: ;
      endcase

      case (state)
        ST_SETTLE:
          if (settle_cycles == 5'(BIAS_WAIT - 1)) begin
            state       <= ST_SEARCH;
            window      <= WIN_CLEAR;
            count_clear <= 1'b1;
            window_long <= 1'b0;
          end else
            settle_cycles <= settle_cycles + 5'd1;

        // successive approximation, code 0 is the fastest band
        ST_SEARCH:
          if (window_done) begin
            if (sar_bit == 3'd0) begin
              last_code  <= band;
              last_count <= count;
              if (faster && band == 5'd31) begin
                // no slower neighbour, judge the last count alone
                if (count_error > reach) begin
                  state     <= ST_FAIL;
                end else begin
                  state       <= ST_TRACK;
                  preset      <= 1'b0;
                  div_rstb    <= 1'b1;
                  window      <= WIN_CLEAR;
                  count_clear <= 1'b1;
                end
              end else begin
                state       <= ST_NEIGHBOUR;
                band        <= faster ? band + 5'd1 : band - 5'd1;
                window      <= WIN_CLEAR;
                count_clear <= 1'b1;
              end
            end else begin
              band          <= (faster ? band : band & ~(5'd1 << sar_bit)) | (5'd1 << (sar_bit - 3'd1));
              sar_bit       <= sar_bit - 3'd1;
              window        <= WIN_CLEAR;
              count_clear <= 1'b1;
              window_long   <= sar_bit <= 3'd2;
            end
          end

        // keep the nearer of the last two bands
        ST_NEIGHBOUR:
          if (window_done) begin
            if (count_error < last_error) begin
              if (count_error > reach) begin
                state     <= ST_FAIL;
              end else begin
                state    <= ST_TRACK;
                preset   <= 1'b0;
                div_rstb <= 1'b1;
                window   <= WIN_CLEAR;
                count_clear <= 1'b1;
              end
            end else begin
              band <= last_code;
              if (last_error > reach) begin
                state     <= ST_FAIL;
              end else begin
                state    <= ST_TRACK;
                preset   <= 1'b0;
                div_rstb <= 1'b1;
                window   <= WIN_CLEAR;
                count_clear <= 1'b1;
              end
            end
          end

        // loop released: lock and loss of lock
        ST_TRACK: begin
          if (window_done) begin
            window      <= WIN_CLEAR;
            count_clear <= 1'b1;
          end

          if (perr_q) begin
            clear_cycles <= '0;
            if (perr_run != 3'(LOL_PERR_RUN)) perr_run <= perr_run + 3'd1;
          end else begin
            perr_run <= '0;
            if (clear_cycles != 6'(LOCK_CYCLES)) clear_cycles <= clear_cycles + 6'd1;
          end

          if (window_done)
            window_good <= !window_bad;

          // LOCK also needs the last count window within the slack
          if (phase_loss || window_bad)
            clear_cycles <= '0;
          if (lock_next)
            locked_once <= 1'b1;
        end

        // BAND_FAIL: the loop stays preset until the automatic restart
        default: ;
      endcase
    end

  always_ff @(posedge ref_clk or negedge rstn)
    if (!rstn) lock <= 1'b0;
    else       lock <= lock_next;

  // Sticky flags and the lock timer are cleared by RSTN and a ratio write only, so a chip that
  // never locks still reaches LOCK_TIMEOUT through its automatic restarts.
  always_ff @(posedge ref_clk or negedge rstn)
    if (!rstn) begin
      lol          <= 1'b0;
      band_fail    <= 1'b0;
      lock_timeout <= 1'b0;
      ever_locked  <= 1'b0;
      timer        <= '0;
    end else if (restart) begin
      lol          <= 1'b0;
      band_fail    <= 1'b0;
      lock_timeout <= 1'b0;
      ever_locked  <= 1'b0;
      timer        <= '0;
    end else begin
      if (state == ST_FAIL) band_fail <= 1'b1;
      if (lock_next)        ever_locked <= 1'b1;

      if (timeout_set)
        lock_timeout <= 1'b1;
      else if (!ever_locked && !lock_timeout)
        timer <= timer + 10'd1;

      // a clearing write loses to a cause that still holds
      if (lol_set)        lol <= 1'b1;
      else if (lol_clear) lol <= 1'b0;
    end

  // LOCK low for 8 us, counted from every restart and from every fall of LOCK
  always_ff @(posedge ref_clk or negedge rstn)
    if (!rstn) begin
      low_cycles   <= '0;
      auto_restart <= 1'b0;
    end else begin
      auto_restart <= !restart_any && retry_due;
      if (restart_any || lock)
        low_cycles <= '0;
      else if (low_cycles != 10'(RETRY_CYCLES - 1))
        low_cycles <= low_cycles + 10'd1;
    end

endmodule
