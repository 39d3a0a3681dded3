// ============================================================================
// anchorclock_pkg.sv     constants of the anchorclock logic
// ============================================================================
package anchorclock_pkg;

  // ---------------------------------------------------------------------------
  // Sequencer timing, CLK100 cycles
  // ---------------------------------------------------------------------------
  parameter int unsigned STARTUP_CYCLES = 256;
  parameter int unsigned SETTLE_CYCLES  = 16;
  parameter int unsigned WINDOW_CYCLES  = 128;
  parameter int unsigned TIMEOUT_CYCLES = 4000;

  // windows in a row, after the anchor window, that set LOCKED
  parameter int unsigned LOCK_WINDOWS   = 6;

  // FB cycles of phase move that clear LOCKED, with and without PHOK low
  parameter int unsigned SLIP_CYCLES    = 1;
  parameter int unsigned DRIFT_CYCLES   = 2;

  // FBH half cycles between heartbeat changes that report a REF gap (4 in step)
  parameter int unsigned GAP_HALVES     = 6;

  // ---------------------------------------------------------------------------
  // Widths
  // ---------------------------------------------------------------------------
  parameter int unsigned FBH_WIDTH   = 10;
  parameter int unsigned SUM_WIDTH   = 16;
  parameter int unsigned TIMER_WIDTH = 16;

  // ---------------------------------------------------------------------------
  // Register map
  // ---------------------------------------------------------------------------
  typedef enum logic [3:0] {
    ADDR_CTRL   = 4'd0,
    ADDR_STATUS = 4'd1,
    ADDR_BAND   = 4'd2,
    ADDR_ICP    = 4'd3,
    ADDR_TARGET = 4'd4,
    ADDR_COUNT  = 4'd5,
    ADDR_ID     = 4'd6
  } reg_addr_e;

  // CTRL bits
  parameter int unsigned CTRL_START      = 0;
  parameter int unsigned CTRL_AUTO       = 1;
  parameter int unsigned CTRL_SEL_LSB    = 2;
  parameter int unsigned CTRL_MANUAL     = 4;
  parameter int unsigned CTRL_OE         = 5;
  parameter int unsigned CTRL_SOFT_RESET = 7;

  // STATUS bits
  parameter int unsigned STATUS_LOCKED   = 0;
  parameter int unsigned STATUS_CAL_DONE = 1;
  parameter int unsigned STATUS_CAL_FAIL = 2;
  parameter int unsigned STATUS_LOL      = 3;
  parameter int unsigned STATUS_BAND_LSB = 4;
  parameter int unsigned STATUS_PHOK     = 7;

  // reset values
  parameter logic [7:0] ID_VALUE     = 8'hAC;
  parameter logic [7:0] TARGET_RESET = 8'd128;
  parameter logic [1:0] ICP_RESET    = 2'd1;

  // ---------------------------------------------------------------------------
  // Gray code
  // ---------------------------------------------------------------------------
  function automatic logic [FBH_WIDTH-1:0] bin_to_gray(logic [FBH_WIDTH-1:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [FBH_WIDTH-1:0] gray_to_bin(logic [FBH_WIDTH-1:0] value);
    logic [FBH_WIDTH-1:0] result;
    result[FBH_WIDTH-1] = value[FBH_WIDTH-1];
    for (int i = FBH_WIDTH - 2; i >= 0; i--) begin
      result[i] = result[i+1] ^ value[i];
    end
    return result;
  endfunction

endpackage
