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

  logic signed [SUM_WIDTH-1:0]            sum_q, sum_d, anchor_q;
  logic signed [SUM_WIDTH-1:0]            error, from_anchor, drift;
  logic [LOCK_WINDOWS-1:0][SUM_WIDTH-1:0] history_q;
  logic [RUN_WIDTH-1:0]                   run_q;
  logic                                   locked_q, slip_q;
  logic                                   near_anchor, drifting;
  logic                                   phase_high_q, phase_low_q;
  logic                                   phase_held, phase_lost;

  assign error       = SUM_WIDTH'($signed({1'b0, count_i})) - SUM_WIDTH'($signed({1'b0, target_i}));
  assign sum_d       = sum_q + error;
  assign from_anchor = sum_d - anchor_q;
  assign near_anchor = from_anchor >= -1 && from_anchor <= 1;

  // Loss of lock compares the sum with its value LOCK_WINDOWS windows back
  // rather than with the sum at lock. A REF gap of a few edges steps the sum
  // by the CLK100 cycles it removed and never steps it back, so a fixed
  // reference would add up every gap into a false loss of lock.
  assign drift    = sum_d - $signed(history_q[LOCK_WINDOWS-1]);
  assign drifting = drift >= SLIP || drift <= -SLIP;

  // PHOK over the window, this cycle's sample included. Lock needs it high
  // at every sample, while loss of lock needs it low at every sample,
  // because a REF gap drops it for some tens of cycles while the loop
  // recovers and must not clear LOCKED.
  assign phase_held = phase_high_q && phok_i;
  assign phase_lost = phase_low_q && !phok_i;

  // The sum is never cleared while the loop runs, so a slow cycle slip adds
  // up across windows even where each window is within one count.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sum_q        <= '0;
      anchor_q     <= '0;
      history_q    <= '0;
      run_q        <= '0;
      locked_q     <= 1'b0;
      slip_q       <= 1'b0;
      phase_high_q <= 1'b1;
      phase_low_q  <= 1'b1;
    end else if (clear_i) begin
      sum_q        <= '0;
      anchor_q     <= '0;
      history_q    <= '0;
      run_q        <= '0;
      locked_q     <= 1'b0;
      slip_q       <= 1'b0;
      phase_high_q <= 1'b1;
      phase_low_q  <= 1'b1;
    end else begin
      slip_q       <= 1'b0;
      phase_high_q <= phase_held;
      phase_low_q  <= phase_lost;
      if (window_i) begin
        sum_q        <= sum_d;
        history_q    <= {history_q[LOCK_WINDOWS-2:0], sum_d};
        phase_high_q <= 1'b1;
        phase_low_q  <= 1'b1;
        if (locked_q) begin
          if (drifting || phase_lost) begin
            locked_q <= 1'b0;
            slip_q   <= 1'b1;
            anchor_q <= sum_d;
            run_q    <= '0;
          end
        end else if (near_anchor && phase_held) begin
          run_q <= run_q + 1'b1;
          if (run_q == RUN_WIDTH'(LOCK_WINDOWS - 1)) begin
            locked_q <= 1'b1;
          end
        end else begin
          anchor_q <= sum_d;
          run_q    <= '0;
        end
      end
    end
  end

  assign locked_o = locked_q;
  assign slip_o   = slip_q;

endmodule
