// ============================================================================
// anchorclock_fbh_counter.sv     free-running FBH counter with Gray output
// ============================================================================
module anchorclock_fbh_counter
  import anchorclock_pkg::*;
(
  input  logic                 clk_fbh_i,
  input  logic                 rst_ni,
  output logic [FBH_WIDTH-1:0] gray_o
);

  logic [FBH_WIDTH-1:0] count_q, gray_q;

  // The Gray word is registered so that exactly one bit changes on each FBH
  // edge, which is what lets CLK100 sample it at any phase.
  always_ff @(posedge clk_fbh_i or negedge rst_ni) begin
    if (!rst_ni) begin
      count_q <= '0;
      gray_q  <= '0;
    end else begin
      count_q <= count_q + 1'b1;
      gray_q  <= bin_to_gray(count_q + 1'b1);
    end
  end

  assign gray_o = gray_q;

endmodule
