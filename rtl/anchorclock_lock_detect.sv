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
  input  logic [FBH_WIDTH-1:0] count_i,
  input  logic [7:0]           target_i,
  output logic                 locked_o,
  output logic                 slip_o
);

  localparam int unsigned                 RUN_WIDTH = $clog2(LOCK_WINDOWS + 1);
  localparam logic signed [SUM_WIDTH-1:0] SLIP      = SUM_WIDTH'(SLIP_COUNTS);

  typedef struct packed {
    logic signed [SUM_WIDTH-1:0]            sum;
    logic signed [SUM_WIDTH-1:0]            anchor;
    logic [LOCK_WINDOWS-1:0][SUM_WIDTH-1:0] history;
    logic [RUN_WIDTH-1:0]                   run;
    logic                                   locked;
    logic                                   slip;
    logic                                   phase_high;
    logic                                   phase_low;
  } detect_t;

  // Reset and CLEAR both load this state. Icarus reads only positional
  // patterns, so the values follow the field order of detect_t.
  localparam detect_t DETECT_RESET = '{'0, '0, '0, '0, 1'b0, 1'b0, 1'b1, 1'b1};

  detect_t                     detect_q;
  logic signed [SUM_WIDTH-1:0] sum_d, error, from_anchor, drift;
  logic                        near_anchor, drifting, last_window;
  logic                        phase_held, phase_lost;

  assign error       = SUM_WIDTH'($signed({1'b0, count_i})) - SUM_WIDTH'($signed({1'b0, target_i}));
  assign sum_d       = detect_q.sum + error;
  assign from_anchor = sum_d - detect_q.anchor;
  assign near_anchor = from_anchor >= -1 && from_anchor <= 1;
  assign last_window = detect_q.run == RUN_WIDTH'(LOCK_WINDOWS - 1);

  // Loss of lock compares the sum with its value LOCK_WINDOWS windows back
  // rather than with the sum at lock. A REF gap of a few edges steps the sum
  // by the CLK100 cycles it removed and never steps it back, so a fixed
  // reference would add up every gap into a false loss of lock.
  assign drift    = sum_d - $signed(detect_q.history[LOCK_WINDOWS-1]);
  assign drifting = drift >= SLIP || drift <= -SLIP;

  // PHOK over the window, this cycle's sample included. Lock needs it high
  // at every sample, while loss of lock needs it low at every sample,
  // because a REF gap drops it for some tens of cycles while the loop
  // recovers and must not clear LOCKED.
  assign phase_held = detect_q.phase_high && phok_i;
  assign phase_lost = detect_q.phase_low && !phok_i;

  // The sum is never cleared while the loop runs, so a slow cycle slip adds
  // up across windows even where each window is within one count.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      detect_q <= DETECT_RESET;
    end else if (clear_i) begin
      detect_q <= DETECT_RESET;
    end else begin
      detect_q.slip       <= 1'b0;
      detect_q.phase_high <= phase_held;
      detect_q.phase_low  <= phase_lost;
      if (window_i) begin
        detect_q.sum        <= sum_d;
        detect_q.history    <= {detect_q.history[LOCK_WINDOWS-2:0], sum_d};
        detect_q.phase_high <= 1'b1;
        detect_q.phase_low  <= 1'b1;
        if (detect_q.locked) begin
          if (drifting || phase_lost) begin
            detect_q.locked <= 1'b0;
            detect_q.slip   <= 1'b1;
            detect_q.anchor <= sum_d;
            detect_q.run    <= '0;
          end
        end else if (near_anchor && phase_held) begin
          detect_q.run <= detect_q.run + 1'b1;
          if (last_window) begin
            detect_q.locked <= 1'b1;
          end
        end else begin
          detect_q.anchor <= sum_d;
          detect_q.run    <= '0;
        end
      end
    end
  end

  assign locked_o = detect_q.locked;
  assign slip_o   = detect_q.slip;

endmodule
