// Duty trim on REF, run on the enabled clock.
// TRIM is searched by successive approximation on its offset-binary value (32 is code 0), once
// with CHOP low and once with CHOP high, and the two results are averaged to cancel the
// comparator offset. Each decision is the majority of 16 samples of DHI, taken after the
// detector's wait (8 REF cycles after CLKEN, 6 after each change of TRIM or CHOP). A search that
// ends at either end keeps that end code and sets TRIM_FAIL, and the clock keeps running.
module ecpll_trim #(
  parameter int WAIT_ENABLE = 8,
  parameter int WAIT_STEP   = 6,
  parameter int DECISIONS   = 16
) (
  input  logic       ref_clk,
  input  logic       rstn,
  input  logic       restart,
  input  logic       clken,
  input  logic       dhi,
  output logic [5:0] trim,
  output logic       chop,
  output logic       done,
  output logic       fail
);

  typedef enum logic [1:0] {
    TR_IDLE, TR_WAIT, TR_SAMPLE, TR_DONE
  } state_t;

  localparam logic [5:0] MID = 6'd32;

  state_t     state;
  logic [5:0] applied;     // offset-binary code on TRIM
  logic [5:0] result;      // bits decided so far
  logic [2:0] trial_bit;
  logic [3:0] wait_cycles;
  logic [4:0] samples, above_count;
  logic [5:0] first_result;

  logic       above, above_major, last_sample;
  logic [4:0] above_total;
  logic [5:0] new_result;
  logic       first_saturated, second_saturated;
  logic [5:0] average;

  // CHOP swaps the comparator inputs, so DHI means "duty above 50 %" only with CHOP low
  assign above       = dhi ^ chop;
  assign above_total = above_count + 5'(above);
  assign above_major = above_total >= 5'(DECISIONS / 2);
  assign last_sample = samples == 5'(DECISIONS - 1);
  assign new_result  = above_major ? result : applied;

  // both ends of the offset-binary scale are saturated searches
  assign first_saturated  = first_result == 6'd0 || first_result == 6'd63;
  assign second_saturated = new_result == 6'd0 || new_result == 6'd63;
  assign average          = 6'((7'(first_result) + 7'(new_result) + 7'd1) >> 1);

  // sign and magnitude on the pins, code -32 cannot be applied
  assign trim = applied[5] ? applied : {1'b0, 5'(6'd32 - applied)};

  always_ff @(posedge ref_clk or negedge rstn)
    if (!rstn) begin
      state        <= TR_IDLE;
      applied      <= MID;
      result       <= '0;
      trial_bit    <= 3'd5;
      wait_cycles  <= '0;
      samples      <= '0;
      above_count  <= '0;
      first_result <= '0;
      chop         <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
    end else if (restart || !clken) begin
      // no trim step while the clock is gated
      state        <= TR_IDLE;
      applied      <= MID;
      result       <= '0;
      trial_bit    <= 3'd5;
      wait_cycles  <= '0;
      samples      <= '0;
      above_count  <= '0;
      first_result <= '0;
      chop         <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
    end else
      case (state)
        TR_IDLE: begin
          state       <= TR_WAIT;
          wait_cycles <= 4'(WAIT_ENABLE - 1);
        end

        TR_WAIT:
          if (wait_cycles == 4'd0) begin
            state       <= TR_SAMPLE;
            samples     <= '0;
            above_count <= '0;
          end else
            wait_cycles <= wait_cycles - 4'd1;

        TR_SAMPLE:
          if (!last_sample) begin
            samples     <= samples + 5'd1;
            above_count <= above_total;
          end else if (trial_bit != 3'd0) begin
            result      <= new_result;
            applied     <= new_result | (6'd1 << (trial_bit - 3'd1));
            trial_bit   <= trial_bit - 3'd1;
            state       <= TR_WAIT;
            wait_cycles <= 4'(WAIT_STEP - 1);
          end else if (!chop) begin
            // second polarity from mid-scale
            first_result <= new_result;
            result       <= '0;
            applied      <= MID;
            trial_bit    <= 3'd5;
            chop         <= 1'b1;
            state        <= TR_WAIT;
            wait_cycles  <= 4'(WAIT_STEP - 1);
          end else begin
            state <= TR_DONE;
            done  <= 1'b1;
            if (first_saturated) begin
              applied <= first_result == 6'd0 ? 6'd1 : 6'd63;
              fail    <= 1'b1;
            end else if (second_saturated) begin
              applied <= new_result == 6'd0 ? 6'd1 : 6'd63;
              fail    <= 1'b1;
            end else
              applied <= average;
          end

        default: ;
      endcase

endmodule
