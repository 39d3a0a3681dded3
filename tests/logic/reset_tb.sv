// ============================================================================
// reset_tb.sv     unknown outputs of the logic during and after reset
// ============================================================================
`timescale 1ns / 1ps

module reset_tb;

  logic       clk = 1'b0;
  logic       clk_fbh = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;

  logic [7:0] reg_rdata;
  logic       en, hold, oe, locked;
  logic [2:0] band;
  logic [1:0] icp, sel;

  int unsigned unknowns = 0;
  logic [7:0]  flagged = '0;
  string       names [8] = '{"reg_rdata_o", "en_o", "hold_o", "band_o",
                             "icp_o", "sel_o", "oe_o", "locked_o"};

  anchorclock_logic dut (
    .clk_i       (clk),
    .rst_ni      (rst_n),
    .clk_fbh_i   (clk_fbh),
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

  // CLK100 and an FBH slightly off it
  always #5.0 clk = ~clk;
  always #5.2 clk_fbh = ~clk_fbh;

  // one count for each output port that is ever unknown
  task automatic check(input string phase);
    logic [7:0] unknown;
    unknown = {$isunknown(locked), $isunknown(oe), $isunknown(sel), $isunknown(icp),
               $isunknown(band), $isunknown(hold), $isunknown(en), $isunknown(reg_rdata)};
    for (int i = 0; i < 8; i++) begin
      if (unknown[i] && !flagged[i]) begin
        flagged[i] = 1'b1;
        unknowns++;
        $display("unknown %s %s at %0t", names[i], phase, $time);
      end
    end
  endtask

  initial begin
    #1;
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
