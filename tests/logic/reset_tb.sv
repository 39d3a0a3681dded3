// ============================================================================
// reset_tb.sv     unknown outputs and registers around reset
// ============================================================================
`timescale 1ns / 1ps

`define PROBE(signal) probe(`"signal`", $isunknown(signal));

module reset_tb;

  logic       clk = 1'b0;
  logic       clk_fbh = 1'b0;
  logic       phok = 1'b0;
  logic       rst_n = 1'b1;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;

  logic [7:0] reg_rdata;
  logic       en, hold, oe, locked;
  logic [2:0] band;
  logic [1:0] icp, sel;

  int unsigned unknowns = 0;
  int unsigned index;
  bit          flagged [128];
  string       phase;

  anchorclock_logic dut (
    .clk_i       (clk),
    .rst_ni      (rst_n),
    .clk_fbh_i   (clk_fbh),
    .phok_i      (phok),
    .reg_addr_i  (reg_addr),
    .reg_wdata_i (reg_wdata),
    .reg_we_i    (reg_we),
    .reg_rdata_o (reg_rdata),
    .en_o        (en),
    .hold_o      (hold),
    .band_o      (band),
    .icp_o       (icp),
    .sel_o       (sel),
    .oe_o        (oe),
    .locked_o    (locked)
  );

  // CLK100 and an FBH slightly off it, first rising edges at 5 ns and 5.2 ns
  always #5.0 clk = ~clk;
  always #5.2 clk_fbh = ~clk_fbh;

  // PHOK changes away from both clocks
  always #37.3 phok = ~phok;

  // ---------------------------------------------------------------------------
  // One count for each signal that is ever unknown
  // ---------------------------------------------------------------------------
  task automatic probe(input string name, input bit unknown);
    if (unknown && !flagged[index]) begin
      flagged[index] = 1'b1;
      unknowns++;
      $display("unknown %s %s at %0t", name, phase, $time);
    end
    index++;
  endtask

  task automatic check(input string when);
    phase = when;
    index = 0;

    // outputs
    `PROBE(reg_rdata)
    `PROBE(en)
    `PROBE(hold)
    `PROBE(band)
    `PROBE(icp)
    `PROBE(sel)
    `PROBE(oe)
    `PROBE(locked)

`ifndef RESET_PORTS_ONLY
    // resets, crossings and FBH domain
    `PROBE(dut.u_rst_sync.stage_q)
    `PROBE(dut.u_rst_sync_fbh.stage_q)
    `PROBE(dut.u_fbh_counter.count_q)
    `PROBE(dut.u_fbh_counter.gray_q)
    `PROBE(dut.u_fall_counter.count_q)
    `PROBE(dut.u_fall_counter.gray_q)
    `PROBE(dut.u_watchdog.u_sync.meta_q)
    `PROBE(dut.u_watchdog.u_sync.sync_q)
    `PROBE(dut.u_watchdog.heartbeat_q)
    `PROBE(dut.u_watchdog.idle_q)
    `PROBE(dut.u_watchdog.lost_q)
    `PROBE(dut.u_watchdog.req_q)
    `PROBE(dut.u_watchdog.gap_q)
    `PROBE(dut.u_watchdog.fall_meta_q)
    `PROBE(dut.u_watchdog.fall_sync_q)
    `PROBE(dut.u_watchdog.rise_q)
    `PROBE(dut.u_watchdog.fall_q)
    `PROBE(dut.u_watchdog.last_q)
    `PROBE(dut.u_watchdog.halves_q)
    `PROBE(dut.u_sync_count.meta_q)
    `PROBE(dut.u_sync_count.sync_q)
    `PROBE(dut.u_sync_fall.meta_q)
    `PROBE(dut.u_sync_fall.sync_q)
    `PROBE(dut.u_sync_lost.meta_q)
    `PROBE(dut.u_sync_lost.sync_q)
    `PROBE(dut.u_sync_phok.meta_q)
    `PROBE(dut.u_sync_phok.sync_q)
    `PROBE(dut.heartbeat_q)
    `PROBE(dut.ack_q)
    `PROBE(dut.gap_q)

    // register block
    `PROBE(dut.u_regs.auto_q)
    `PROBE(dut.u_regs.manual_q)
    `PROBE(dut.u_regs.oe_q)
    `PROBE(dut.u_regs.sel_q)
    `PROBE(dut.u_regs.icp_q)
    `PROBE(dut.u_regs.band_q)
    `PROBE(dut.u_regs.target_q)
    `PROBE(dut.u_regs.rdata_q)
    `PROBE(dut.u_regs.start_q)
    `PROBE(dut.u_regs.soft_reset_q)
    `PROBE(dut.u_regs.lol_clear_q)

    // sequencer
    `PROBE(dut.u_seq.state_q)
    `PROBE(dut.u_seq.timer_q)
    `PROBE(dut.u_seq.deadline_q)
    `PROBE(dut.u_seq.armed_q)
    `PROBE(dut.u_seq.step_q)
    `PROBE(dut.u_seq.band_q)
    `PROBE(dut.u_seq.trial_band_q)
    `PROBE(dut.u_seq.trial_count_q)
    `PROBE(dut.u_seq.mark_q)
    `PROBE(dut.u_seq.fall_mark_q)
    `PROBE(dut.u_seq.count_q)
    `PROBE(dut.u_seq.target_q)
    `PROBE(dut.u_seq.cal_done_q)
    `PROBE(dut.u_seq.cal_fail_q)
    `PROBE(dut.u_seq.lol_q)

    // lock detector
    `PROBE(dut.u_seq.u_lock_detect.detect_q.sum)
    `PROBE(dut.u_seq.u_lock_detect.detect_q.anchor)
    `PROBE(dut.u_seq.u_lock_detect.detect_q.phase)
    `PROBE(dut.u_seq.u_lock_detect.detect_q.baseline)
    `PROBE(dut.u_seq.u_lock_detect.detect_q.judged)
    `PROBE(dut.u_seq.u_lock_detect.detect_q.run)
    `PROBE(dut.u_seq.u_lock_detect.detect_q.locked)
    `PROBE(dut.u_seq.u_lock_detect.detect_q.slip)
    `PROBE(dut.u_seq.u_lock_detect.detect_q.phase_high)
    `PROBE(dut.u_seq.u_lock_detect.detect_q.phase_low)
    `PROBE(dut.u_seq.u_lock_detect.detect_q.phase_dipped)
    `PROBE(dut.u_seq.u_lock_detect.detect_q.gap_now)
    `PROBE(dut.u_seq.u_lock_detect.detect_q.gap_last)
    `PROBE(dut.u_seq.u_lock_detect.expect_q)
`endif
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  // Reset starts released and is asserted before the first clock edge, so
  // that every flop sees a reset edge. A register without reset is then still
  // unknown at the first check, before any clock can load it.
  initial begin
    #1;
    rst_n = 1'b0;
    #1;
    check("before the first clock");
    repeat (6) begin
      @(negedge clk);
      check("in reset");
    end
    rst_n = 1'b1;
    repeat (40) begin
      @(negedge clk);
      check("after reset");
    end

    // every register read once
    for (int address = 0; address < 16; address++) begin
      reg_addr = address[3:0];
      @(negedge clk);
      @(negedge clk);
      check("on a register read");
    end

    $display("reset_unknowns = %0d", unknowns);
    $display("reset test complete");
    $finish;
  end

endmodule
