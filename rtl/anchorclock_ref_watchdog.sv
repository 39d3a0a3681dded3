// ============================================================================
// anchorclock_ref_watchdog.sv     reference-loss watchdog in the FBH domain
// ============================================================================
module anchorclock_ref_watchdog (
  input  logic clk_fbh_i,
  input  logic rst_ni,
  input  logic heartbeat_i,
  input  logic ack_i,
  output logic lost_o,
  output logic req_o
);

  localparam int unsigned LIMIT = 8;

  logic       heartbeat_sync, ack_sync;
  logic       heartbeat_q, beat, idle_end, acked;
  logic [3:0] idle_q;
  logic       lost_q, req_q;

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

  assign lost_o = lost_q;
  assign req_o  = req_q;

endmodule
