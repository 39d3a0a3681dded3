// ============================================================================
// anchorclock_lock_detect.sv     accumulated count-error lock detector
// ============================================================================
module anchorclock_lock_detect
  import anchorclock_pkg::*;
(
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic                 clear_i,
  input  logic                 window_i,
  input  logic [FBH_WIDTH-1:0] count_i,
  input  logic [7:0]           target_i,
  output logic                 locked_o,
  output logic                 slip_o
);

  localparam int unsigned RUN_WIDTH = $clog2(LOCK_WINDOWS + 1);

  logic signed [SUM_WIDTH-1:0] sum_q, sum_d, anchor_q, lock_sum_q;
  logic signed [SUM_WIDTH-1:0] error, from_anchor, from_lock;
  logic [RUN_WIDTH-1:0]        run_q;
  logic                        locked_q, slip_q;
  logic                        near_anchor, near_lock;

  assign error       = SUM_WIDTH'($signed({1'b0, count_i})) - SUM_WIDTH'($signed({1'b0, target_i}));
  assign sum_d       = sum_q + error;
  assign from_anchor = sum_d - anchor_q;
  assign from_lock   = sum_d - lock_sum_q;
  assign near_anchor = from_anchor >= -1 && from_anchor <= 1;
  assign near_lock   = from_lock >= -1 && from_lock <= 1;

  // The sum is never cleared while the loop runs, so a slow cycle slip adds
  // up across windows even where each window is within one count.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sum_q      <= '0;
      anchor_q   <= '0;
      lock_sum_q <= '0;
      run_q      <= '0;
      locked_q   <= 1'b0;
      slip_q     <= 1'b0;
    end else if (clear_i) begin
      sum_q      <= '0;
      anchor_q   <= '0;
      lock_sum_q <= '0;
      run_q      <= '0;
      locked_q   <= 1'b0;
      slip_q     <= 1'b0;
    end else begin
      slip_q <= 1'b0;
      if (window_i) begin
        sum_q <= sum_d;
        if (locked_q) begin
          if (!near_lock) begin
            locked_q <= 1'b0;
            slip_q   <= 1'b1;
            anchor_q <= sum_d;
            run_q    <= '0;
          end
        end else if (near_anchor) begin
          run_q <= run_q + 1'b1;
          if (run_q == RUN_WIDTH'(LOCK_WINDOWS - 1)) begin
            locked_q   <= 1'b1;
            lock_sum_q <= sum_d;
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
