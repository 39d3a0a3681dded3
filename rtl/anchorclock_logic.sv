// ============================================================================
// anchorclock_logic.sv     anchorclock control logic, top level
// ============================================================================
module anchorclock_logic
  import anchorclock_pkg::*;
(
  input  logic       clk_i,          // CLK100
  input  logic       rst_ni,
  input  logic       clk_fbh_i,      // FBH, VCO / 64
  input  logic       phok_i,         // PHOK, asynchronous

  // register port
  input  logic [3:0] reg_addr_i,
  input  logic [7:0] reg_wdata_i,
  input  logic       reg_we_i,
  output logic [7:0] reg_rdata_o,

  // analog controls
  output logic       en_o,
  output logic       hold_o,
  output logic [2:0] band_o,
  output logic [1:0] icp_o,
  output logic [1:0] sel_o,
  output logic       oe_o,
  output logic       locked_o
);

  // ---------------------------------------------------------------------------
  // Resets
  // ---------------------------------------------------------------------------
  logic rst_n, rst_fbh_n;

  anchorclock_rst_sync u_rst_sync (
    .clk_i       (clk_i),
    .rst_ni      (rst_ni),
    .rst_sync_no (rst_n)
  );

  anchorclock_rst_sync u_rst_sync_fbh (
    .clk_i       (clk_fbh_i),
    .rst_ni      (rst_ni),
    .rst_sync_no (rst_fbh_n)
  );

  // ---------------------------------------------------------------------------
  // FBH domain
  // ---------------------------------------------------------------------------
  logic [FBH_WIDTH-1:0] fbh_gray, fbh_gray_sync, fbh_count;
  logic [FBH_WIDTH-1:0] fall_gray, fall_gray_sync, fall_count;
  logic                 gap_toggle, gap_sync, gap_q, ref_gap;
  logic [1:0]           heartbeat_q;
  logic                 lost, lost_sync, req, req_sync, ack_q, ref_lost;
  logic                 phok_sync;

  anchorclock_fbh_counter u_fbh_counter (
    .clk_fbh_i (clk_fbh_i),
    .rst_ni    (rst_fbh_n),
    .gray_o    (fbh_gray)
  );

  // the same counter on the falling edge, so the pair counts FB cycles
  anchorclock_fbh_counter u_fall_counter (
    .clk_fbh_i (!clk_fbh_i),
    .rst_ni    (rst_fbh_n),
    .gray_o    (fall_gray)
  );

  anchorclock_ref_watchdog u_watchdog (
    .clk_fbh_i   (clk_fbh_i),
    .rst_ni      (rst_fbh_n),
    .heartbeat_i (heartbeat_q[1]),
    .ack_i       (ack_q),
    .lost_o      (lost),
    .req_o       (req),
    .gap_o       (gap_toggle)
  );

  // ---------------------------------------------------------------------------
  // Crossings into CLK100
  // ---------------------------------------------------------------------------
  anchorclock_sync #(.Width(FBH_WIDTH)) u_sync_count (
    .clk_i  (clk_i),
    .rst_ni (rst_n),
    .d_i    (fbh_gray),
    .q_o    (fbh_gray_sync)
  );

  assign fbh_count = gray_to_bin(fbh_gray_sync);

  anchorclock_sync #(.Width(FBH_WIDTH)) u_sync_fall (
    .clk_i  (clk_i),
    .rst_ni (rst_n),
    .d_i    (fall_gray),
    .q_o    (fall_gray_sync)
  );

  assign fall_count = gray_to_bin(fall_gray_sync);

  anchorclock_sync #(.Width(3)) u_sync_lost (
    .clk_i  (clk_i),
    .rst_ni (rst_n),
    .d_i    ({lost, req, gap_toggle}),
    .q_o    ({lost_sync, req_sync, gap_sync})
  );

  anchorclock_sync u_sync_phok (
    .clk_i  (clk_i),
    .rst_ni (rst_n),
    .d_i    (phok_i),
    .q_o    (phok_sync)
  );

  // heartbeat toggles every other cycle, acknowledge copies the request
  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      heartbeat_q <= 2'd0;
      ack_q       <= 1'b0;
      gap_q       <= 1'b0;
    end else begin
      heartbeat_q <= heartbeat_q + 1'b1;
      ack_q       <= req_sync;
      gap_q       <= gap_sync;
    end
  end

  assign ref_lost = req_sync ^ ack_q;
  assign ref_gap  = gap_sync ^ gap_q;

  // ---------------------------------------------------------------------------
  // Registers and sequencer
  // ---------------------------------------------------------------------------
  logic       start, soft_reset, lol_clear, auto_mode, manual, ctrl_oe;
  logic [2:0] band_manual;
  logic [7:0] target, count;
  logic       locked, cal_done, cal_fail, lol;

  anchorclock_regs u_regs (
    .clk_i        (clk_i),
    .rst_ni       (rst_n),
    .addr_i       (reg_addr_i),
    .wdata_i      (reg_wdata_i),
    .we_i         (reg_we_i),
    .rdata_o      (reg_rdata_o),
    .locked_i     (locked_o),
    .cal_done_i   (cal_done),
    .cal_fail_i   (cal_fail),
    .lol_i        (lol || lost_sync),
    .band_i       (band_o),
    .phok_i       (phok_sync),
    .count_i      (count),
    .start_o      (start),
    .soft_reset_o (soft_reset),
    .lol_clear_o  (lol_clear),
    .auto_o       (auto_mode),
    .sel_o        (sel_o),
    .manual_o     (manual),
    .oe_o         (ctrl_oe),
    .band_o       (band_manual),
    .icp_o        (icp_o),
    .target_o     (target)
  );

  anchorclock_seq u_seq (
    .clk_i         (clk_i),
    .rst_ni        (rst_n),
    .soft_reset_i  (soft_reset),
    .start_i       (start),
    .auto_i        (auto_mode),
    .manual_i      (manual),
    .band_manual_i (band_manual),
    .target_i      (target),
    .lol_clear_i   (lol_clear),
    .ref_lost_i    (ref_lost),
    .ref_gap_i     (ref_gap),
    .fbh_count_i   (fbh_count),
    .fall_count_i  (fall_count),
    .phok_i        (phok_sync),
    .en_o          (en_o),
    .hold_o        (hold_o),
    .band_o        (band_o),
    .locked_o      (locked),
    .cal_done_o    (cal_done),
    .cal_fail_o    (cal_fail),
    .lol_o         (lol),
    .count_o       (count)
  );

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------
  // LOCKED is gated by the FBH-domain flag because CLK100 stops with REF.
  assign locked_o = locked && !lost;
  assign oe_o     = locked_o || ctrl_oe;

endmodule
