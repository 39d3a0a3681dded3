// ============================================================================
// anchorclock_lock_detect.sv     count and phase-flag lock detector
// ============================================================================
module anchorclock_lock_detect
  import anchorclock_pkg::*;
(
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic                 clear_i,
  input  logic                 window_i,
  input  logic                 phok_i,
  input  logic                 gap_i,
  input  logic [FBH_WIDTH-1:0] count_i,
  input  logic [FBH_WIDTH-1:0] count_fall_i,
  input  logic [7:0]           target_i,
  output logic                 locked_o,
  output logic                 slip_o
);

  localparam int unsigned                 RUN_WIDTH = $clog2(LOCK_WINDOWS + 1);
  localparam logic signed [SUM_WIDTH-1:0] SLIP      = SUM_WIDTH'(SLIP_CYCLES);
  localparam logic signed [SUM_WIDTH-1:0] DRIFT     = SUM_WIDTH'(DRIFT_CYCLES);

  // phase within the window, 1/WINDOW_CYCLES of an FB cycle
  localparam int unsigned                  FINE_WIDTH = SUM_WIDTH + 8;
  localparam logic signed [FINE_WIDTH-1:0] FINE_SLIP  = FINE_WIDTH'(SLIP_CYCLES * WINDOW_CYCLES);
  localparam logic signed [FINE_WIDTH-1:0] FINE_DRIFT = FINE_WIDTH'(DRIFT_CYCLES * WINDOW_CYCLES);

  typedef struct packed {
    logic signed [SUM_WIDTH-1:0] sum;
    logic signed [SUM_WIDTH-1:0] anchor;
    logic signed [SUM_WIDTH-1:0] phase;
    logic signed [SUM_WIDTH-1:0] baseline;
    logic signed [SUM_WIDTH-1:0] judged;
    logic [RUN_WIDTH-1:0]        run;
    logic                        locked;
    logic                        slip;
    logic                        phase_high;
    logic                        phase_low;
    logic                        phase_dipped;
    logic                        gap_now;
    logic                        gap_last;
  } detect_t;

  // Reset and CLEAR both load this state. Icarus reads only positional
  // patterns, so the values follow the field order of detect_t.
  localparam detect_t DETECT_RESET = '{'0, '0, '0, '0, '0, '0, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0,
                                       1'b0, 1'b0};

  detect_t                     detect_q;
  logic signed [SUM_WIDTH-1:0] sum_d, error, from_anchor;
  logic signed [SUM_WIDTH-1:0] phase_d, phase_error, moved, moved_now;
  logic                        near_anchor, last_window;
  logic                        phase_held, phase_lost, dipped, excused;
  logic                        slipped, slipped_back, fell_back;
  logic [FINE_WIDTH-1:0]       expect_q, step;
  logic signed [FINE_WIDTH-1:0] fine;

  // ---------------------------------------------------------------------------
  // Frequency count, FBH cycles
  // ---------------------------------------------------------------------------
  assign error       = SUM_WIDTH'($signed({1'b0, count_i})) - SUM_WIDTH'($signed({1'b0, target_i}));
  assign sum_d       = detect_q.sum + error;
  assign from_anchor = sum_d - detect_q.anchor;
  assign near_anchor = from_anchor >= -1 && from_anchor <= 1;
  assign last_window = detect_q.run == RUN_WIDTH'(LOCK_WINDOWS - 1);

  // ---------------------------------------------------------------------------
  // Phase, FB cycles
  // ---------------------------------------------------------------------------
  // Both FBH edges are counted, so one slipped FB cycle moves the phase by
  // one count.
  assign phase_error = SUM_WIDTH'($signed({1'b0, count_i})) + SUM_WIDTH'($signed({1'b0, count_fall_i}))
                     - SUM_WIDTH'($signed({1'b0, target_i, 1'b0}));
  assign phase_d     = detect_q.phase + phase_error;

  // PHOK over the window, this cycle's sample included. Lock needs it high
  // at every sample, while loss of lock needs it low at every sample,
  // because a REF gap drops it for some tens of cycles while the loop
  // recovers and must not clear LOCKED.
  assign phase_held = detect_q.phase_high && phok_i;
  assign phase_lost = detect_q.phase_low && !phok_i;
  assign dipped     = detect_q.phase_dipped || !phok_i;

  // Each window end judges the phase of the window before, because the
  // watchdog reports a REF gap some cycles after CLK100 runs again, which
  // can be in the next window. A move of SLIP_CYCLES with PHOK low at some
  // sample, or of DRIFT_CYCLES in any case, is a slip. A read can be one
  // count low where an FBH edge falls close to the CLK100 edge, which
  // DRIFT_CYCLES covers. A REF gap removes CLK100 cycles and moves the phase
  // ahead, so a window with a gap reported in it or in the window after
  // excuses a move ahead. The loop then wins back up to one cycle while it
  // recovers, so the reference follows the new phase only at the end of the
  // window after the report. A move back is never excused.
  assign excused      = detect_q.gap_now || detect_q.gap_last || gap_i;
  assign moved        = detect_q.judged - detect_q.baseline;
  assign moved_now    = phase_d - detect_q.baseline;
  assign slipped      = moved >= DRIFT || moved <= -DRIFT ||
                        (dipped && (moved >= SLIP || moved <= -SLIP));
  assign slipped_back = moved <= -DRIFT || moved_now <= -DRIFT ||
                        (dipped && (moved <= -SLIP || moved_now <= -SLIP));

  // A slip of one cycle can be won back by the loop within the same window,
  // and then leaves no trace at the window ends. The phase is therefore also
  // compared with the reference in every cycle, against the FB count that
  // the window's cycles so far should hold. Only a fall behind is judged
  // there, because a REF gap moves the phase ahead at once. A fall of one
  // cycle counts only with PHOK low in the same cycle, which it must be
  // while the loop is a whole cycle behind, so that a read one count low
  // cannot clear LOCKED on its own.
  assign step = FINE_WIDTH'({target_i, 1'b0});
  assign fine = FINE_WIDTH'(detect_q.phase - detect_q.baseline) * FINE_WIDTH'(WINDOW_CYCLES)
              + FINE_WIDTH'({1'b0, count_i}) * FINE_WIDTH'(WINDOW_CYCLES)
              + FINE_WIDTH'({1'b0, count_fall_i}) * FINE_WIDTH'(WINDOW_CYCLES)
              - $signed(expect_q);
  assign fell_back = fine <= -FINE_DRIFT || (!phok_i && fine <= -FINE_SLIP);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      expect_q <= '0;
    end else if (clear_i || window_i) begin
      expect_q <= step;
    end else begin
      expect_q <= expect_q + step;
    end
  end

  // The sums are never cleared while the loop runs, so a slow cycle slip
  // adds up across windows even where each window is within one count.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      detect_q <= DETECT_RESET;
    end else if (clear_i) begin
      detect_q <= DETECT_RESET;
    end else begin
      detect_q.slip         <= 1'b0;
      detect_q.phase_high   <= phase_held;
      detect_q.phase_low    <= phase_lost;
      detect_q.phase_dipped <= dipped;
      detect_q.gap_now      <= detect_q.gap_now || gap_i;
      if (window_i) begin
        detect_q.sum        <= sum_d;
        detect_q.phase      <= phase_d;
        detect_q.judged     <= phase_d;
        detect_q.phase_high <= 1'b1;
        detect_q.phase_low  <= 1'b1;
        detect_q.gap_now    <= 1'b0;
        detect_q.gap_last   <= detect_q.gap_now || gap_i;
        if (detect_q.locked) begin
          if (excused && !(detect_q.gap_now || gap_i)) begin
            detect_q.baseline    <= phase_d;
            detect_q.phase_dipped <= 1'b0;
          end
          if (phase_lost || (excused ? slipped_back : slipped)) begin
            detect_q.locked <= 1'b0;
            detect_q.slip   <= 1'b1;
            detect_q.anchor <= sum_d;
            detect_q.run    <= '0;
          end
        end else if (near_anchor && phase_held) begin
          detect_q.run <= detect_q.run + 1'b1;
          if (last_window) begin
            detect_q.locked       <= 1'b1;
            detect_q.baseline    <= phase_d;
            detect_q.phase_dipped <= 1'b0;
          end
        end else begin
          detect_q.anchor <= sum_d;
          detect_q.run    <= '0;
        end
      end else if (detect_q.locked && fell_back) begin
        detect_q.locked <= 1'b0;
        detect_q.slip   <= 1'b1;
        detect_q.anchor <= detect_q.sum;
        detect_q.run    <= '0;
      end
    end
  end

  assign locked_o = detect_q.locked;
  assign slip_o   = detect_q.slip;

endmodule
