// Synthesiser control logic

module pll_ctrl #(
  parameter int          START_CYCLES       = 256,
  parameter int          SEARCH_SETTLE      = 32,
  parameter int          SEARCH_COUNT       = 512,
  parameter int          SEARCH_TARGET      = 1024,
  parameter int          BAND_TOLERANCE     = 8,
  parameter int          TRIM_SETTLE        = 64,
  parameter int          TRIM_COUNT         = 4096,
  parameter int          CLOSE_FORCE_CYCLES = 64,
  parameter int          CLOSE_CYCLES       = 128,
  parameter int          LOCK_WINDOW        = 256,
  parameter int          LOCK_EXPECTED      = 512,
  parameter int          LOCK_TIMEOUT       = 32,
  parameter int          WATCHDOG_CYCLES    = 16,
  parameter logic [15:0] BW_TARGET_RESET    = 16'd1704
) (
  input  logic       logic_ck,
  input  logic       rst_n,
  input  logic       fb_ck,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [5:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       pready,
  output logic [3:0] band,
  output logic [3:0] dbl_band,
  output logic [3:0] cp_trim,
  output logic [1:0] frc,
  output logic       pfd_en,
  output logic       bias_en,
  output logic       lock,
  output logic       irq
);

  localparam int COUNT_WIDTH = 16;

  logic logic_rst_n;
  logic fb_rst_n;

  logic [COUNT_WIDTH-1:0] fb_gray;
  logic [COUNT_WIDTH-1:0] count;
  logic [COUNT_WIDTH-1:0] kvco;
  logic                   count_mark;
  logic                   count_take;
  logic                   count_ready;

  logic heartbeat;
  logic ref_ack;
  logic ref_missing;
  logic ref_event;

  logic       enable;
  logic       restart;
  logic       auto_relock;
  logic       manual_band;
  logic       manual_trim;
  logic [3:0] band_manual;
  logic [3:0] dbl_offset;
  logic [3:0] trim_manual;
  logic [15:0] bw_target;
  logic [3:0] lock_windows;
  logic [1:0] lock_tolerance;
  logic       lost;
  logic       ref_lost;

  logic       locked;
  logic       lost_event;
  logic       cal_done;
  logic       band_fail;
  logic       trim_fail;
  logic       lock_timeout;
  logic [3:0] state_code;

  // Resets
  reset_sync u_logic_reset (
    .clk(logic_ck),
    .rst_n(rst_n),
    .rst_sync_n(logic_rst_n)
  );

  reset_sync u_fb_reset (
    .clk(fb_ck),
    .rst_n(rst_n),
    .rst_sync_n(fb_rst_n)
  );

  // Feedback clock domain
  fb_counter #(.WIDTH(COUNT_WIDTH)) u_fb_counter (
    .clk(fb_ck),
    .rst_n(fb_rst_n),
    .gray(fb_gray)
  );

  ref_watchdog #(.LIMIT(WATCHDOG_CYCLES)) u_watchdog (
    .clk(fb_ck),
    .rst_n(fb_rst_n),
    .heartbeat(heartbeat),
    .ack(ref_ack),
    .ref_missing(ref_missing)
  );

  // Logic clock domain
  ref_link u_ref_link (
    .clk(logic_ck),
    .rst_n(logic_rst_n),
    .ref_missing(ref_missing),
    .heartbeat(heartbeat),
    .ack(ref_ack),
    .ref_event(ref_event)
  );

  count_sampler #(.WIDTH(COUNT_WIDTH)) u_sampler (
    .clk(logic_ck),
    .rst_n(logic_rst_n),
    .gray_async(fb_gray),
    .mark(count_mark),
    .take(count_take),
    .count(count),
    .ready(count_ready)
  );

  ctrl_regs #(.BW_TARGET_RESET(BW_TARGET_RESET)) u_regs (
    .clk(logic_ck),
    .rst_n(logic_rst_n),
    .psel(psel),
    .penable(penable),
    .pwrite(pwrite),
    .paddr(paddr),
    .pwdata(pwdata),
    .prdata(prdata),
    .locked(lock),
    .cal_done(cal_done),
    .band_fail(band_fail),
    .trim_fail(trim_fail),
    .lock_timeout(lock_timeout),
    .lost_event(lost_event),
    .ref_event(ref_event),
    .ref_pending(ref_ack),
    .band(band),
    .cp_trim(cp_trim),
    .kvco(kvco),
    .count(count),
    .state(state_code),
    .enable(enable),
    .restart(restart),
    .auto_relock(auto_relock),
    .manual_band(manual_band),
    .manual_trim(manual_trim),
    .band_manual(band_manual),
    .dbl_offset(dbl_offset),
    .trim_manual(trim_manual),
    .bw_target(bw_target),
    .lock_windows(lock_windows),
    .lock_tolerance(lock_tolerance),
    .lost(lost),
    .ref_lost(ref_lost)
  );

  ctrl_seq #(
    .START_CYCLES(START_CYCLES),
    .SEARCH_SETTLE(SEARCH_SETTLE),
    .SEARCH_COUNT(SEARCH_COUNT),
    .SEARCH_TARGET(SEARCH_TARGET),
    .BAND_TOLERANCE(BAND_TOLERANCE),
    .TRIM_SETTLE(TRIM_SETTLE),
    .TRIM_COUNT(TRIM_COUNT),
    .CLOSE_FORCE_CYCLES(CLOSE_FORCE_CYCLES),
    .CLOSE_CYCLES(CLOSE_CYCLES),
    .LOCK_WINDOW(LOCK_WINDOW),
    .LOCK_EXPECTED(LOCK_EXPECTED),
    .LOCK_TIMEOUT(LOCK_TIMEOUT),
    .COUNT_WIDTH(COUNT_WIDTH)
  ) u_seq (
    .clk(logic_ck),
    .rst_n(logic_rst_n),
    .enable(enable),
    .restart(restart),
    .auto_relock(auto_relock),
    .manual_band(manual_band),
    .manual_trim(manual_trim),
    .band_manual(band_manual),
    .trim_manual(trim_manual),
    .dbl_offset(dbl_offset),
    .bw_target(bw_target),
    .lock_windows(lock_windows),
    .lock_tolerance(lock_tolerance),
    .ref_event(ref_event),
    .mark(count_mark),
    .take(count_take),
    .count_ready(count_ready),
    .count(count),
    .band(band),
    .dbl_band(dbl_band),
    .cp_trim(cp_trim),
    .frc(frc),
    .pfd_en(pfd_en),
    .bias_en(bias_en),
    .locked(locked),
    .lost_event(lost_event),
    .cal_done(cal_done),
    .band_fail(band_fail),
    .trim_fail(trim_fail),
    .lock_timeout(lock_timeout),
    .kvco(kvco),
    .state_code(state_code)
  );

  // Drop lock and raise irq from the feedback domain, which runs with the reference stopped
  assign lock   = locked && !ref_missing;
  assign irq    = lost || ref_lost || band_fail || trim_fail || lock_timeout || ref_missing;
  assign pready = 1'b1;

endmodule
