// ============================================================================
// anchorclock_ref_watchdog.sv     reference-loss watchdog in the FBH domain
// ============================================================================
module anchorclock_ref_watchdog
  import anchorclock_pkg::*;
(
  input  logic clk_fbh_i,
  input  logic rst_ni,
  input  logic heartbeat_i,
  input  logic ack_i,
  output logic lost_o,
  output logic req_o,
  output logic gap_o
);

  localparam int unsigned LIMIT = 8;

  logic       heartbeat_sync, ack_sync;
  logic       heartbeat_q, beat, idle_end, acked;
  logic [3:0] idle_q;
  logic       lost_q, req_q, gap_q;
  logic       fall_meta_q, fall_sync_q;
  logic       rise_q, fall_q, last_q, first_change, second_change, stretched;
  logic [3:0] halves_q, halves_d;

  anchorclock_sync #(.Width(2)) u_sync (
    .clk_i  (clk_fbh_i),
    .rst_ni (rst_ni),
    .d_i    ({heartbeat_i, ack_i}),
    .q_o    ({heartbeat_sync, ack_sync})
  );

  assign beat     = heartbeat_sync ^ heartbeat_q;
  assign idle_end = !beat && idle_q == 4'(LIMIT - 1);
  assign acked    = ack_sync == req_q;

  // idle counter
  always_ff @(posedge clk_fbh_i or negedge rst_ni) begin
    if (!rst_ni) begin
      heartbeat_q <= 1'b0;
      idle_q      <= '0;
    end else begin
      heartbeat_q <= heartbeat_sync;
      if (beat) begin
        idle_q <= '0;
      end else if (idle_q != 4'(LIMIT)) begin
        idle_q <= idle_q + 1'b1;
      end
    end
  end

  // Each loss toggles the request, and CLK100 answers by copying it to the
  // acknowledge. Lost clears only on a heartbeat with the request answered,
  // so an acknowledge left over from an earlier loss, frozen while CLK100 is
  // stopped, can never clear it. A loss that starts before the last one was
  // answered is merged with it.
  always_ff @(posedge clk_fbh_i or negedge rst_ni) begin
    if (!rst_ni) begin
      lost_q <= 1'b0;
      req_q  <= 1'b0;
    end else if (idle_end) begin
      lost_q <= 1'b1;
      if (!lost_q || acked) begin
        req_q <= !req_q;
      end
    end else if (lost_q && beat && acked) begin
      lost_q <= 1'b0;
    end
  end

  // ---------------------------------------------------------------------------
  // REF gaps
  // ---------------------------------------------------------------------------
  // The heartbeat is also sampled on the falling FBH edge, and each rising
  // edge takes the two samples in time order, so heartbeat changes are
  // timed to half an FBH cycle. A change every four halves is normal. Six or
  // more mean that CLK100 missed a cycle. An FBH that runs fast after a cycle
  // slip stretches an interval to five halves at most unless it runs 25 %
  // fast, so it cannot pass for a REF gap, which at whole-cycle resolution
  // it would.
  always_ff @(negedge clk_fbh_i or negedge rst_ni) begin
    if (!rst_ni) begin
      fall_meta_q <= 1'b0;
      fall_sync_q <= 1'b0;
    end else begin
      fall_meta_q <= heartbeat_i;
      fall_sync_q <= fall_meta_q;
    end
  end

  // rise_q and fall_q hold the samples taken 2 and 1.5 cycles back
  always_ff @(posedge clk_fbh_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rise_q      <= 1'b0;
      fall_q      <= 1'b0;
      last_q      <= 1'b0;
    end else begin
      rise_q      <= heartbeat_sync;
      fall_q      <= fall_sync_q;
      last_q      <= fall_q;
    end
  end

  assign first_change  = rise_q != last_q;
  assign second_change = fall_q != rise_q;
  assign stretched     = (first_change && halves_q + 4'd1 >= 4'(GAP_HALVES)) ||
                         (second_change && !first_change && halves_q + 4'd2 >= 4'(GAP_HALVES));

  always_comb begin
    if (second_change) begin
      halves_d = '0;
    end else if (first_change) begin
      halves_d = 4'd1;
    end else if (halves_q >= 4'd13) begin
      halves_d = 4'd15;
    end else begin
      halves_d = halves_q + 4'd2;
    end
  end

  always_ff @(posedge clk_fbh_i or negedge rst_ni) begin
    if (!rst_ni) begin
      halves_q <= '0;
      gap_q    <= 1'b0;
    end else begin
      halves_q <= halves_d;
      if (stretched) begin
        gap_q <= !gap_q;
      end
    end
  end

  assign lost_o = lost_q;
  assign req_o  = req_q;
  assign gap_o  = gap_q;

endmodule
