// ============================================================================
// anchorclock_regs.sv     register block on a synchronous port
// ============================================================================
module anchorclock_regs
  import anchorclock_pkg::*;
(
  input  logic       clk_i,
  input  logic       rst_ni,

  // port
  input  logic [3:0] addr_i,
  input  logic [7:0] wdata_i,
  input  logic       we_i,
  output logic [7:0] rdata_o,

  // status
  input  logic       locked_i,
  input  logic       cal_done_i,
  input  logic       cal_fail_i,
  input  logic       lol_i,
  input  logic [2:0] band_i,
  input  logic       phok_i,
  input  logic [7:0] count_i,

  // control
  output logic       start_o,
  output logic       soft_reset_o,
  output logic       lol_clear_o,
  output logic       auto_o,
  output logic [1:0] sel_o,
  output logic       manual_o,
  output logic       oe_o,
  output logic [2:0] band_o,
  output logic [1:0] icp_o,
  output logic [7:0] target_o
);

  logic       auto_q, manual_q, oe_q;
  logic [1:0] sel_q, icp_q;
  logic [2:0] band_q;
  logic [7:0] target_q, rdata_q;
  logic       start_q, soft_reset_q, lol_clear_q;
  logic       write_ctrl, write_status;
  logic [7:0] ctrl, status;

  assign write_ctrl   = we_i && addr_i == ADDR_CTRL;
  assign write_status = we_i && addr_i == ADDR_STATUS;

  // ---------------------------------------------------------------------------
  // Writes
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      auto_q   <= 1'b0;
      sel_q    <= 2'd0;
      manual_q <= 1'b0;
      oe_q     <= 1'b0;
      band_q   <= 3'd0;
      icp_q    <= ICP_RESET;
      target_q <= TARGET_RESET;
    end else if (we_i) begin
      unique case (addr_i)
        ADDR_CTRL: begin
          auto_q   <= wdata_i[CTRL_AUTO];
          sel_q    <= wdata_i[CTRL_SEL_LSB +: 2];
          manual_q <= wdata_i[CTRL_MANUAL];
          oe_q     <= wdata_i[CTRL_OE];
        end
        ADDR_BAND:   band_q   <= wdata_i[2:0];
        ADDR_ICP:    icp_q    <= wdata_i[1:0];
        ADDR_TARGET: target_q <= wdata_i;
        default: ;
      endcase
    end
  end

  // self-clearing strobes
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      start_q      <= 1'b0;
      soft_reset_q <= 1'b0;
      lol_clear_q  <= 1'b0;
    end else begin
      start_q      <= write_ctrl && wdata_i[CTRL_START];
      soft_reset_q <= write_ctrl && wdata_i[CTRL_SOFT_RESET];
      lol_clear_q  <= write_status && wdata_i[STATUS_LOL];
    end
  end

  // ---------------------------------------------------------------------------
  // Reads
  // ---------------------------------------------------------------------------
  always_comb begin
    ctrl                         = 8'd0;
    ctrl[CTRL_AUTO]              = auto_q;
    ctrl[CTRL_SEL_LSB +: 2]      = sel_q;
    ctrl[CTRL_MANUAL]            = manual_q;
    ctrl[CTRL_OE]                = oe_q;

    status                       = 8'd0;
    status[STATUS_LOCKED]        = locked_i;
    status[STATUS_CAL_DONE]      = cal_done_i;
    status[STATUS_CAL_FAIL]      = cal_fail_i;
    status[STATUS_LOL]           = lol_i;
    status[STATUS_BAND_LSB +: 3] = band_i;
    status[STATUS_PHOK]          = phok_i;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rdata_q <= 8'd0;
    end else begin
      unique case (addr_i)
        ADDR_CTRL:   rdata_q <= ctrl;
        ADDR_STATUS: rdata_q <= status;
        ADDR_BAND:   rdata_q <= {5'd0, band_q};
        ADDR_ICP:    rdata_q <= {6'd0, icp_q};
        ADDR_TARGET: rdata_q <= target_q;
        ADDR_COUNT:  rdata_q <= count_i;
        ADDR_ID:     rdata_q <= ID_VALUE;
        default:     rdata_q <= 8'd0;
      endcase
    end
  end

  assign rdata_o      = rdata_q;
  assign start_o      = start_q;
  assign soft_reset_o = soft_reset_q;
  assign lol_clear_o  = lol_clear_q;
  assign auto_o       = auto_q;
  assign sel_o        = sel_q;
  assign manual_o     = manual_q;
  assign oe_o         = oe_q;
  assign band_o       = band_q;
  assign icp_o        = icp_q;
  assign target_o     = target_q;

endmodule
