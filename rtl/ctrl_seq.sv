// Start-up and calibration sequencer

module ctrl_seq #(
  parameter int START_CYCLES       = 256,
  parameter int SEARCH_SETTLE      = 32,
  parameter int SEARCH_COUNT       = 512,
  parameter int SEARCH_TARGET      = 1024,
  parameter int BAND_TOLERANCE     = 8,
  parameter int TRIM_SETTLE        = 64,
  parameter int TRIM_COUNT         = 4096,
  parameter int CLOSE_FORCE_CYCLES = 64,
  parameter int CLOSE_CYCLES       = 128,
  parameter int LOCK_WINDOW        = 256,
  parameter int LOCK_EXPECTED      = 512,
  parameter int LOCK_TIMEOUT       = 32,
  parameter int COUNT_WIDTH        = 16
) (
  input  logic                   clk,
  input  logic                   rst_n,

  input  logic                   enable,
  input  logic                   restart,
  input  logic                   auto_relock,
  input  logic                   manual_band,
  input  logic                   manual_trim,
  input  logic [3:0]             band_manual,
  input  logic [3:0]             trim_manual,
  input  logic [3:0]             dbl_offset,
  input  logic [15:0]            bw_target,
  input  logic [3:0]             lock_windows,
  input  logic [1:0]             lock_tolerance,
  input  logic                   ref_event,

  output logic                   mark,
  output logic                   take,
  input  logic                   count_ready,
  input  logic [COUNT_WIDTH-1:0] count,

  output logic [3:0]             band,
  output logic [3:0]             dbl_band,
  output logic [3:0]             cp_trim,
  output logic [1:0]             frc,
  output logic                   pfd_en,
  output logic                   bias_en,
  output logic                   locked,
  output logic                   lost_event,
  output logic                   cal_done,
  output logic                   band_fail,
  output logic                   trim_fail,
  output logic                   lock_timeout,
  output logic [COUNT_WIDTH-1:0] kvco,
  output logic [3:0]             state_code
);

  typedef enum logic [3:0] {
    IDLE        = 4'd0,
    START       = 4'd1,
    SEARCH      = 4'd2,
    CHECK       = 4'd3,
    TRIM_LOW    = 4'd4,
    TRIM_HIGH   = 4'd5,
    CLOSE_FORCE = 4'd6,
    CLOSE       = 4'd7,
    LOCK_DETECT = 4'd8,
    LOCKED      = 4'd9,
    HOLD        = 4'd10,
    FAIL        = 4'd11
  } state_t;

  typedef enum logic [1:0] {
    SETTLING = 2'd0,
    COUNTING = 2'd1,
    WAITING  = 2'd2
  } phase_t;

  localparam logic [1:0] FORCE_OFF  = 2'd0;
  localparam logic [1:0] FORCE_LOW  = 2'd1;
  localparam logic [1:0] FORCE_MID  = 2'd2;
  localparam logic [1:0] FORCE_HIGH = 2'd3;

  localparam logic [3:0] START_BAND = 4'd8;
  localparam logic [3:0] START_TRIM = 4'd5;
  localparam logic [3:0] TOP_BAND   = 4'd15;

  function automatic int max2(input int a, input int b);
    return (a > b) ? a : b;
  endfunction

  // Timer loads
  localparam int LONGEST = max2(max2(max2(START_CYCLES, SEARCH_SETTLE), max2(SEARCH_COUNT, TRIM_SETTLE)),
                                max2(max2(TRIM_COUNT, CLOSE_FORCE_CYCLES), max2(CLOSE_CYCLES, LOCK_WINDOW)));
  localparam int TIMER_WIDTH = $clog2(LONGEST);
  localparam logic [TIMER_WIDTH-1:0] START_LOAD         = TIMER_WIDTH'(START_CYCLES - 1);
  localparam logic [TIMER_WIDTH-1:0] SEARCH_SETTLE_LOAD = TIMER_WIDTH'(SEARCH_SETTLE - 1);
  localparam logic [TIMER_WIDTH-1:0] SEARCH_COUNT_LOAD  = TIMER_WIDTH'(SEARCH_COUNT - 1);
  localparam logic [TIMER_WIDTH-1:0] TRIM_SETTLE_LOAD   = TIMER_WIDTH'(TRIM_SETTLE - 1);
  localparam logic [TIMER_WIDTH-1:0] TRIM_COUNT_LOAD    = TIMER_WIDTH'(TRIM_COUNT - 1);
  localparam logic [TIMER_WIDTH-1:0] CLOSE_FORCE_LOAD   = TIMER_WIDTH'(CLOSE_FORCE_CYCLES - 1);
  localparam logic [TIMER_WIDTH-1:0] CLOSE_LOAD         = TIMER_WIDTH'(CLOSE_CYCLES - 1);
  localparam logic [TIMER_WIDTH-1:0] WINDOW_LOAD        = TIMER_WIDTH'(LOCK_WINDOW - 1);

  // Count limits
  localparam logic [COUNT_WIDTH-1:0] TARGET_COUNT   = COUNT_WIDTH'(SEARCH_TARGET);
  localparam logic [COUNT_WIDTH-1:0] BAND_MISS      = COUNT_WIDTH'(BAND_TOLERANCE);
  localparam logic signed [COUNT_WIDTH:0] EXPECTED_COUNT = (COUNT_WIDTH + 1)'(LOCK_EXPECTED);

  // Window errors, saturated
  localparam int ERROR_WIDTH = 8;
  localparam logic signed [ERROR_WIDTH-1:0] ERROR_MAX = {1'b0, {(ERROR_WIDTH - 1){1'b1}}};

  // Long loss span in blocks of windows
  localparam int BLOCK_WINDOWS = 16;
  localparam int BLOCKS        = 16;
  localparam int LONG_WIDTH    = ERROR_WIDTH + $clog2(BLOCKS);

  localparam int WINDOW_COUNT_WIDTH = $clog2(LOCK_TIMEOUT + 1);
  localparam logic [WINDOW_COUNT_WIDTH-1:0] TIMEOUT_WINDOWS = WINDOW_COUNT_WIDTH'(LOCK_TIMEOUT);

  state_t                        state;
  phase_t                        phase;
  logic [TIMER_WIDTH-1:0]        timer;
  logic [1:0]                    bit_index;
  logic [3:0]                    search_result;
  logic [COUNT_WIDTH-1:0]        pair_count;
  logic                          pair_upper;
  logic [COUNT_WIDTH-1:0]        count_low;
  logic                          trim_pending;
  logic signed [ERROR_WIDTH-1:0] running_error;
  logic signed [ERROR_WIDTH-1:0] last_step;
  logic signed [ERROR_WIDTH-1:0] block_sum;
  logic signed [ERROR_WIDTH-1:0] blocks [BLOCKS-1];
  logic signed [LONG_WIDTH-1:0]  long_sum;
  logic [$clog2(BLOCK_WINDOWS)-1:0] block_windows;
  logic [3:0]                    band_work;
  logic [3:0]                    trim_work;
  logic [3:0]                    offset_taken;
  logic [3:0]                    good_windows;
  logic [WINDOW_COUNT_WIDTH-1:0] windows;
  logic                          band_manual_run;
  logic                          trim_manual_run;

  logic trim_start;
  logic trim_busy;
  logic trim_miss;
  logic [3:0] trim_code;

  trim_search #(.COUNT_WIDTH(COUNT_WIDTH)) u_trim (
    .clk(clk),
    .rst_n(rst_n),
    .start(trim_start),
    .kvco(kvco),
    .bw_target(bw_target),
    .busy(trim_busy),
    .code(trim_code),
    .miss(trim_miss)
  );

  // Measurement phases
  logic timer_done;
  logic measuring;
  logic trimming;
  logic settle_end;
  logic count_end;
  logic result_ready;
  logic [TIMER_WIDTH-1:0] count_load;

  assign timer_done   = (timer == '0);
  assign measuring    = state == SEARCH || state == CHECK || trimming;
  assign trimming     = state == TRIM_LOW || state == TRIM_HIGH;
  assign settle_end   = measuring && phase == SETTLING && timer_done;
  assign count_end    = measuring && phase == COUNTING && timer_done;
  assign result_ready = measuring && phase == WAITING && count_ready;
  assign count_load   = trimming ? TRIM_COUNT_LOAD : SEARCH_COUNT_LOAD;

  // Band search step
  logic       keep_bit;
  logic [3:0] step_result;
  logic [3:0] next_trial;
  logic [3:0] check_band;

  assign keep_bit    = count > TARGET_COUNT;
  assign step_result = keep_bit ? band_work : search_result;
  assign next_trial  = step_result | (4'b0001 << (bit_index - 2'd1));
  assign check_band  = (keep_bit && step_result != TOP_BAND) ? step_result + 4'd1 : step_result;

  // Band check
  function automatic logic [COUNT_WIDTH-1:0] distance(input logic [COUNT_WIDTH-1:0] a,
                                                      input logic [COUNT_WIDTH-1:0] b);
    return (a > b) ? a - b : b - a;
  endfunction

  logic [COUNT_WIDTH-1:0] lower_distance;
  logic [COUNT_WIDTH-1:0] upper_distance;
  logic                   pick_upper;
  logic [COUNT_WIDTH-1:0] kept_distance;

  assign lower_distance = distance(pair_upper ? count : pair_count, TARGET_COUNT);
  assign upper_distance = distance(pair_upper ? pair_count : count, TARGET_COUNT);
  assign pick_upper     = search_result != TOP_BAND && upper_distance < lower_distance;
  assign kept_distance  = pick_upper ? upper_distance : lower_distance;

  // Lock windows
  logic signed [COUNT_WIDTH:0]   window_error;
  logic signed [ERROR_WIDTH-1:0] window_step;
  logic signed [ERROR_WIDTH:0]   running_sum;
  logic signed [ERROR_WIDTH-1:0] running_next;
  logic [ERROR_WIDTH-1:0]        running_magnitude;
  logic                          within_tolerance;
  logic                          lock_reached;
  logic                          timed_out;

  assign window_error = $signed({1'b0, count}) - EXPECTED_COUNT;
  assign window_step  = (window_error > (COUNT_WIDTH + 1)'(ERROR_MAX))  ? ERROR_MAX :
                        (window_error < -(COUNT_WIDTH + 1)'(ERROR_MAX)) ? -ERROR_MAX :
                        window_error[ERROR_WIDTH-1:0];

  assign running_sum  = (ERROR_WIDTH + 1)'(running_error) + (ERROR_WIDTH + 1)'(window_step);
  assign running_next = (running_sum > (ERROR_WIDTH + 1)'(ERROR_MAX))  ? ERROR_MAX :
                        (running_sum < -(ERROR_WIDTH + 1)'(ERROR_MAX)) ? -ERROR_MAX :
                        running_sum[ERROR_WIDTH-1:0];
  assign running_magnitude = running_next[ERROR_WIDTH-1] ? ERROR_WIDTH'(-running_next) : ERROR_WIDTH'(running_next);

  assign within_tolerance = running_magnitude <= ERROR_WIDTH'(lock_tolerance);
  assign lock_reached     = {1'b0, good_windows} + 5'd1 >= {1'b0, lock_windows};
  assign timed_out        = windows + 1'b1 >= TIMEOUT_WINDOWS;

  // Loss of lock over a short and a long span
  // The long span holds the current block and the fifteen before it, so it reaches 256 windows
  // at each block's last window and never falls below 241. A window or block sum that reaches
  // the saturation limit counts as a loss in itself, so no sum is ever taken on a clipped value.
  logic signed [LONG_WIDTH-1:0]  loss_limit;
  logic signed [ERROR_WIDTH:0]   short_next;
  logic signed [ERROR_WIDTH:0]   block_next;
  logic signed [LONG_WIDTH-1:0]  long_next;
  logic                          block_full;
  logic                          clipped;
  logic                          loss_seen;

  function automatic logic outside(input logic signed [LONG_WIDTH-1:0] value,
                                   input logic signed [LONG_WIDTH-1:0] limit);
    return value > limit || value < -limit;
  endfunction

  assign loss_limit = LONG_WIDTH'(lock_tolerance) + 1'b1;
  assign short_next = (ERROR_WIDTH + 1)'(window_step) + (ERROR_WIDTH + 1)'(last_step);
  assign block_next = (ERROR_WIDTH + 1)'(block_sum) + (ERROR_WIDTH + 1)'(window_step);
  assign long_next  = long_sum + LONG_WIDTH'(window_step);
  assign block_full = block_windows == $clog2(BLOCK_WINDOWS)'(BLOCK_WINDOWS - 1);
  assign clipped    = window_step == ERROR_MAX || window_step == -ERROR_MAX
                      || block_next >= (ERROR_WIDTH + 1)'(ERROR_MAX)
                      || block_next <= -(ERROR_WIDTH + 1)'(ERROR_MAX);
  assign loss_seen  = clipped || outside(LONG_WIDTH'(short_next), loss_limit)
                      || outside(long_next, loss_limit);

  // Skip the trim measurement with a manual trim
  state_t                 after_band;
  logic [TIMER_WIDTH-1:0] after_band_load;

  always_comb begin
    if (trim_manual_run) begin
      after_band      = CLOSE_FORCE;
      after_band_load = CLOSE_FORCE_LOAD;
    end else begin
      after_band      = TRIM_LOW;
      after_band_load = TRIM_SETTLE_LOAD;
    end
  end

  // Decide when calibration starts again
  logic begin_start;
  logic loss;
  logic calibrating;
  logic loop_closed;

  assign loop_closed = state == CLOSE || state == LOCK_DETECT || state == LOCKED || state == HOLD;
  assign calibrating = state != IDLE && state != LOCKED && state != HOLD && state != FAIL;

  assign loss = state == LOCKED && count_ready && loss_seen;

  always_comb begin
    begin_start = 1'b0;
    if (enable) begin
      if (restart || state == IDLE) begin
        begin_start = 1'b1;
      end else if (ref_event && calibrating) begin
        begin_start = 1'b1;
      end else if ((ref_event && state == LOCKED) || loss) begin
        begin_start = auto_relock;
      end
    end
  end

  // Sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      phase           <= SETTLING;
      timer           <= '0;
      bit_index       <= 2'd3;
      search_result   <= '0;
      pair_count      <= '0;
      pair_upper      <= 1'b0;
      count_low       <= '0;
      kvco            <= '0;
      trim_pending    <= 1'b0;
      running_error   <= '0;
      last_step       <= '0;
      block_sum       <= '0;
      for (int k = 0; k < BLOCKS - 1; k++) begin
        blocks[k] <= '0;
      end
      long_sum        <= '0;
      block_windows   <= '0;
      good_windows    <= '0;
      windows         <= '0;
      band_manual_run <= 1'b0;
      trim_manual_run <= 1'b0;
      offset_taken    <= '0;
      band_work       <= START_BAND;
      trim_work       <= START_TRIM;
      locked          <= 1'b0;
      cal_done        <= 1'b0;
      band_fail       <= 1'b0;
      trim_fail       <= 1'b0;
      lock_timeout    <= 1'b0;
      mark            <= 1'b0;
      take            <= 1'b0;
      lost_event      <= 1'b0;
      trim_start      <= 1'b0;
    end else begin
      mark       <= 1'b0;
      take       <= 1'b0;
      lost_event <= 1'b0;
      trim_start <= 1'b0;

      if (!timer_done) begin
        timer <= timer - 1'b1;
      end

      if (settle_end) begin
        mark  <= 1'b1;
        phase <= COUNTING;
        timer <= count_load;
      end

      if (count_end) begin
        take  <= 1'b1;
        phase <= WAITING;
      end

      if (loss) begin
        lost_event <= 1'b1;
      end

      if (!enable) begin
        state    <= IDLE;
        locked   <= 1'b0;
        cal_done <= 1'b0;
      end else if (begin_start) begin
        // Take the manual bits, BAND, CP_TRIM and DBL_OFFSET only here, so that a write during
        // calibration or in lock cannot move a bank or the trim under a count or a closed loop
        band_manual_run <= manual_band;
        trim_manual_run <= manual_trim;
        offset_taken    <= dbl_offset;
        band_work       <= manual_band ? band_manual : START_BAND;
        trim_work       <= manual_trim ? trim_manual : START_TRIM;
        state           <= START;
        timer           <= START_LOAD;
        locked          <= 1'b0;
        cal_done        <= 1'b0;
        band_fail       <= 1'b0;
        trim_fail       <= 1'b0;
        lock_timeout    <= 1'b0;
        trim_pending    <= 1'b0;
      end else begin
        case (state)
          START: begin
            if (timer_done) begin
              phase <= SETTLING;
              if (band_manual_run) begin
                state <= after_band;
                timer <= after_band_load;
              end else begin
                state         <= SEARCH;
                timer         <= SEARCH_SETTLE_LOAD;
                bit_index     <= 2'd3;
                search_result <= '0;
                band_work     <= START_BAND;
              end
            end
          end

          // Keep the trial bit while the count is above target, since a higher code is slower
          SEARCH: begin
            if (result_ready) begin
              phase         <= SETTLING;
              timer         <= SEARCH_SETTLE_LOAD;
              search_result <= step_result;
              if (bit_index == 2'd0) begin
                state      <= CHECK;
                band_work  <= check_band;
                pair_count <= count;
                pair_upper <= !keep_bit;
              end else begin
                bit_index <= bit_index - 2'd1;
                band_work <= next_trial;
              end
            end
          end

          // Count the neighbour that the last step did not count, and keep the nearer band
          CHECK: begin
            if (result_ready) begin
              band_work <= pick_upper ? search_result + 4'd1 : search_result;
              phase <= SETTLING;
              if (kept_distance > BAND_MISS) begin
                state     <= FAIL;
                band_fail <= 1'b1;
              end else begin
                state <= after_band;
                timer <= after_band_load;
              end
            end
          end

          TRIM_LOW: begin
            if (result_ready) begin
              count_low <= count;
              state     <= TRIM_HIGH;
              phase     <= SETTLING;
              timer     <= TRIM_SETTLE_LOAD;
            end
          end

          TRIM_HIGH: begin
            if (result_ready) begin
              kvco         <= count - count_low;
              trim_start   <= 1'b1;
              trim_pending <= 1'b1;
              state        <= CLOSE_FORCE;
              phase        <= SETTLING;
              timer        <= CLOSE_FORCE_LOAD;
            end
          end

          // Apply the clamped code even when it misses, and flag the miss. The code goes out as
          // soon as the search ends, so it reaches the pump before the loop closes.
          CLOSE_FORCE: begin
            if (trim_pending && !trim_busy && !trim_start) begin
              if (!trim_manual_run) begin
                trim_work <= trim_code;
                trim_fail <= trim_miss;
              end
              trim_pending <= 1'b0;
            end else if (timer_done && !trim_pending) begin
              cal_done <= 1'b1;
              state    <= CLOSE;
              timer    <= CLOSE_LOAD;
            end
          end

          CLOSE: begin
            if (timer_done) begin
              state         <= LOCK_DETECT;
              mark          <= 1'b1;
              timer         <= WINDOW_LOAD;
              running_error <= '0;
              good_windows  <= '0;
              windows       <= '0;
            end
          end

          // Restart the running error from the current sample whenever it leaves the tolerance,
          // and start the loss spans empty on the window that reaches lock
          LOCK_DETECT: begin
            if (timer_done) begin
              take  <= 1'b1;
              timer <= WINDOW_LOAD;
            end
            if (count_ready) begin
              windows <= windows + 1'b1;
              if (within_tolerance) begin
                running_error <= running_next;
                good_windows  <= good_windows + 1'b1;
              end else begin
                running_error <= '0;
                good_windows  <= '0;
              end
              if (within_tolerance && lock_reached) begin
                state         <= LOCKED;
                locked        <= 1'b1;
                last_step     <= window_step;
                block_sum     <= '0;
                for (int k = 0; k < BLOCKS - 1; k++) begin
                  blocks[k] <= '0;
                end
                long_sum      <= '0;
                block_windows <= '0;
              end else if (timed_out) begin
                state        <= FAIL;
                lock_timeout <= 1'b1;
                cal_done     <= 1'b0;
              end
            end
          end

          LOCKED: begin
            if (timer_done) begin
              take  <= 1'b1;
              timer <= WINDOW_LOAD;
            end
            if (count_ready) begin
              last_step <= window_step;
              if (block_full) begin
                blocks[0] <= block_next[ERROR_WIDTH-1:0];
                for (int k = 1; k < BLOCKS - 1; k++) begin
                  blocks[k] <= blocks[k - 1];
                end
                block_sum     <= '0;
                long_sum      <= long_next - LONG_WIDTH'(blocks[BLOCKS - 2]);
                block_windows <= '0;
              end else begin
                block_sum     <= block_next[ERROR_WIDTH-1:0];
                long_sum      <= long_next;
                block_windows <= block_windows + 1'b1;
              end
            end
            if (ref_event || loss) begin
              state  <= HOLD;
              locked <= 1'b0;
            end
          end

          IDLE, HOLD, FAIL: begin
          end

          default: begin
            state <= IDLE;
          end
        endcase
      end
    end
  end

  // Doubler band, saturated
  logic signed [5:0] dbl_sum;
  logic [3:0]        dbl_next;

  assign dbl_sum  = $signed({2'b00, band_work}) + 6'($signed(offset_taken));
  assign dbl_next = (dbl_sum < 0) ? 4'd0 : (dbl_sum > 6'sd15) ? 4'd15 : dbl_sum[3:0];

  // Move the banks and the trim only while the loop is open
  // pfd_en follows the state a cycle late, so a change waits for pfd_en to have fallen and
  // stops one cycle before it rises.
  logic outputs_free;

  assign outputs_free = !pfd_en && !loop_closed;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band     <= START_BAND;
      dbl_band <= START_BAND;
      cp_trim  <= START_TRIM;
    end else if (outputs_free) begin
      band     <= band_work;
      dbl_band <= dbl_next;
      cp_trim  <= trim_work;
    end
  end

  // Analog controls, registered from the state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_en <= 1'b0;
      pfd_en  <= 1'b0;
      frc     <= FORCE_OFF;
    end else begin
      bias_en <= state != IDLE;
      pfd_en  <= loop_closed;
      case (state)
        IDLE, CLOSE, LOCK_DETECT, LOCKED, HOLD: frc <= FORCE_OFF;
        TRIM_LOW:                               frc <= FORCE_LOW;
        TRIM_HIGH:                              frc <= FORCE_HIGH;
        default:                                frc <= FORCE_MID;
      endcase
    end
  end

  assign state_code = state;

endmodule
