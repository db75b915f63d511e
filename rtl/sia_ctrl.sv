// Control logic of the Siatick MDLL: start-up sequencer, band search, lock detection and registers.
//
// After reset, a start, a ratio write or a relock we enable the bias, preset vctrl to mid-rail and
// search the 6-bit band by counting the prescaled ring (cnt_clk) over 256 reference cycles against
// 16 N, then park the counter, inject and close the pump. Lock is judged from the detector's far
// flag, and a watchdog clocked by cnt_clk clears lock and the pump at once if clk stops. A second
// watchdog on the ring side catches clk stopping inside a count window, and the search then starts
// again.

module sia_ctrl #(
  parameter int unsigned BIAS_WAIT = 25,  // clk cycles of bias settling, 0.1 us at 250 MHz
  parameter int unsigned LOCK_BLOCK = 64  // clk cycles of a lock block, a power of two
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cnt_clk,
  // far is the detector's own name; Verilator only notes that it is an old C++ keyword
  /* verilator lint_off SYMRSVDWORD */
  input  logic       far,
  /* verilator lint_on SYMRSVDWORD */
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       wen,
  output logic [7:0] rdata,
  output logic [5:0] band,
  output logic [1:0] r,
  output logic       park,
  output logic       inject,
  output logic       cp_en,
  output logic       preset,
  output logic       bias_en,
  output logic       lock,
  output logic       irq
);

  // ---------------------------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------------------------

  localparam logic [3:0] ADDR_CTRL   = 4'd0;
  localparam logic [3:0] ADDR_STATUS = 4'd1;
  localparam logic [3:0] ADDR_BAND   = 4'd2;
  localparam logic [3:0] ADDR_COUNT  = 4'd3;

  localparam int unsigned COUNT_CYCLES = 128;  // 256 reference cycles
  localparam int unsigned DONE_TIMEOUT = 64;   // a ring clock down to about 8 MHz still reads true
  localparam int unsigned LOCK_TIMEOUT = 250;  // 1 us from injection

  // The end-band check accepts a verifying count within this many 256ths of 16 N (5.5%), about half
  // the least fine range measured on the line. Too wide only leaves an unreachable end band to the
  // lock timeout, while too narrow fails a band the pump could have pulled in.
  localparam int unsigned FINE_HALF = 14;

  // A slow code 0 starts the ring late after injection, by about one reference period over 16 N
  // for each count short, and the transistors lose the ring's pulse beyond about 55 ps at N = 8.
  // A count c can come from a ring of c - 1 counts, so code 0 is accepted only while (short + 1)
  // counts stay within CAPTURE_PS: 2 counts short at N = 8, 1 at N = 6 and 7.
  localparam int unsigned CAPTURE_PS = 52;
  localparam int unsigned REF_PS = 2000;
  localparam int unsigned SHORT_6 = 96 * CAPTURE_PS / (REF_PS + CAPTURE_PS) - 1;
  localparam int unsigned SHORT_7 = 112 * CAPTURE_PS / (REF_PS + CAPTURE_PS) - 1;
  localparam int unsigned SHORT_8 = 128 * CAPTURE_PS / (REF_PS + CAPTURE_PS) - 1;

  // Declared at a far rate of a quarter at most. The loss rule below drops a loop at half in
  // seconds and at 0.4 in hours, while a quarter holds for far longer than any run.
  localparam int unsigned BLOCK_FAR_MAX = LOCK_BLOCK / 4;
  localparam int unsigned BLOCK_WIDTH = $clog2(LOCK_BLOCK);
  localparam int unsigned LOSS_LIMIT = 32;
  localparam int unsigned LOSS_CLEAN_STEP = 3;
  localparam int unsigned WATCHDOG_LIMIT = 8;  // cnt_clk cycles without a heartbeat edge

  // The count watchdog runs against a heartbeat edge every 64 ns, so a band as slow as 60 MHz
  // of cnt_clk still sees every edge. 64 cycles of the fastest band (about 520 MHz) are 120 ns.
  localparam int unsigned STALL_LIMIT = 64;

  localparam int unsigned BIAS_LIMIT = BIAS_WAIT + DONE_TIMEOUT;
  localparam int unsigned TIMER_MAX = (BIAS_LIMIT > LOCK_TIMEOUT) ? BIAS_LIMIT : LOCK_TIMEOUT;
  localparam int unsigned TIMER_WIDTH = $clog2(TIMER_MAX + 1);

  typedef logic [TIMER_WIDTH-1:0] timer_t;
  typedef logic [BLOCK_WIDTH-1:0] block_t;
  typedef logic [BLOCK_WIDTH:0] far_count_t;

  typedef enum logic [2:0] {
    S_IDLE,
    S_BIAS,
    S_COUNT,
    S_WAIT,
    S_PARK,
    S_LOCKING,
    S_TRACK
  } state_t;

  // ---------------------------------------------------------------------------------------------
  // Reset synchronisers
  // ---------------------------------------------------------------------------------------------

  // Asserted at once and released on the second edge of each clock. The cnt_clk domain stays in
  // reset while cnt_clk does not run, which only keeps the watchdog cleared.
  logic [1:0] reset_pipe_q;
  logic [1:0] count_reset_pipe_q;
  logic       reset_n;
  logic       count_reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_pipe_q <= '0;
    else        reset_pipe_q <= {reset_pipe_q[0], 1'b1};
  end

  always_ff @(posedge cnt_clk or negedge rst_n) begin
    if (!rst_n) count_reset_pipe_q <= '0;
    else        count_reset_pipe_q <= {count_reset_pipe_q[0], 1'b1};
  end

  assign reset_n = reset_pipe_q[1];
  assign count_reset_n = count_reset_pipe_q[1];

  // ---------------------------------------------------------------------------------------------
  // Register declarations
  // ---------------------------------------------------------------------------------------------

  // sequencer and search
  state_t     state_q, state_d;
  timer_t     timer_q, timer_d;
  logic [5:0] band_q, band_d;
  logic [5:0] trial_q, trial_d;
  logic       window_q, window_d;
  logic       seen_busy_q, seen_busy_d;

  // control and status registers
  logic       manual_q, manual_d;
  logic       relock_q, relock_d;
  logic [1:0] ratio_q, ratio_d;
  logic       keep_q, keep_d;
  logic [7:0] count_q, count_d;
  logic       lock_q, lock_d;
  logic       lost_q, lost_d;
  logic       cal_fail_q, cal_fail_d;
  logic       bad_ratio_q, bad_ratio_d;

  // analog controls
  logic       park_q, park_d;
  logic       inject_q, inject_d;
  logic       cp_en_q, cp_en_d;
  logic       preset_q, preset_d;
  logic       bias_q, bias_d;

  // lock detector
  block_t     block_q, block_d;
  far_count_t far_count_q, far_count_d;
  logic [5:0] loss_q, loss_d;

  // crossings into clk, and the heartbeat and watchdog handshake out of it
  logic [1:0] far_sync_q, far_sync_d;
  logic [1:0] busy_sync_q, busy_sync_d;
  logic [1:0] watchdog_sync_q, watchdog_sync_d;
  logic       watchdog_clear_q, watchdog_clear_d;
  logic       heartbeat_q, heartbeat_d;
  logic       heartbeat_phase_q, heartbeat_phase_d;
  logic [3:0] beat_count_q, beat_count_d;
  logic       slow_beat_q, slow_beat_d;
  logic [1:0] stall_sync_q, stall_sync_d;
  logic       stall_clear_q, stall_clear_d;

  // cnt_clk domain
  logic [2:0] window_sync_q, window_sync_d;  // two synchroniser flops, then the last value
  logic [7:0] ring_count_q, ring_count_d;
  logic [2:0] heartbeat_sync_q, heartbeat_sync_d;
  logic [1:0] arm_sync_q, arm_sync_d;
  logic [1:0] clear_sync_q, clear_sync_d;
  logic [3:0] watchdog_count_q, watchdog_count_d;
  logic       watchdog_q, watchdog_d;
  logic [2:0] slow_beat_sync_q, slow_beat_sync_d;
  logic [1:0] stall_clear_sync_q, stall_clear_sync_d;
  logic [6:0] stall_count_q, stall_count_d;
  logic       stall_q, stall_d;

  // ---------------------------------------------------------------------------------------------
  // Decoded state and fields
  // ---------------------------------------------------------------------------------------------

  logic [7:0]  target;
  logic [11:0] tolerance_product;
  logic [7:0]  tolerance;
  logic [7:0]  result;
  logic [7:0]  distance;
  logic [7:0]  short_limit;
  logic        late_start;
  logic        end_band_fails;
  logic        stall_seen;
  logic        far_now;
  logic        busy;  // ring side still counting
  logic        watchdog_seen;
  logic        searching;
  logic        counting;
  logic        closed_d;  // loop closed in the next state
  logic        bias_settled;

  assign target = {4'(4'd6 + {2'b00, ratio_q}), 4'b0000};  // 16 N
  assign tolerance_product = 12'(target) * 12'(FINE_HALF);
  assign tolerance = 8'(tolerance_product >> 8);
  assign result = seen_busy_q ? ring_count_q : 8'd0;  // a ring that never counted reads 0
  assign distance = (result > target) ? result - target : target - result;

  always_comb begin
    case (ratio_q)
      2'd0:    short_limit = 8'(SHORT_6);
      2'd1:    short_limit = 8'(SHORT_7);
      default: short_limit = 8'(SHORT_8);
    endcase
  end

  // code 0 checked on its slow side against the capture limit, code 63 on the pump's reach
  assign late_start = result < target && target - result > short_limit;
  assign end_band_fails = (band_q == 6'd0 && (late_start || distance > tolerance))
                          || (band_q == 6'd63 && distance > tolerance);
  assign stall_seen = stall_sync_q[1];
  assign far_now = far_sync_q[1];
  assign busy = busy_sync_q[1];
  assign watchdog_seen = watchdog_sync_q[1];
  assign searching = state_q != S_IDLE && state_q != S_TRACK;
  assign counting = state_q == S_COUNT || state_q == S_WAIT;
  assign closed_d = state_d == S_LOCKING || state_d == S_TRACK;
  assign bias_settled = {1'b0, timer_q} + 1'b1 >= (TIMER_WIDTH + 1)'(BIAS_WAIT);

  logic       write_start;
  logic       write_manual;
  logic       write_relock;
  logic [1:0] write_ratio;
  logic       write_keep;
  logic [5:0] write_band;
  logic       write_clear_lost;
  logic       write_clear_fail;
  logic       write_clear_ratio;
  logic       unused_wdata;

  assign write_start = wdata[0];
  assign write_manual = wdata[1];
  assign write_relock = wdata[2];
  assign write_ratio = wdata[4:3];
  assign write_keep = wdata[5];
  assign write_band = wdata[5:0];
  assign write_clear_lost = wdata[1];
  assign write_clear_fail = wdata[2];
  assign write_clear_ratio = wdata[4];
  assign unused_wdata = ^wdata[7:6];  // reserved in every register

  // ---------------------------------------------------------------------------------------------
  // Sequencer, registers and lock detector
  // ---------------------------------------------------------------------------------------------

  logic restart;
  logic declare;
  logic lose;

  always_comb begin
    state_d = state_q;
    timer_d = timer_q;
    band_d = band_q;
    trial_d = trial_q;
    seen_busy_d = seen_busy_q;
    manual_d = manual_q;
    relock_d = relock_q;
    ratio_d = ratio_q;
    keep_d = keep_q;
    count_d = count_q;
    lock_d = lock_q;
    lost_d = lost_q;
    cal_fail_d = cal_fail_q;
    bad_ratio_d = bad_ratio_q;
    block_d = '0;
    far_count_d = '0;
    loss_d = '0;
    restart = 1'b0;
    declare = 1'b0;
    lose = 1'b0;

    // register writes
    if (wen) begin
      case (addr)
        ADDR_CTRL: begin
          if (write_ratio == 2'd3) begin
            bad_ratio_d = 1'b1;
          end else begin
            manual_d = write_manual;
            relock_d = write_relock;
            ratio_d = write_ratio;
            keep_d = write_keep;
            if (write_start || write_ratio != ratio_q) restart = 1'b1;
          end
        end
        ADDR_STATUS: begin
          if (write_clear_lost) lost_d = 1'b0;
          if (write_clear_fail) cal_fail_d = 1'b0;
          if (write_clear_ratio) bad_ratio_d = 1'b0;
        end
        ADDR_BAND: if (!counting) band_d = write_band;
        default: ;
      endcase
    end

    // lock detector, held in reset while the pump is off
    // Lock is declared when far was high in at most a quarter of a lock block (64 cycles), and lost
    // when a count that rises by one for each far cycle and falls by three for each clean one
    // reaches 32.
    if (cp_en_q) begin
      block_d = block_q + 1'b1;
      far_count_d = (block_q == block_t'(LOCK_BLOCK - 1)) ? '0 : far_count_q + far_count_t'(far_now);
      declare = !lock_q && block_q == block_t'(LOCK_BLOCK - 1)
                && far_count_q + far_count_t'(far_now) <= far_count_t'(BLOCK_FAR_MAX);
      if (lock_q) begin
        if (far_now) loss_d = loss_q + 6'd1;
        else         loss_d = (loss_q > 6'(LOSS_CLEAN_STEP)) ? loss_q - 6'(LOSS_CLEAN_STEP) : 6'd0;
        lose = far_now && loss_q == 6'(LOSS_LIMIT - 1);
      end
    end

    // sequencer
    case (state_q)
      S_IDLE: ;

      // A window cut short by a restart must have closed on the ring side before the next one
      // opens, unless cnt_clk has stopped with it open.
      S_BIAS: begin
        if (timer_q != timer_t'(BIAS_LIMIT - 1)) timer_d = timer_q + 1'b1;
        if (bias_settled && (!busy || timer_q == timer_t'(BIAS_LIMIT - 1))) begin
          timer_d = '0;
          if (manual_q) begin
            state_d = S_PARK;
          end else begin
            state_d = S_COUNT;
            band_d = 6'b100000;
            trial_d = 6'b100000;
          end
        end
      end

      S_COUNT: begin
        timer_d = timer_q + 1'b1;
        if (timer_q == '0) seen_busy_d = 1'b0;
        else if (busy) seen_busy_d = 1'b1;
        if (timer_q == timer_t'(COUNT_CYCLES - 1)) begin
          timer_d = '0;
          state_d = S_WAIT;
        end
      end

      // A count is read only once the ring side has dropped its busy flag, so it is stable. If
      // cnt_clk stopped inside the window the flag never drops, and the timeout reads it anyway.
      S_WAIT: begin
        timer_d = timer_q + 1'b1;
        if (busy) seen_busy_d = 1'b1;
        if ((seen_busy_q && !busy) || timer_q == timer_t'(DONE_TIMEOUT - 1)) begin
          timer_d = '0;
          count_d = result;
          if (trial_q != '0) begin
            if (result <= target) band_d = band_q & ~trial_q;
            trial_d = trial_q >> 1;
            band_d = band_d | (trial_q >> 1);
            state_d = S_COUNT;
          end else if (end_band_fails) begin
            cal_fail_d = 1'b1;
            state_d = S_IDLE;
          end else begin
            state_d = S_PARK;
          end
        end
      end

      // two reference cycles
      S_PARK: state_d = S_LOCKING;

      S_LOCKING: begin
        timer_d = timer_q + 1'b1;
        if (declare) begin
          lock_d = 1'b1;
          timer_d = '0;
          state_d = S_TRACK;
        end else if (timer_q == timer_t'(LOCK_TIMEOUT - 1)) begin
          timer_d = '0;
          cal_fail_d = 1'b1;
          state_d = S_IDLE;
        end
      end

      S_TRACK: begin
        if (declare) lock_d = 1'b1;
        if (lose) begin
          lock_d = 1'b0;
          lost_d = 1'b1;
          restart = relock_q;
        end
      end

      default: state_d = S_IDLE;
    endcase

    // watchdog seen once clk runs again
    watchdog_clear_d = watchdog_seen;
    if (watchdog_seen && !watchdog_clear_q) begin
      lost_d = 1'b1;
      restart = relock_q;
      if (!relock_q) state_d = S_IDLE;
    end

    // A count window that outlived clk has counted the ring for too long, so its count is
    // dropped and the search starts again. Without auto_relock the search fails instead.
    stall_clear_d = stall_seen;
    if (stall_seen && !stall_clear_q && counting) begin
      restart = relock_q;
      if (!relock_q) begin
        cal_fail_d = 1'b1;
        state_d = S_IDLE;
      end
    end

    if (restart) begin
      state_d = S_BIAS;
      timer_d = '0;
      trial_d = '0;
      cal_fail_d = 1'b0;
    end

    // the window is high for exactly the COUNT_CYCLES cycles spent in S_COUNT
    window_d = state_d == S_COUNT;
    if (state_d != S_LOCKING && state_d != S_TRACK) lock_d = 1'b0;
    if (state_d == S_LOCKING && state_q != S_LOCKING) timer_d = '0;
  end

  // ---------------------------------------------------------------------------------------------
  // Analog controls, heartbeat and synchronisers in clk
  // ---------------------------------------------------------------------------------------------

  // synchroniser chains
  assign far_sync_d = {far_sync_q[0], far};
  assign busy_sync_d = {busy_sync_q[0], window_sync_q[1]};
  assign watchdog_sync_d = {watchdog_sync_q[0], watchdog_q};
  assign window_sync_d = {window_sync_q[1:0], window_q};
  assign heartbeat_sync_d = {heartbeat_sync_q[1:0], heartbeat_q};
  assign arm_sync_d = {arm_sync_q[0], cp_en_q};
  assign clear_sync_d = {clear_sync_q[0], watchdog_clear_q};
  assign stall_sync_d = {stall_sync_q[0], stall_q};
  assign slow_beat_sync_d = {slow_beat_sync_q[1:0], slow_beat_q};
  assign stall_clear_sync_d = {stall_clear_sync_q[0], stall_clear_q};

  // Controls are registered from the next state, so the preset never pulses when a warm start
  // (keep_vctrl) is written on the first cycle after reset.
  always_comb begin
    bias_d = 1'b1;
    park_d = state_d == S_PARK;
    inject_d = closed_d;
    cp_en_d = closed_d;
    preset_d = !keep_d && !closed_d;

    heartbeat_phase_d = !heartbeat_phase_q;
    heartbeat_d = heartbeat_q ^ heartbeat_phase_q;  // toggles every second cycle
    beat_count_d = beat_count_q + 4'd1;
    slow_beat_d = slow_beat_q ^ (beat_count_q == '1);  // toggles every 16th cycle
  end

  // ---------------------------------------------------------------------------------------------
  // Ring counter and watchdog in cnt_clk
  // ---------------------------------------------------------------------------------------------

  logic window_now;
  logic window_last;
  logic heartbeat_edge;
  logic armed;
  logic clearing;
  logic slow_beat_edge;
  logic stall_clearing;

  assign window_now = window_sync_q[1];
  assign window_last = window_sync_q[2];
  assign heartbeat_edge = heartbeat_sync_q[2] ^ heartbeat_sync_q[1];
  assign armed = arm_sync_q[1];
  assign clearing = clear_sync_q[1];
  assign slow_beat_edge = slow_beat_sync_q[2] ^ slow_beat_sync_q[1];
  assign stall_clearing = stall_clear_sync_q[1];

  always_comb begin
    // count cnt_clk edges while the window is high; restart at its first edge
    ring_count_d = ring_count_q;
    if (window_now) begin
      if (!window_last)            ring_count_d = 8'd1;
      else if (ring_count_q != '1) ring_count_d = ring_count_q + 8'd1;
    end

    // Armed only while the pump runs, because the ring is then within its fine range of N times
    // the reference and samples the 8 ns heartbeat at least once a half period.
    watchdog_count_d = watchdog_count_q;
    if (!armed || heartbeat_edge || clearing) watchdog_count_d = '0;
    else if (watchdog_count_q != 4'(WATCHDOG_LIMIT)) watchdog_count_d = watchdog_count_q + 4'd1;

    watchdog_d = watchdog_q || watchdog_count_d == 4'(WATCHDOG_LIMIT);
    if (clearing) watchdog_d = 1'b0;

    // count watchdog, armed while the window is open
    stall_count_d = stall_count_q;
    if (!window_now || slow_beat_edge || stall_clearing) stall_count_d = '0;
    else if (stall_count_q != 7'(STALL_LIMIT)) stall_count_d = stall_count_q + 7'd1;

    stall_d = stall_q || stall_count_d == 7'(STALL_LIMIT);
    if (stall_clearing) stall_d = 1'b0;
  end

  // ---------------------------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------------------------

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state_q <= S_BIAS;
      timer_q <= '0;
      band_q <= '0;
      trial_q <= '0;
      window_q <= 1'b0;
      seen_busy_q <= 1'b0;
    end else begin
      state_q <= state_d;
      timer_q <= timer_d;
      band_q <= band_d;
      trial_q <= trial_d;
      window_q <= window_d;
      seen_busy_q <= seen_busy_d;
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      manual_q <= 1'b0;
      relock_q <= 1'b1;
      ratio_q <= 2'd2;
      keep_q <= 1'b0;
      count_q <= '0;
      lock_q <= 1'b0;
      lost_q <= 1'b0;
      cal_fail_q <= 1'b0;
      bad_ratio_q <= 1'b0;
    end else begin
      manual_q <= manual_d;
      relock_q <= relock_d;
      ratio_q <= ratio_d;
      keep_q <= keep_d;
      count_q <= count_d;
      lock_q <= lock_d;
      lost_q <= lost_d;
      cal_fail_q <= cal_fail_d;
      bad_ratio_q <= bad_ratio_d;
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      park_q <= 1'b0;
      inject_q <= 1'b0;
      cp_en_q <= 1'b0;
      preset_q <= 1'b0;
      bias_q <= 1'b0;
    end else begin
      park_q <= park_d;
      inject_q <= inject_d;
      cp_en_q <= cp_en_d;
      preset_q <= preset_d;
      bias_q <= bias_d;
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      block_q <= '0;
      far_count_q <= '0;
      loss_q <= '0;
    end else begin
      block_q <= block_d;
      far_count_q <= far_count_d;
      loss_q <= loss_d;
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      far_sync_q <= '0;
      busy_sync_q <= '0;
      watchdog_sync_q <= '0;
      watchdog_clear_q <= 1'b0;
      heartbeat_q <= 1'b0;
      heartbeat_phase_q <= 1'b0;
      beat_count_q <= '0;
      slow_beat_q <= 1'b0;
      stall_sync_q <= '0;
      stall_clear_q <= 1'b0;
    end else begin
      far_sync_q <= far_sync_d;
      busy_sync_q <= busy_sync_d;
      watchdog_sync_q <= watchdog_sync_d;
      watchdog_clear_q <= watchdog_clear_d;
      heartbeat_q <= heartbeat_d;
      heartbeat_phase_q <= heartbeat_phase_d;
      beat_count_q <= beat_count_d;
      slow_beat_q <= slow_beat_d;
      stall_sync_q <= stall_sync_d;
      stall_clear_q <= stall_clear_d;
    end
  end

  always_ff @(posedge cnt_clk or negedge count_reset_n) begin
    if (!count_reset_n) begin
      window_sync_q <= '0;
      ring_count_q <= '0;
      heartbeat_sync_q <= '0;
      arm_sync_q <= '0;
      clear_sync_q <= '0;
      watchdog_count_q <= '0;
      watchdog_q <= 1'b0;
      slow_beat_sync_q <= '0;
      stall_clear_sync_q <= '0;
      stall_count_q <= '0;
      stall_q <= 1'b0;
    end else begin
      window_sync_q <= window_sync_d;
      ring_count_q <= ring_count_d;
      heartbeat_sync_q <= heartbeat_sync_d;
      arm_sync_q <= arm_sync_d;
      clear_sync_q <= clear_sync_d;
      watchdog_count_q <= watchdog_count_d;
      watchdog_q <= watchdog_d;
      slow_beat_sync_q <= slow_beat_sync_d;
      stall_clear_sync_q <= stall_clear_sync_d;
      stall_count_q <= stall_count_d;
      stall_q <= stall_d;
    end
  end

  // ---------------------------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------------------------

  // The watchdog clears lock and the pump without clk, and raises irq at once.
  assign lock = lock_q && !watchdog_q;
  assign cp_en = cp_en_q && !watchdog_q;
  assign irq = lost_q || cal_fail_q || watchdog_q;
  assign band = band_q;
  assign r = ratio_q;
  assign park = park_q;
  assign inject = inject_q;
  assign preset = preset_q;
  assign bias_en = bias_q;

  always_comb begin
    case (addr)
      ADDR_CTRL:   rdata = {2'b00, keep_q, ratio_q, relock_q, manual_q, 1'b0};
      ADDR_STATUS: rdata = {3'b000, bad_ratio_q, searching, cal_fail_q, lost_q, lock};
      ADDR_BAND:   rdata = {2'b00, band_q};
      ADDR_COUNT:  rdata = count_q;
      default:     rdata = 8'h00;
    endcase
  end

endmodule
