// Synthesiser model with the control logic

`timescale 1ps/1fs

module pll_model;
  import pll_model_pkg::*;

  localparam real US = 1e-6;
  localparam int  WINDOW = 256;
  localparam int  HISTORY = 64;
  localparam real ACQUIRED_PS = 5.0;

  // Mode and settings
  string mode;
  string params_file;
  int    cycle_limit;
  int    hold_cycles;
  real   time_limit;

  // Reference
  logic ref_run = 0;
  logic ref_stop = 0;
  real  f_ref_now = 0.0;
  real  ref_offset = 0.0;
  real  pm_amp = 0.0;
  real  pm_freq = 0.0;
  real  pm_t0 = 0.0;
  real  jitter = 0.0;
  real  rise_delay = 0.0;
  real  fall_delay = 0.0;
  logic ref_ck;
  logic logic_ck;
  real  t_nominal;
  real  t_shift;

  // Loop
  logic        ready = 0;
  logic        up;
  logic        dn;
  real         i_pump;
  logic        forced;
  real         v_ladder;
  real         r_ladder;
  int          preset_id = 0;
  real         preset_v1 = 0.0;
  real         preset_v2 = 0.0;
  segment_t    seg;
  trajectory_t traj;
  logic        fb_divided;
  logic        fb_pass = 1;
  logic        fb_ck;
  real         f_out;
  logic        dbl_locked;

  // Control logic
  logic       rst_n = 0;
  logic       psel = 0;
  logic       penable = 0;
  logic       pwrite = 0;
  logic [5:0] paddr = 0;
  logic [7:0] pwdata = 0;
  logic [7:0] prdata;
  logic       pready;
  logic [3:0] band_logic;
  logic [3:0] dbl_band_logic;
  logic [3:0] trim_logic;
  logic [1:0] frc_logic;
  logic       pfd_en_logic;
  logic       bias_en;
  logic       lock;
  logic       irq;

  // Logic bypass for the step response, preset loops and force sequences
  logic       bypass = 0;
  logic [3:0] band_set = 4'd8;
  logic [3:0] trim_set = 4'd5;
  logic [1:0] frc_set = 2'd0;
  logic       pfd_en_set = 0;

  logic [3:0] band;
  logic [3:0] dbl_band;
  logic [3:0] trim;
  logic [1:0] frc;
  logic       pfd_en;

  assign band = bypass ? band_set : band_logic;
  assign dbl_band = bypass ? band_set : dbl_band_logic;
  assign trim = bypass ? trim_set : trim_logic;
  assign frc = bypass ? frc_set : frc_logic;
  assign pfd_en = bypass ? pfd_en_set : pfd_en_logic;

  reference_model u_reference (
    .run(ref_run), .stop(ref_stop), .f_ref_now, .offset(ref_offset), .pm_amp, .pm_freq, .pm_t0,
    .jitter, .rise_delay, .fall_delay, .ref_ck, .logic_ck, .t_nominal, .t_shift
  );

  pfd_model u_pfd (.ref_ck, .fb_ck, .enable(pfd_en), .trim, .up, .dn);

  cp_model u_cp (.ready, .up, .dn, .trim, .frc, .i_out(i_pump), .forced, .v_ladder, .r_ladder);

  lpf_model u_lpf (
    .ready, .i_in(i_pump), .forced, .v_ladder, .r_ladder, .preset_id, .preset_v1, .preset_v2,
    .seg
  );

  vco_model u_vco (.seg, .band, .traj);

  divider_model u_divider (.ready, .traj, .fb_ck(fb_divided));

  // Gate the divider's output for the missing-edge cases, only while it is low
  assign fb_ck = fb_divided && fb_pass;

  doubler_model u_doubler (.traj, .dbl_band, .f_out, .locked(dbl_locked));

  pll_ctrl u_ctrl (
    .logic_ck, .rst_n, .fb_ck, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .band(band_logic), .dbl_band(dbl_band_logic), .cp_trim(trim_logic), .frc(frc_logic),
    .pfd_en(pfd_en_logic), .bias_en, .lock, .irq
  );

  // Phase error record
  int   pairs;
  real  pair_t;
  real  pair_error;
  logic pair_missing;
  real  history[HISTORY];
  int   history_count = 0;
  int   missing_count = 0;

  phase_monitor u_monitor (
    .ref_ck, .fb_ck, .count(pairs), .t_ref(pair_t), .error(pair_error), .missing(pair_missing)
  );

  always @(pairs) begin
    if (pair_missing) begin
      missing_count++;
    end else begin
      history[history_count % HISTORY] = pair_error;
      history_count++;
    end
  end

  // Lock edges
  int  lock_rises = 0;
  int  lock_falls = 0;
  real t_first_lock = -1.0;
  always @(posedge lock) begin
    lock_rises++;
    if (t_first_lock < 0) t_first_lock = now();
  end
  always @(negedge lock) lock_falls++;

  int fb_edges = 0;
  always @(posedge fb_ck) fb_edges++;

  // Bank or trim moves with the loop closed
  // Sample mid-cycle, since the logic moves on the rising edge. A change counts when pfd_en was
  // high at the sample before it or at the sample that first sees it.
  int         closed_moves = 0;
  logic [3:0] band_seen = 4'd8;
  logic [3:0] dbl_band_seen = 4'd8;
  logic [3:0] trim_seen = 4'd5;
  logic       pfd_en_seen = 0;

  always @(negedge logic_ck) begin
    if (!bypass && (band_logic != band_seen || dbl_band_logic != dbl_band_seen
                    || trim_logic != trim_seen) && (pfd_en_logic || pfd_en_seen)) begin
      closed_moves++;
      $fdisplay(32'h8000_0002, "pllmodel: band %0d, dbl_band %0d, trim %0d at %.6f us with the loop closed",
                band_logic, dbl_band_logic, trim_logic, now() / US);
    end
    band_seen = band_logic;
    dbl_band_seen = dbl_band_logic;
    trim_seen = trim_logic;
    pfd_en_seen = pfd_en_logic;
  end

  // Slips done when lock first falls
  int slips_done = 0;
  int fell_after_slips = -1;
  bit watch_slips = 0;
  always @(negedge lock) if (watch_slips && fell_after_slips < 0) fell_after_slips = slips_done;

  // Errors and vctrl from the last loop closing to the first lock after it
  real t_close = -1.0;
  real acquire_t[$];
  real acquire_error[$];
  bit  acquire_missing[$];
  real vctrl_low;
  real vctrl_high;

  always @(posedge pfd_en) begin
    t_close = now();
    acquire_t.delete();
    acquire_error.delete();
    acquire_missing.delete();
    vctrl_low = vctrl_at(seg, now());
    vctrl_high = vctrl_low;
  end

  always @(pairs) begin
    if (pfd_en && t_close >= 0 && t_first_lock < 0) begin
      automatic real v = vctrl_at(seg, now());
      acquire_t.push_back(pair_t);
      acquire_error.push_back(pair_error);
      acquire_missing.push_back(pair_missing);
      if (v < vctrl_low) vctrl_low = v;
      if (v > vctrl_high) vctrl_high = v;
    end
  end

  // Output lines

  function automatic void figure(string name, real value);
    $display("%s = %.9g", name, value);
  endfunction

  function automatic void count_figure(string name, longint value);
    $display("%s = %0d", name, value);
  endfunction

  function automatic void none_figure(string name);
    $display("%s = none", name);
  endfunction

  // Simulated-time guard
  initial begin
    wait (ready);
    #(time_limit / PS);
    $fdisplay(32'h8000_0002, "pllmodel: error: mode %s passed its %.3g us of simulated time",
              mode, time_limit / US);
    $fatal(1, "simulated time limit");
  end

  // APB access, one setup and one access cycle

  task automatic apb_write(input logic [5:0] address, input logic [7:0] data);
    @(posedge logic_ck);
    psel <= 1;
    penable <= 0;
    pwrite <= 1;
    paddr <= address;
    pwdata <= data;
    @(posedge logic_ck);
    penable <= 1;
    @(posedge logic_ck);
    psel <= 0;
    penable <= 0;
    pwrite <= 0;
  endtask

  task automatic apb_read(input logic [5:0] address, output logic [7:0] data);
    @(posedge logic_ck);
    psel <= 1;
    penable <= 0;
    pwrite <= 0;
    paddr <= address;
    @(posedge logic_ck);
    penable <= 1;
    @(negedge logic_ck);
    data = prdata;
    if (!pready) begin
      $fdisplay(32'h8000_0002, "pllmodel: error: pready low in a read of 0x%02h", address);
      $fatal(1, "pready low");
    end
    @(posedge logic_ck);
    psel <= 0;
    penable <= 0;
  endtask

  task automatic read_word(input logic [5:0] address, output int value);
    logic [7:0] low, high;
    apb_read(address, low);
    apb_read(address + 6'd1, high);
    value = {high, low};
  endtask

  // Sequencing helpers

  task automatic logic_cycles(int cycles);
    repeat (cycles) @(posedge logic_ck);
  endtask

  real t_release;

  task automatic reset_logic();
    rst_n = 0;
    logic_cycles(4);
    @(negedge logic_ck);
    rst_n = 1;
    t_release = now();
  endtask

  // Wait for lock at most limit logic cycles, and return the cycles waited
  task automatic wait_lock(input int limit, output int waited);
    waited = 0;
    while (!lock && waited < limit) begin
      @(posedge logic_ck);
      waited++;
    end
  endtask

  task automatic cold_start(output int waited);
    ref_run = 1;
    reset_logic();
    wait_lock(cycle_limit, waited);
  endtask

  function automatic real history_mean();
    real sum = 0.0;
    int  n = (history_count < HISTORY) ? history_count : HISTORY;
    for (int k = 0; k < n; k++) sum += history[k];
    return (n > 0) ? sum / n : 0.0;
  endfunction

  // Time from the loop closing to the last error, before lock, that lies more than
  // ACQUIRED_PS from the static error of the hold that follows
  function automatic real acquisition_time();
    real settled = history_mean();
    real t_last = t_close;
    if (t_close < 0 || t_first_lock < 0) return -1.0;
    foreach (acquire_t[k]) begin
      real offset = acquire_error[k] - settled;
      if (acquire_missing[k] || offset > ACQUIRED_PS * PS || -offset > ACQUIRED_PS * PS)
        t_last = acquire_t[k];
    end
    return t_last - t_close;
  endfunction

  function automatic real history_peak();
    real peak = 0.0;
    int  n = (history_count < HISTORY) ? history_count : HISTORY;
    for (int k = 0; k < n; k++) begin
      if (history[k] > peak) peak = history[k];
      if (-history[k] > peak) peak = -history[k];
    end
    return peak;
  endfunction

  // Registers and outputs after a run
  task automatic report_state();
    logic [7:0] status, ctrl, state;
    int         kvco, count;
    apb_read(6'h01, status);
    apb_read(6'h00, ctrl);
    apb_read(6'h0C, state);
    read_word(6'h07, kvco);
    read_word(6'h09, count);
    count_figure("locked", lock);
    if (t_first_lock >= 0) figure("lock_time_us", (t_first_lock - t_release) / US);
    else none_figure("lock_time_us");
    count_figure("lock_rises", lock_rises);
    count_figure("lock_falls", lock_falls);
    count_figure("band", band);
    count_figure("dbl_band", dbl_band);
    count_figure("trim", trim);
    count_figure("frc", frc);
    count_figure("pfd_en", pfd_en);
    count_figure("bias_en", bias_en);
    count_figure("irq", irq);
    count_figure("kvco_count", kvco);
    count_figure("count", count);
    count_figure("status", status);
    count_figure("ctrl", ctrl);
    count_figure("state", state);
    count_figure("status_locked", status[0]);
    count_figure("lost", status[1]);
    count_figure("ref_lost", status[2]);
    count_figure("cal_done", status[3]);
    count_figure("band_fail", status[4]);
    count_figure("trim_fail", status[5]);
    count_figure("lock_timeout", status[6]);
    figure("vctrl_v", vctrl_at(seg, now()));
    figure("f_out_ghz", f_out / 1e9);
    count_figure("dbl_locked", dbl_locked);
    figure("phase_error_ps", history_mean() / PS);
    figure("phase_error_peak_ps", history_peak() / PS);
    count_figure("missing_edges", missing_count);
    figure("sim_time_us", now() / US);
  endtask

  // Modes

  task automatic run_coldstart();
    int  waited;
    real acquisition;
    cold_start(waited);
    count_figure("wait_cycles", waited);
    if (lock) logic_cycles(hold_cycles);
    acquisition = acquisition_time();
    if (acquisition >= 0) begin
      figure("acquisition_us", acquisition / US);
      figure("acquisition_vctrl_low_v", vctrl_low);
      figure("acquisition_vctrl_high_v", vctrl_high);
    end else begin
      none_figure("acquisition_us");
      none_figure("acquisition_vctrl_low_v");
      none_figure("acquisition_vctrl_high_v");
    end
    count_figure("rail_clamps", u_lpf.clamps);
    report_state();
  endtask

  task automatic run_manual();
    int band_manual, trim_manual, waited;
    if (!$value$plusargs("band=%d", band_manual)) band_manual = 8;
    if (!$value$plusargs("trim=%d", trim_manual)) trim_manual = 5;
    ref_run = 1;
    reset_logic();
    apb_write(6'h02, 8'(band_manual));
    apb_write(6'h04, 8'(trim_manual));
    apb_write(6'h00, 8'h1F);
    lock_rises = 0;
    t_first_lock = -1.0;
    wait_lock(cycle_limit, waited);
    count_figure("wait_cycles", waited);
    if (lock) logic_cycles(hold_cycles);
    report_state();
  endtask

  task automatic run_registers();
    logic [7:0] data;
    logic [5:0] reads[16] = '{6'h00, 6'h01, 6'h02, 6'h03, 6'h04, 6'h05, 6'h06, 6'h07, 6'h08,
                              6'h09, 6'h0A, 6'h0B, 6'h0C, 6'h0D, 6'h1F, 6'h3F};
    logic [5:0] addresses[12] = '{6'h05, 6'h06, 6'h0B, 6'h0B, 6'h03, 6'h03, 6'h03, 6'h07,
                                  6'h09, 6'h0C, 6'h3F, 6'h00};
    logic [7:0] values[12] = '{8'h34, 8'h12, 8'h2A, 8'hFF, 8'h0F, 8'h07, 8'hF8, 8'hAA, 8'h55,
                               8'hFF, 8'hFF, 8'h07};
    ref_run = 1;
    reset_logic();

    // read every register straight after reset
    foreach (reads[k]) begin
      apb_read(reads[k], data);
      $display("reset[%0d] = %0d %0d", k, reads[k], data);
    end

    // write, then read back with the band outputs
    foreach (addresses[k]) begin
      apb_write(addresses[k], values[k]);
      logic_cycles(2);
      apb_read(addresses[k], data);
      $display("write[%0d] = %0d %0d %0d %0d %0d", k, addresses[k], values[k], data, band_logic,
               dbl_band_logic);
    end
  endtask

  task automatic run_refstop();
    int waited, fb_start, unlock_fb, watch_fb;
    logic lock_before, irq_before;
    logic [7:0] status, cleared;
    if (!$value$plusargs("watch_fb=%d", watch_fb)) watch_fb = 64;
    cold_start(waited);
    if (lock) logic_cycles(hold_cycles);
    lock_before = lock;
    irq_before = irq;

    // stop the reference and count fb_ck cycles until lock drops
    ref_stop = 1;
    fb_start = fb_edges;
    unlock_fb = -1;
    while (fb_edges - fb_start < watch_fb) begin
      @(posedge fb_ck or negedge lock);
      if (!lock && unlock_fb < 0) unlock_fb = fb_edges - fb_start;
    end
    count_figure("lock_before", lock_before);
    count_figure("irq_before", irq_before);
    count_figure("lock_stopped", lock);
    count_figure("irq_stopped", irq);
    count_figure("unlock_fb_cycles", unlock_fb);

    // restart it, then read and clear ref_lost
    ref_stop = 0;
    apb_read(6'h01, status);
    apb_write(6'h01, 8'h04);
    apb_read(6'h01, cleared);
    count_figure("status_restarted", status);
    count_figure("ref_lost_restarted", status[2]);
    count_figure("ref_lost_cleared", cleared[2]);
  endtask

  task automatic run_duty();
    int  waited, windows;
    real skew, centre;
    if (!$value$plusargs("windows=%d", windows)) windows = 64;
    if (!$value$plusargs("skew_ps=%f", skew)) skew = 20.0;
    skew *= PS;
    cold_start(waited);
    if (lock) logic_cycles(hold_cycles);
    centre = history_mean();
    figure("fb_offset_ps", centre / PS);
    lock_falls = 0;

    // put fb_ck edges inside the low phase of logic_ck, then inside its high phase
    rise_delay = centre + skew;
    fall_delay = centre - skew;
    logic_cycles(windows / 2 * WINDOW);
    rise_delay = centre - skew;
    fall_delay = centre + skew;
    logic_cycles(windows / 2 * WINDOW);
    rise_delay = 0.0;
    fall_delay = 0.0;
    report_state();
  endtask

  task automatic run_aligned();
    int  waited, windows, seed_value, early = 0, late = 0, seen;
    real spread;
    if (!$value$plusargs("windows=%d", windows)) windows = 10000;
    if (!$value$plusargs("jitter_ps=%f", spread)) spread = 0.5;
    if (!$value$plusargs("seed=%d", seed_value)) seed_value = 1;
    seed(longint'(seed_value));
    cold_start(waited);
    if (lock) logic_cycles(hold_cycles);
    figure("fb_offset_ps", history_mean() / PS);
    lock_falls = 0;
    jitter = spread * PS;

    // count which side of the reference edge each fb_ck edge falls
    fork
      logic_cycles(windows * WINDOW);
      forever begin
        @(pairs);
        if (!pair_missing) begin
          if (pair_error < 0) early++;
          else late++;
        end
      end
    join_any
    disable fork;
    jitter = 0.0;
    count_figure("windows", windows);
    count_figure("fb_early", early);
    count_figure("fb_late", late);
    report_state();
  endtask

  task automatic run_jump();
    int  waited, band_before, ramp_cycles, fell = 0, relock = 0;
    real jump, ramp_us, t_jump, t_fall, v_fall;
    if (!$value$plusargs("jump_pct=%f", jump)) jump = 2.0;
    if (!$value$plusargs("ramp_us=%f", ramp_us)) ramp_us = 0.0;
    cold_start(waited);
    if (lock) logic_cycles(hold_cycles);
    band_before = band;
    count_figure("lock_before", lock);
    count_figure("band_before", band_before);

    // step or ramp the reference frequency, one logic cycle a step
    t_jump = now();
    ramp_cycles = int'(ramp_us * US * f_ref / 2.0);
    for (int k = 0; k < cycle_limit + ramp_cycles && !relock; k++) begin
      if (k < ramp_cycles) f_ref_now = f_ref * (1.0 + jump / 100.0 * (k + 1) / ramp_cycles);
      else f_ref_now = f_ref * (1.0 + jump / 100.0);
      @(posedge logic_ck);
      if (!lock && !fell) begin
        fell = 1;
        t_fall = now();
        v_fall = vctrl_at(seg, now());
      end
      if (fell && lock) relock = 1;
    end
    count_figure("lock_fell", fell);
    if (fell) begin
      figure("fall_time_us", (t_fall - t_jump) / US);
      figure("vctrl_at_fall_v", v_fall);
    end else begin
      none_figure("fall_time_us");
      none_figure("vctrl_at_fall_v");
    end
    if (relock) figure("relock_time_us", (now() - t_jump) / US);
    else none_figure("relock_time_us");
    if (relock) logic_cycles(hold_cycles);
    report_state();
  endtask

  // Hold fb_ck low through the divider's next rising edges
  task automatic drop_edges(int edges);
    @(negedge fb_divided);
    fb_pass = 0;
    repeat (edges) @(posedge fb_divided);
    @(negedge fb_divided);
    fb_pass = 1;
  endtask

  // Cold start and hold, then report lock and irq before edges go missing
  task automatic lock_before_drops();
    int waited;
    cold_start(waited);
    if (lock) logic_cycles(hold_cycles);
    count_figure("lock_before", lock);
    count_figure("irq_before", irq);
  endtask

  // Missing fb_ck edges in lock, seen by the PFD, the logic and the monitor alike
  task automatic run_drop();
    int  edges, watch, missing_before, fell = 0, opened = 0, relock = 0;
    real t_fall;
    if (!$value$plusargs("edges=%d", edges)) edges = 1;
    if (!$value$plusargs("watch=%d", watch)) watch = 8192;
    lock_before_drops();

    // drop the edges, then watch the lock windows and any restart
    missing_before = missing_count;
    lock_falls = 0;
    drop_edges(edges);
    for (int k = 0; k < watch || (fell && !relock && k < watch + cycle_limit); k++) begin
      @(posedge logic_ck);
      if (!lock && !fell) begin
        fell = 1;
        t_fall = now();
      end
      if (fell && !pfd_en) opened = 1;
      if (opened && lock) relock = 1;
    end
    count_figure("edges_dropped", edges);
    count_figure("missing_after_drop", missing_count - missing_before);
    count_figure("lock_fell", fell);
    count_figure("loop_opened", opened);
    if (relock) figure("relock_time_us", (now() - t_fall) / US);
    else none_figure("relock_time_us");
    report_state();
  endtask

  // Single fb_ck slips in lock, a set number of fb_ck cycles apart, then an optional gross loss
  task automatic run_slips();
    int slips, edges, spacing, lead, final_edges, final_gap, watch, missing_before;
    int fell_final = 0;
    if (!$value$plusargs("slips=%d", slips)) slips = 3;
    if (!$value$plusargs("edges=%d", edges)) edges = 1;
    if (!$value$plusargs("spacing=%d", spacing)) spacing = 1024;
    if (!$value$plusargs("lead=%d", lead)) lead = 16;
    if (!$value$plusargs("final=%d", final_edges)) final_edges = 0;
    if (!$value$plusargs("final_gap=%d", final_gap)) final_gap = 4096;
    if (!$value$plusargs("watch=%d", watch)) watch = 4096;
    lock_before_drops();

    // start a few fb_ck cycles after a lock window's count is taken; without lock there are
    // no lock windows to wait for, and the case fails on lock_before
    missing_before = missing_count;
    lock_falls = 0;
    if (lock) begin
      watch_slips = 1;
      @(posedge u_ctrl.count_ready);
      repeat (lead) @(posedge fb_divided);

      // wait out the spacing by time, since waiting on every fb_ck edge costs more than the loop
      for (int k = 0; k < slips && lock_falls == 0; k++) begin
        if (k > 0) #((spacing - 1) / f_ref / PS);
        if (lock_falls == 0) begin
          drop_edges(edges);
          slips_done++;
        end
      end

      // a gross loss in the same direction, while still locked
      if (final_edges > 0) begin
        #(final_gap / f_ref / PS);
        watch_slips = 0;
        if (lock_falls == 0) begin
          drop_edges(final_edges);
          logic_cycles(watch);
          fell_final = lock_falls > 0;
        end
      end else begin
        logic_cycles(watch);
        watch_slips = 0;
      end
    end
    count_figure("slips_done", slips_done);
    count_figure("slip_edges", edges);
    count_figure("fell_after_slips", fell_after_slips);
    count_figure("final_edges", final_edges);
    count_figure("fell_after_final", fell_final);
    count_figure("missing_after_slips", missing_count - missing_before);
    report_state();
  endtask

  // BAND, CP_TRIM and DBL_OFFSET written in lock after a manual start, then a restart
  task automatic run_lockwrite();
    int   waited, band_value, trim_value, band_write, trim_write, offset_write, windows;
    logic lock_before;
    int   band_before, dbl_band_before, trim_before;
    if (!$value$plusargs("band=%d", band_value)) band_value = 8;
    if (!$value$plusargs("trim=%d", trim_value)) trim_value = 5;
    if (!$value$plusargs("band_write=%d", band_write)) band_write = band_value + 1;
    if (!$value$plusargs("trim_write=%d", trim_write)) trim_write = trim_value + 2;
    if (!$value$plusargs("offset_write=%d", offset_write)) offset_write = 1;
    if (!$value$plusargs("windows=%d", windows)) windows = 32;

    // lock on the manual band and trim
    ref_run = 1;
    reset_logic();
    apb_write(6'h02, 8'(band_value));
    apb_write(6'h04, 8'(trim_value));
    apb_write(6'h00, 8'h1F);
    wait_lock(cycle_limit, waited);
    if (lock) logic_cycles(hold_cycles);
    lock_before = lock;
    band_before = band;
    dbl_band_before = dbl_band;
    trim_before = trim;

    // write all three in lock and hold
    lock_falls = 0;
    apb_write(6'h02, 8'(band_write));
    apb_write(6'h04, 8'(trim_write));
    apb_write(6'h03, 8'(offset_write));
    logic_cycles(windows * WINDOW);
    count_figure("lock_before", lock_before);
    count_figure("band_before", band_before);
    count_figure("dbl_band_before", dbl_band_before);
    count_figure("trim_before", trim_before);
    count_figure("written_locked", lock);
    count_figure("written_falls", lock_falls);
    count_figure("written_band", band);
    count_figure("written_dbl_band", dbl_band);
    count_figure("written_trim", trim);

    // restart, which takes the written values
    apb_write(6'h00, 8'h1F);
    logic_cycles(4);
    lock_rises = 0;
    t_first_lock = -1.0;
    wait_lock(cycle_limit, waited);
    if (lock) logic_cycles(hold_cycles);
    count_figure("restart_locked", lock);
    count_figure("restart_band", band);
    count_figure("restart_dbl_band", dbl_band);
    count_figure("restart_trim", trim);
    report_state();
  endtask

  // A CTRL write while calibration runs, then a restart that takes the written bits
  task automatic run_calwrite();
    int         waited, at_state, delay, band_value, trim_value, ctrl_value;
    logic [7:0] state;
    if (!$value$plusargs("at_state=%d", at_state)) at_state = 2;
    if (!$value$plusargs("delay=%d", delay)) delay = 100;
    if (!$value$plusargs("band=%d", band_value)) band_value = 8;
    if (!$value$plusargs("trim=%d", trim_value)) trim_value = 5;
    if (!$value$plusargs("ctrl=%d", ctrl_value)) ctrl_value = 8'h0D;
    ref_run = 1;
    reset_logic();
    apb_write(6'h02, 8'(band_value));
    apb_write(6'h04, 8'(trim_value));

    // write CTRL a set time into the chosen state
    state = 0;
    for (int k = 0; k < cycle_limit && state != 8'(at_state); k++) apb_read(6'h0C, state);
    logic_cycles(delay);
    apb_read(6'h0C, state);
    count_figure("write_state", state);
    apb_write(6'h00, 8'(ctrl_value));
    wait_lock(cycle_limit, waited);
    count_figure("wait_cycles", waited);
    if (lock) logic_cycles(hold_cycles);
    report_state();

    // restart, and read what the second calibration chose
    apb_write(6'h00, 8'(ctrl_value) | 8'h02);
    logic_cycles(4);
    wait_lock(cycle_limit, waited);
    count_figure("restart_locked", lock);
    count_figure("restart_band", band);
    count_figure("restart_trim", trim);
  endtask

  // Step response with the logic bypassed
  task automatic run_step();
    int  cycles, band_code, trim_code, printed = 0, index = 0;
    real vctrl, vc1, t_on, step;
    bypass = 1;
    if (!$value$plusargs("band=%d", band_code)) band_code = 8;
    if (!$value$plusargs("trim=%d", trim_code)) trim_code = 5;
    if (!$value$plusargs("vctrl=%f", vctrl)) vctrl = vdd / 2.0;
    if (!$value$plusargs("vc1=%f", vc1)) vc1 = vctrl;
    if (!$value$plusargs("t_on=%f", t_on)) t_on = 0.5 / f_ref;
    if (!$value$plusargs("step_ps=%f", step)) step = 100.0;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 50;
    band_set = 4'(band_code);
    trim_set = 4'(trim_code);

    // Preset the filter and place the reference so that the first error is t_static - step_ps,
    // a step from the loop's own equilibrium that the PFD sees as -step_ps. A negative step
    // starts the pump's first pulse before that fb_ck edge, which then comes slightly early.
    preset_v1 = vc1;
    preset_v2 = vctrl;
    preset_id++;
    ref_offset = t_fb_delay + step * PS - t_static;
    ref_run = 1;
    fork
      begin
        #(t_on / PS);
        pfd_en_set = 1;
      end
    join_none

    // print each reference cycle's error
    while (printed < cycles) begin
      @(pairs);
      index++;
      if (pair_t >= t_on) begin
        if (pair_missing) $display("cycle[%0d] = %.6f none", printed, pair_t * 1e9);
        else $display("cycle[%0d] = %.6f %.6f", printed, pair_t * 1e9, pair_error / PS);
        printed++;
      end
    end
    figure("vctrl_v", vctrl_at(seg, now()));
  endtask

  // The close's force sequence with the logic bypassed: from the high force's settled level,
  // force mid for t_mid, then force off with the PFD still disabled
  task automatic run_close();
    int  band_code, trim_code;
    real t_mid, t_later, settled, t_off, cycles_on;
    bypass = 1;
    if (!$value$plusargs("band=%d", band_code)) band_code = 8;
    if (!$value$plusargs("trim=%d", trim_code)) trim_code = 5;
    if (!$value$plusargs("t_mid=%f", t_mid)) t_mid = 64.0 * 2.0 / f_ref;
    if (!$value$plusargs("t_later=%f", t_later)) t_later = 100e-9;
    band_set = 4'(band_code);
    trim_set = 4'(trim_code);

    // preset both nodes where the high force leaves them
    settled = v_force[3] + leak * r_force[3];
    frc_set = 2'd3;
    preset_v1 = settled;
    preset_v2 = settled;
    preset_id++;
    #1;
    figure("v_start_v", vctrl_at(seg, now()));
    figure("c1_start_v", c1_node_at(seg, now()));

    // force mid, then off, counting the oscillator's cycles in between
    frc_set = 2'd2;
    cycles_on = phase_at(u_vco.traj, now());
    #(t_mid / PS);
    frc_set = 2'd0;
    t_off = now();
    figure("t_mid_ns", t_mid / 1e-9);
    figure("vctrl_off_v", vctrl_at(seg, t_off));
    figure("c1_off_v", c1_node_at(seg, t_off));
    figure("vco_cycles", phase_at(u_vco.traj, t_off) - cycles_on);
    #(t_later / PS);
    figure("t_later_ns", (now() - t_off) / 1e-9);
    figure("vctrl_later_v", vctrl_at(seg, now()));
    figure("c1_later_v", c1_node_at(seg, now()));
    count_figure("rail_clamps", u_lpf.clamps);
  endtask

  // Jitter transfer by sinusoidal phase modulation of the reference
  task automatic run_jtf();
    localparam int POINTS = 20;
    real targets[POINTS] = '{0.3e6, 0.5e6, 0.7e6, 1e6, 1.5e6, 2e6, 2.5e6, 3e6, 3.5e6, 4e6, 4.5e6,
                             5e6, 5.5e6, 6e6, 7e6, 8e6, 10e6, 15e6, 20e6, 30e6};
    real freqs[POINTS];
    real gains[POINTS];
    real amplitude, peak_db, bandwidth;
    int  measure, settle, waited;
    if (!$value$plusargs("pm_ps=%f", amplitude)) amplitude = 5.0;
    if (!$value$plusargs("measure=%d", measure)) measure = 1024;
    if (!$value$plusargs("settle=%d", settle)) settle = 1024;
    amplitude *= PS;

    // close the loop, by the logic or from a preset
    if ($test$plusargs("bypass")) begin
      int  band_code, trim_code;
      real vctrl;
      bypass = 1;
      if (!$value$plusargs("band=%d", band_code)) band_code = 8;
      if (!$value$plusargs("trim=%d", trim_code)) trim_code = 5;
      if (!$value$plusargs("vctrl=%f", vctrl)) vctrl = vdd / 2.0;
      band_set = 4'(band_code);
      trim_set = 4'(trim_code);
      preset_v1 = vctrl;
      preset_v2 = vctrl;
      preset_id++;
      ref_offset = t_fb_delay - t_static;
      ref_run = 1;
      pfd_en_set = 1;
      repeat (hold_cycles) @(posedge ref_ck);
    end else begin
      cold_start(waited);
      if (!lock) begin
        $fdisplay(32'h8000_0002, "pllmodel: error: no lock within %0d logic cycles",
                  cycle_limit);
        $fatal(1, "no lock");
      end
      figure("lock_time_us", (t_first_lock - t_release) / US);
      logic_cycles(hold_cycles);
    end
    count_figure("band", band);
    count_figure("trim", trim);

    foreach (targets[k]) begin
      int  harmonic = int'(targets[k] * measure / f_ref);
      real x_re = 0.0, x_im = 0.0, y_re = 0.0, y_im = 0.0;
      int  taken = 0;
      if (harmonic < 1) harmonic = 1;
      freqs[k] = harmonic * f_ref / measure;

      // modulate, settle, then correlate over whole periods
      pm_t0 = t_nominal;
      pm_freq = freqs[k];
      pm_amp = amplitude;
      repeat (settle) @(pairs);
      while (taken < measure) begin
        real t_nom, x, y, angle;
        @(pairs);
        if (pair_missing) begin
          $fdisplay(32'h8000_0002, "pllmodel: error: fb_ck edge missing during modulation");
          $fatal(1, "missing edge");
        end
        t_nom = u_reference.t_nominal;
        x = amplitude * $sin(2.0 * 3.14159265358979 * freqs[k] * (t_nom - pm_t0));
        y = pair_t + pair_error - t_nom;
        angle = 2.0 * 3.14159265358979 * freqs[k] * (t_nom - pm_t0);
        x_re += x * $cos(angle);
        x_im -= x * $sin(angle);
        y_re += y * $cos(angle);
        y_im -= y * $sin(angle);
        taken++;
      end
      gains[k] = $sqrt((y_re * y_re + y_im * y_im) / (x_re * x_re + x_im * x_im));
      $display("jtf[%0d] = %.6f %.6f %.4f", k, freqs[k] / 1e6, gains[k],
               20.0 * $log10(gains[k]));
    end
    pm_amp = 0.0;

    // bandwidth and peaking
    peak_db = 0.0;
    bandwidth = -1.0;
    foreach (gains[k]) begin
      real db = 20.0 * $log10(gains[k]);
      if (db > peak_db) peak_db = db;
    end
    for (int k = 0; k + 1 < POINTS && bandwidth < 0; k++) begin
      real db0 = 20.0 * $log10(gains[k]);
      real db1 = 20.0 * $log10(gains[k + 1]);
      if (db0 >= -3.0 && db1 < -3.0)
        bandwidth = $exp($ln(freqs[k]) + ($ln(freqs[k + 1]) - $ln(freqs[k]))
                         * (-3.0 - db0) / (db1 - db0));
    end
    if (bandwidth > 0) figure("bandwidth_mhz", bandwidth / 1e6);
    else none_figure("bandwidth_mhz");
    figure("peaking_db", peak_db);
  endtask

  // Main sequence
  initial begin
    real limit_us;
    if (!$value$plusargs("params=%s", params_file)) begin
      $fdisplay(32'h8000_0002, "pllmodel: error: no +params=FILE");
      $fatal(1, "no parameter file");
    end
    if (!$value$plusargs("mode=%s", mode)) begin
      $fdisplay(32'h8000_0002, "pllmodel: error: no +mode=NAME");
      $fatal(1, "no mode");
    end
    if (!$value$plusargs("cycles=%d", cycle_limit)) cycle_limit = 20000;
    if (!$value$plusargs("hold=%d", hold_cycles)) hold_cycles = 2048;
    if (!$value$plusargs("max_us=%f", limit_us)) limit_us = 2000.0;
    time_limit = limit_us * US;
    if ($value$plusargs("f_fit=%f", f_fit)) begin
      linear = 1;
      if (!$value$plusargs("kvco_fit=%f", kvco_fit) || !$value$plusargs("v_fit=%f", v_fit)) begin
        $fdisplay(32'h8000_0002, "pllmodel: error: +f_fit needs +kvco_fit and +v_fit");
        $fatal(1, "incomplete oscillator fit");
      end
    end
    load(params_file);
    f_ref_now = f_ref;
    ready = 1;

    $display("pllmodel %s", mode);
    $display("corner = %s", corner);
    case (mode)
      "coldstart": run_coldstart();
      "manual": run_manual();
      "registers": run_registers();
      "refstop": run_refstop();
      "duty": run_duty();
      "aligned": run_aligned();
      "jump": run_jump();
      "drop": run_drop();
      "calwrite": run_calwrite();
      "slips": run_slips();
      "lockwrite": run_lockwrite();
      "step": run_step();
      "close": run_close();
      "jtf": run_jtf();
      default: begin
        $fdisplay(32'h8000_0002, "pllmodel: error: unknown mode '%s'", mode);
        $fatal(1, "unknown mode");
      end
    endcase
    count_figure("closed_moves", closed_moves);
    $display("pllmodel end");
    $finish;
  end

endmodule
