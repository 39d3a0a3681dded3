// ============================================================================
// anchorclock_seq.sv     start-up sequencer, band search and lock control
// ============================================================================
module anchorclock_seq
  import anchorclock_pkg::*;
(
  input  logic                 clk_i,
  input  logic                 rst_ni,

  // control
  input  logic                 soft_reset_i,
  input  logic                 start_i,
  input  logic                 auto_i,
  input  logic                 manual_i,
  input  logic [2:0]           band_manual_i,
  input  logic [7:0]           target_i,
  input  logic                 lol_clear_i,
  input  logic                 ref_lost_i,
  input  logic                 ref_gap_i,

  // FBH counts and PHOK, already in the CLK100 domain
  input  logic [FBH_WIDTH-1:0] fbh_count_i,
  input  logic [FBH_WIDTH-1:0] fall_count_i,
  input  logic                 phok_i,

  // outputs and status
  output logic                 en_o,
  output logic                 hold_o,
  output logic [2:0]           band_o,
  output logic                 locked_o,
  output logic                 cal_done_o,
  output logic                 cal_fail_o,
  output logic                 lol_o,
  output logic [7:0]           count_o
);

  localparam int unsigned DEADLINE_WIDTH = $clog2(TIMEOUT_CYCLES + 1);

  typedef enum logic [2:0] {
    StIdle,
    StStartup,
    StSettle,
    StCount,
    StTrack,
    StFail
  } state_e;

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------
  state_e                    state_q, state_d;
  logic [TIMER_WIDTH-1:0]    timer_q, timer_d;
  logic [DEADLINE_WIDTH-1:0] deadline_q, deadline_d;
  logic                      armed_q, armed_d;
  logic [1:0]                step_q, step_d;
  logic [2:0]                band_q, band_d;
  logic [2:0]                trial_band_q, trial_band_d;
  logic [FBH_WIDTH-1:0]      trial_count_q, trial_count_d;
  logic [FBH_WIDTH-1:0]      mark_q, mark_d;
  logic [FBH_WIDTH-1:0]      fall_mark_q;
  logic                      marking;
  logic [7:0]                count_q, count_d;
  logic [7:0]                target_q, target_d;
  logic                      cal_done_q, cal_done_d;
  logic                      cal_fail_q, cal_fail_d;
  logic                      lol_q, lol_d;

  // ---------------------------------------------------------------------------
  // Window count and distance to TARGET
  // ---------------------------------------------------------------------------
  logic [FBH_WIDTH-1:0] window_count, window_fall;
  logic [7:0]           window_count_sat;
  logic [FBH_WIDTH:0]   target_wide;
  logic                 at_or_above;
  logic [FBH_WIDTH:0]   distance, trial_distance;
  logic                 window_end, settle_end, startup_end;
  logic                 keep_trial, fail_low, fail_high;
  logic [2:0]           chosen_band;
  logic [FBH_WIDTH-1:0] chosen_count;
  logic                 locked, slip;
  logic                 restart;

  function automatic logic [FBH_WIDTH:0] span(logic [FBH_WIDTH-1:0] count,
                                              logic [FBH_WIDTH:0]   target);
    logic [FBH_WIDTH:0] wide;
    wide = {1'b0, count};
    return (wide >= target) ? wide - target : target - wide;
  endfunction

  assign window_count     = fbh_count_i - mark_q;
  assign window_fall      = fall_count_i - fall_mark_q;
  assign window_count_sat = (window_count > FBH_WIDTH'(255)) ? 8'd255 : window_count[7:0];
  assign target_wide      = (FBH_WIDTH+1)'(target_q);
  assign at_or_above      = {1'b0, window_count} >= target_wide;
  assign distance         = span(window_count, target_wide);
  assign trial_distance   = span(trial_count_q, target_wide);

  assign startup_end = timer_q == TIMER_WIDTH'(STARTUP_CYCLES - 1);
  assign settle_end  = timer_q == TIMER_WIDTH'(SETTLE_CYCLES - 1);
  assign window_end  = timer_q == TIMER_WIDTH'(WINDOW_CYCLES - 1);

  // The fourth window's count wins only when strictly nearer TARGET.
  assign keep_trial   = trial_distance <= distance;
  assign chosen_band  = keep_trial ? trial_band_q : band_q;
  assign chosen_count = keep_trial ? trial_count_q : window_count;
  assign fail_low     = chosen_band == 3'd0 && {1'b0, chosen_count} + 2 < target_wide;
  assign fail_high    = chosen_band == 3'd7 && {1'b0, chosen_count} > target_wide + 2;

  // ---------------------------------------------------------------------------
  // Lock detector
  // ---------------------------------------------------------------------------
  // The detector is cleared from the next state, in the cycle of START or
  // of a restart. Cleared a cycle later, its LOCKED would disarm the new
  // time-out, and a window ending in that cycle could pulse LOCKED under HOLD.
  anchorclock_lock_detect u_lock_detect (
    .clk_i        (clk_i),
    .rst_ni       (rst_ni),
    .clear_i      (soft_reset_i || state_d != StTrack || ref_lost_i),
    .window_i     (state_q == StTrack && window_end),
    .phok_i       (phok_i),
    .gap_i        (ref_gap_i),
    .count_i      (window_count),
    .count_fall_i (window_fall),
    .target_i     (target_q),
    .locked_o     (locked),
    .slip_o       (slip)
  );

  // ---------------------------------------------------------------------------
  // Next state
  // ---------------------------------------------------------------------------
  always_comb begin
    state_d       = state_q;
    timer_d       = timer_q + 1'b1;
    deadline_d    = deadline_q;
    armed_d       = armed_q;
    step_d        = step_q;
    band_d        = band_q;
    trial_band_d  = trial_band_q;
    trial_count_d = trial_count_q;
    mark_d        = mark_q;
    marking       = 1'b0;
    count_d       = count_q;
    target_d      = target_q;
    cal_done_d    = cal_done_q;
    cal_fail_d    = cal_fail_q;
    lol_d         = lol_q && !lol_clear_i;

    // calibration deadline
    if (armed_q) begin
      deadline_d = deadline_q + 1'b1;
    end

    unique case (state_q)
      StIdle: begin
        timer_d = '0;
      end

      StStartup: begin
        if (startup_end) begin
          timer_d = '0;
          if (manual_i) begin
            band_d     = band_manual_i;
            cal_done_d = 1'b1;
            mark_d     = fbh_count_i;
            marking    = 1'b1;
            state_d    = StTrack;
          end else begin
            state_d = StSettle;
          end
        end
      end

      StSettle: begin
        if (settle_end) begin
          timer_d = '0;
          mark_d  = fbh_count_i;
          marking = 1'b1;
          state_d = StCount;
        end
      end

      // three binary windows, then the neighbour of the third
      StCount: begin
        if (window_end) begin
          timer_d = '0;
          count_d = window_count_sat;
          step_d  = step_q + 1'b1;
          state_d = StSettle;
          unique case (step_q)
            2'd0, 2'd1: begin
              band_d[2 - step_q] = at_or_above;
              band_d[1 - step_q] = 1'b1;
            end
            2'd2: begin
              trial_band_d  = band_q;
              trial_count_d = window_count;
              if (at_or_above) begin
                band_d = (band_q == 3'd7) ? 3'd7 : band_q + 1'b1;
              end else begin
                band_d = band_q - 1'b1;
              end
            end
            default: begin
              band_d     = chosen_band;
              cal_done_d = 1'b1;
              mark_d     = fbh_count_i;
              marking    = 1'b1;
              if (fail_low || fail_high) begin
                cal_fail_d = 1'b1;
                armed_d    = 1'b0;
                state_d    = StFail;
              end else begin
                state_d = StTrack;
              end
            end
          endcase
        end
      end

      // back-to-back windows, each one's end is the next one's start
      StTrack: begin
        if (window_end) begin
          timer_d = '0;
          mark_d  = fbh_count_i;
          marking = 1'b1;
          count_d = window_count_sat;
        end
      end

      StFail: begin
        timer_d = '0;
      end

      default: state_d = StIdle;
    endcase

    if (locked) begin
      armed_d = 1'b0;
    end

    // time-out, lost lock, lost reference
    if (armed_q && deadline_q == DEADLINE_WIDTH'(TIMEOUT_CYCLES - 1) && !locked) begin
      cal_fail_d = 1'b1;
      armed_d    = 1'b0;
      state_d    = StFail;
    end

    if (slip || ref_lost_i) begin
      lol_d = 1'b1;
    end

    if ((slip || ref_lost_i) && auto_i && state_q != StIdle && state_q != StFail) begin
      state_d = StStartup;
    end else if (ref_lost_i && (state_q == StSettle || state_q == StCount)) begin
      state_d = StStartup;
    end

    // START restarts from any state
    if (start_i) begin
      state_d = StStartup;
    end

    // a search takes TARGET at its start, so a rewrite waits for the next one
    restart = start_i || (state_d == StStartup && state_q != StStartup);
    if (restart) begin
      timer_d    = '0;
      deadline_d = '0;
      armed_d    = 1'b1;
      step_d     = 2'd0;
      band_d     = 3'b100;
      target_d   = target_i;
      cal_done_d = 1'b0;
      cal_fail_d = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q       <= StIdle;
      timer_q       <= '0;
      deadline_q    <= '0;
      armed_q       <= 1'b0;
      step_q        <= 2'd0;
      band_q        <= 3'b100;
      trial_band_q  <= 3'd0;
      trial_count_q <= '0;
      mark_q        <= '0;
      count_q       <= 8'd0;
      target_q      <= TARGET_RESET;
      cal_done_q    <= 1'b0;
      cal_fail_q    <= 1'b0;
      lol_q         <= 1'b0;
    end else if (soft_reset_i) begin
      state_q       <= StIdle;
      timer_q       <= '0;
      deadline_q    <= '0;
      armed_q       <= 1'b0;
      step_q        <= 2'd0;
      band_q        <= 3'b100;
      trial_band_q  <= 3'd0;
      trial_count_q <= '0;
      mark_q        <= '0;
      count_q       <= 8'd0;
      target_q      <= TARGET_RESET;
      cal_done_q    <= 1'b0;
      cal_fail_q    <= 1'b0;
      lol_q         <= 1'b0;
    end else begin
      state_q       <= state_d;
      timer_q       <= timer_d;
      deadline_q    <= deadline_d;
      armed_q       <= armed_d;
      step_q        <= step_d;
      band_q        <= band_d;
      trial_band_q  <= trial_band_d;
      trial_count_q <= trial_count_d;
      mark_q        <= mark_d;
      count_q       <= count_d;
      target_q      <= target_d;
      cal_done_q    <= cal_done_d;
      cal_fail_q    <= cal_fail_d;
      lol_q         <= lol_d;
    end
  end

  // falling-edge count, marked with the rising-edge count
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      fall_mark_q <= '0;
    end else if (soft_reset_i) begin
      fall_mark_q <= '0;
    end else if (marking) begin
      fall_mark_q <= fall_count_i;
    end
  end

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------
  assign en_o       = state_q != StIdle;
  assign hold_o     = state_q == StStartup || state_q == StSettle ||
                      state_q == StCount || state_q == StFail;
  assign band_o     = band_q;
  assign locked_o   = locked;
  assign cal_done_o = cal_done_q;
  assign cal_fail_o = cal_fail_q;
  assign lol_o      = lol_q;
  assign count_o    = count_q;

endmodule
