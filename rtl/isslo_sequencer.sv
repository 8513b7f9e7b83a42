// Start-up, calibration and relock sequence of the loop.
module isslo_sequencer (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        restart_n,   // low from a loss of reference until two edges after it returns

  // REGISTERS
  input  logic        enable,
  input  logic [4:0]  ratio_setting,
  input  logic        ratio_write,
  input  logic [5:0]  nominal_code,
  input  logic [4:0]  base,
  input  logic [4:0]  nominal_ratio,
  input  logic [15:0] nominal_gain,
  input  logic [9:0]  span,
  input  logic [7:0]  slow_fraction,
  input  logic [3:0]  settle,
  input  logic [4:0]  hold,
  input  logic [15:0] timeout,

  // WINDOWS
  output logic        window_run,
  input  logic        window_ending,
  input  logic        window_done,
  input  logic [7:0]  window_count,
  output logic        lock_clear,
  input  logic        window_locked,
  input  logic        window_lost,

  // LOOP
  output logic [3:0]  band,
  output logic [4:0]  ratio,
  output logic [5:0]  icp_code,
  output logic        pump_en,
  output logic        preset_en,
  output logic [1:0]  preset_sel,
  output logic [1:0]  hold_sel,
  output logic        clk_en,
  output logic        lock,
  output logic        fail,

  // STATUS
  output logic [3:0]  state_code,
  output logic [7:0]  last_count,
  output logic        cause_slow,
  output logic        cause_zero,
  output logic        cause_timeout,
  output logic        cause_range,
  output logic [7:0]  kept_fast,
  output logic [7:0]  kept_slow,
  output logic [7:0]  kept_close,
  output logic [7:0]  band8_count
);

  typedef enum logic [3:0] {
    StateIdle    = 4'd0,
    StateStop    = 4'd1,
    StateSettle  = 4'd2,
    StateCount   = 4'd3,
    StateClose   = 4'd4,
    StateAcquire = 4'd5,
    StateLocked  = 4'd6,
    StateFail    = 4'd7
  } state_t;

  typedef enum logic [2:0] {
    StepBand8,
    StepFast,
    StepSlow,
    StepOtherFast,
    StepOtherSlow,
    StepClose,
    StepFresh
  } step_t;

  localparam logic [1:0] TapFast  = 2'd0;
  localparam logic [1:0] TapSlow  = 2'd1;
  localparam logic [1:0] TapClose = 2'd2;

  // Acquisitions from the closing tap count at most four windows short of 16 on the tt and ss_hot tables,
  // while a step in band on a loop railed a few percent short counts nearly every window behind.
  localparam logic [2:0] BehindLimit = 3'd7;

  // A window opens half a cycle into the count state on samples two cycles old, so with a wait of
  // settle + 1 it starts settle + 0.5 cycles after the step.
  localparam logic [4:0] SettleExtra = 5'd1;

  state_t      state;
  step_t       step;
  logic [4:0]  timer;
  logic [15:0] fail_timer;
  logic        written;
  logic        closing_first;
  logic        fresh_request;  // an in-band write, counted again before the step
  logic        switched;
  logic        trim_start;
  logic        trim_busy;
  logic        pump_request;
  logic        clock_request;
  logic        lock_request;
  logic        stepped;       // acquiring after an in-band step, with no search since
  logic        rising;        // that step raised the ratio
  logic [2:0]  behind;        // windows since the release that counted on the far side of 16 from the step

  // Band measured first (a) and its neighbour (b)
  logic [3:0] band_a;
  logic [7:0] fast_a;
  logic [7:0] slow_a;
  logic [7:0] fast_b;
  logic [7:0] slow_b;

  // TARGET
  logic [5:0] target;
  logic       ratio_valid;
  logic       in_band;
  logic       in_middle;

  assign target      = {ratio_setting, 1'b0};
  assign ratio_valid = ratio_setting >= 5'd10 && ratio_setting <= 5'd20;
  // A write whose target lies an eighth of the counted range inside either end count steps in band. The kept
  // counts can be stale after a supply or temperature drift, so the step counts the end it approaches again
  // first, and closes only if the target lies in the middle half of the range with the new count in place.
  // Nearer the ends the parabola through the three counts reads |Kvco| up to 74% high on the steep curves of
  // ss devices, so such a step searches instead.
  logic       fresh_fast;
  logic       fresh_slow;
  logic [7:0] band_fast;
  logic [7:0] band_slow;
  logic [7:0] band_range;

  assign fresh_fast = state == StateCount && step == StepFresh && preset_sel == TapFast;
  assign fresh_slow = state == StateCount && step == StepFresh && preset_sel == TapSlow;
  assign band_fast  = fresh_fast ? window_count : kept_fast;
  assign band_slow  = fresh_slow ? window_count : kept_slow;
  assign band_range = band_fast - band_slow;
  assign in_band    = ratio_valid && band_fast > band_slow && 8'(target) > band_slow && 8'(target) < band_fast
                      && 11'({8'(target) - band_slow, 3'd0}) > 11'(band_range)
                      && 11'({band_fast - 8'(target), 3'd0}) > 11'(band_range);
  assign in_middle  = in_band && 10'({8'(target) - band_slow, 2'd0}) > 10'(band_range)
                      && 10'({band_fast - 8'(target), 2'd0}) > 10'(band_range);

  // A fresh count more than one count from the kept one means that the band has moved since its counts. The
  // closing-tap count and the far end, which the trim and the tap choice also read, have then moved with it,
  // so the step gives way to a search rather than trim on one fresh count and two stale ones.
  logic [7:0] kept_end;
  logic       moved;

  assign kept_end = fresh_fast ? kept_fast : kept_slow;
  assign moved    = window_count > kept_end + 8'd1 || kept_end > window_count + 8'd1;

  // BAND SEARCH
  logic [7:0] slow_now;
  logic [7:0] other_slow_now;
  logic [3:0] predicted;
  logic       step_up;
  logic       step_down;
  logic       other_better;

  assign slow_now       = step == StepSlow ? window_count : slow_a;
  assign other_slow_now = step == StepOtherSlow ? window_count : slow_b;

  isslo_band_search u_band_search (
    .target       (target),
    .band8        (window_count),
    .slow_fraction(slow_fraction),
    .band         (band_a),
    .fast         (fast_a),
    .slow         (slow_now),
    .other_band   (band),
    .other_fast   (fast_b),
    .other_slow   (other_slow_now),
    .predicted    (predicted),
    .step_up      (step_up),
    .step_down    (step_down),
    .other_better (other_better)
  );

  // CLOSING TAP
  // C1 is charged during the last count, before that count is known, so the tap it is charged to is
  // estimated from the counts already taken. A slow-end count not yet taken follows from the expected
  // tuning ratio, and the closing-tap count from a square law, f = slow + (fast - slow)(1 - x)^2, which is
  // slow + (fast - slow) / 4 at the closing tap, halfway between the end taps. Closing waits for the hold
  // time only when the final choice differs.
  // The estimate from the count just taken and the one from stored counts are formed side by side and the
  // band search only picks between them, to keep its products out of series with the tap's cut points.
  logic [7:0]  live_fast;
  logic [7:0]  live_slow;
  logic [7:0]  stored_fast;
  logic [7:0]  stored_slow;
  logic [1:0]  live_tap;
  logic [1:0]  stored_tap;
  logic [1:0]  estimate_tap;
  logic [1:0]  closing_tap;

  always_comb begin
    live_fast   = window_count;
    live_slow   = 8'(16'(window_count * slow_fraction) >> 8);
    stored_fast = fast_a;
    stored_slow = slow_a;
    if (step == StepSlow) begin
      live_fast   = fast_a;
      live_slow   = window_count;
      stored_fast = band8_count;
      stored_slow = 8'(16'(band8_count * slow_fraction) >> 8);
    end else if (step == StepOtherSlow) begin
      live_fast = fast_b;
      live_slow = window_count;
    end
  end

  isslo_square_tap u_live_tap (
    .target(target),
    .fast  (live_fast),
    .slow  (live_slow),
    .tap   (live_tap)
  );

  isslo_square_tap u_stored_tap (
    .target(target),
    .fast  (stored_fast),
    .slow  (stored_slow),
    .tap   (stored_tap)
  );

  assign estimate_tap = (step == StepSlow && (step_up || step_down)) || (step == StepOtherSlow && !other_better)
                        ? stored_tap : live_tap;

  isslo_tap_select u_closing_tap (
    .target(target),
    .fast  (kept_fast),
    .slow  (kept_slow),
    .middle(kept_close),
    .tap   (closing_tap)
  );

  // PUMP TRIM
  isslo_pump_trim u_pump_trim (
    .clk_ref      (clk_ref),
    .rst_n        (rst_n),
    .start        (trim_start),
    .ratio        (ratio_setting),
    .target       (target),
    .fast         (kept_fast),
    .slow         (kept_slow),
    .middle       (kept_close),
    .nominal_code (nominal_code),
    .base         (base),
    .nominal_ratio(nominal_ratio),
    .nominal_gain (nominal_gain),
    .span         (span),
    .code         (icp_code),
    .busy         (trim_busy)
  );

  // SEQUENCE
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state         <= StateIdle;
      step          <= StepBand8;
      timer         <= '0;
      fail_timer    <= '0;
      written       <= 1'b0;
      closing_first <= 1'b0;
      fresh_request <= 1'b0;
      switched      <= 1'b0;
      trim_start    <= 1'b0;
      band          <= 4'd8;
      ratio         <= 5'd8;
      pump_request  <= 1'b0;
      preset_en     <= 1'b0;
      preset_sel    <= TapFast;
      hold_sel      <= TapFast;
      clock_request <= 1'b0;
      lock_request  <= 1'b0;
      stepped       <= 1'b0;
      rising        <= 1'b0;
      behind        <= '0;
      fail          <= 1'b0;
      cause_slow    <= 1'b0;
      cause_zero    <= 1'b0;
      cause_timeout <= 1'b0;
      cause_range   <= 1'b0;
      last_count    <= '0;
      band_a        <= 4'd8;
      fast_a        <= '0;
      slow_a        <= '0;
      fast_b        <= '0;
      slow_b        <= '0;
      kept_fast     <= '0;
      kept_slow     <= '0;
      kept_close    <= '0;
      band8_count   <= '0;
    end else begin
      // The ratio register takes the new value on the edge that ends the write, so it is read one cycle on.
      written       <= ratio_write;
      trim_start    <= 1'b0;
      closing_first <= 1'b0;
      fresh_request <= 1'b0;
      if (window_done) last_count <= window_count;

      case (state)
        StateIdle: ;

        // Output stopped one cycle before the loop moves
        StateStop: begin
          stepped <= fresh_request;
          if (fresh_request) begin
            // C1 is charged to the closing tap of the kept counts during the count, so the close waits the
            // hold time only when the new count moves that tap.
            ratio      <= 5'd8;
            preset_en  <= 1'b1;
            preset_sel <= ratio_setting > ratio ? TapFast : TapSlow;
            hold_sel   <= closing_tap;
            rising     <= ratio_setting > ratio;
            step       <= StepFresh;
            timer      <= 5'(settle) + SettleExtra;
            state      <= StateSettle;
          end else if (!ratio_valid) begin
            fail          <= 1'b1;
            cause_range   <= 1'b1;
            state         <= StateFail;
            pump_request  <= 1'b0;
            preset_en     <= 1'b1;
            preset_sel    <= TapSlow;
            hold_sel      <= TapSlow;
            clock_request <= 1'b0;
            lock_request  <= 1'b0;
          end else begin
            pump_request <= 1'b0;
            band         <= 4'd8;
            ratio        <= 5'd8;
            preset_en    <= 1'b1;
            preset_sel   <= TapFast;
            hold_sel     <= TapFast;
            step         <= StepBand8;
            timer        <= 5'(settle) + SettleExtra;
            state        <= StateSettle;
          end
        end

        StateSettle: begin
          if (timer == 5'd0) state <= StateCount;
          else timer <= timer - 1'b1;
        end

        // After a fast-end count the slow-end tap follows whatever the count, so the tap steps as soon as the
        // last sample is taken and the wait after the count is shortened by the three cycles gained.
        StateCount: begin
          if (window_ending && (step == StepFast || step == StepOtherFast)) begin
            preset_sel <= TapSlow;
            switched   <= 1'b1;
          end

          if (window_done) begin
            switched <= 1'b0;
            timer    <= switched ? (settle > 4'd2 ? 5'(settle - 4'd2) : 5'd0) : 5'(settle) + SettleExtra;
            state    <= StateSettle;

            if (step == StepFresh) begin
              // The new count also sets the closing tap and the trim. A band that no longer holds the target,
              // or that has moved, is searched again.
              if (fresh_fast) kept_fast <= window_count;
              if (fresh_slow) kept_slow <= window_count;
              if (in_middle && !moved) begin
                closing_first <= 1'b1;
                state         <= StateClose;
              end else begin
                state <= StateStop;
              end
            end else if (window_count == 8'd0) begin
              fail          <= 1'b1;
              cause_zero    <= 1'b1;
              state         <= StateFail;
              pump_request  <= 1'b0;
              preset_en     <= 1'b1;
              preset_sel    <= TapSlow;
              hold_sel      <= TapSlow;
              clock_request <= 1'b0;
              lock_request  <= 1'b0;
            end else begin
              case (step)
                StepBand8: begin
                  band8_count <= window_count;
                  if (window_count <= 8'(target)) begin
                    fail          <= 1'b1;
                    cause_slow    <= 1'b1;
                    state         <= StateFail;
                    pump_request  <= 1'b0;
                    preset_en     <= 1'b1;
                    preset_sel    <= TapSlow;
                    hold_sel      <= TapSlow;
                    clock_request <= 1'b0;
                    lock_request  <= 1'b0;
                  end else if (predicted == 4'd8) begin
                    // Band 8 at the fast end is already counted
                    band_a     <= 4'd8;
                    fast_a     <= window_count;
                    preset_sel <= TapSlow;
                    hold_sel   <= estimate_tap;
                    step       <= StepSlow;
                  end else begin
                    band_a <= predicted;
                    band   <= predicted;
                    step   <= StepFast;
                  end
                end

                StepFast: begin
                  fast_a     <= window_count;
                  preset_sel <= TapSlow;
                  hold_sel   <= estimate_tap;
                  step       <= StepSlow;
                end

                StepSlow: begin
                  slow_a <= window_count;
                  if (step_up || step_down) begin
                    band       <= step_up ? band_a + 4'd1 : band_a - 4'd1;
                    preset_sel <= TapFast;
                    if (step_up && band_a == 4'd7) begin
                      fast_b     <= band8_count;
                      preset_sel <= TapSlow;
                      hold_sel   <= estimate_tap;
                      step       <= StepOtherSlow;
                    end else begin
                      step <= StepOtherFast;
                    end
                  end else begin
                    kept_fast  <= fast_a;
                    kept_slow  <= window_count;
                    preset_sel <= TapClose;
                    hold_sel   <= estimate_tap;
                    step       <= StepClose;
                  end
                end

                StepOtherFast: begin
                  fast_b     <= window_count;
                  preset_sel <= TapSlow;
                  hold_sel   <= estimate_tap;
                  step       <= StepOtherSlow;
                end

                StepOtherSlow: begin
                  slow_b <= window_count;
                  if (other_better) begin
                    kept_fast <= fast_b;
                    kept_slow <= window_count;
                  end else begin
                    band      <= band_a;
                    kept_fast <= fast_a;
                    kept_slow <= slow_a;
                  end
                  preset_sel <= TapClose;
                  hold_sel   <= estimate_tap;
                  step       <= StepClose;
                end

                default: begin
                  kept_close    <= window_count;
                  closing_first <= 1'b1;
                  state         <= StateClose;
                end
              endcase
            end
          end
        end

        StateClose: begin
          if (closing_first) begin
            ratio      <= ratio_setting;
            preset_sel <= closing_tap;
            hold_sel   <= closing_tap;
            timer      <= closing_tap == hold_sel ? 5'(settle) : hold;
            trim_start <= 1'b1;
          end else if (timer != 5'd0) begin
            timer <= timer - 1'b1;
          end else if (!trim_busy && !trim_start) begin
            preset_en     <= 1'b0;
            pump_request  <= 1'b1;
            fail_timer    <= '0;
            behind        <= '0;
            state         <= StateAcquire;
          end
        end

        StateAcquire: begin
          fail_timer <= fail_timer + 1'b1;
          if (window_done && (rising ? window_count < 8'd16 : window_count > 8'd16) && behind != BehindLimit)
            behind <= behind + 1'b1;
          if (window_locked) begin
            lock_request  <= 1'b1;
            clock_request <= 1'b1;
            state         <= StateLocked;
          end else if (stepped && (fail_timer >= timeout || behind == BehindLimit)) begin
            // A step in band that does not lock, or whose windows keep counting behind it, searches again
            // rather than failing, since the band can have drifted since its counts.
            pump_request  <= 1'b0;
            clock_request <= 1'b0;
            lock_request  <= 1'b0;
            state         <= StateStop;
          end else if (fail_timer >= timeout) begin
            fail          <= 1'b1;
            cause_timeout <= 1'b1;
            state         <= StateFail;
            pump_request  <= 1'b0;
            preset_en     <= 1'b1;
            preset_sel    <= TapSlow;
            hold_sel      <= TapSlow;
            clock_request <= 1'b0;
            lock_request  <= 1'b0;
          end
        end

        StateLocked: begin
          if (window_lost) begin
            lock_request  <= 1'b0;
            clock_request <= 1'b0;
            pump_request  <= 1'b0;
            state         <= StateStop;
          end
        end

        // Left preset at the slow-end tap with the pump and output off until the next write
        StateFail: ;

        default: state <= StateIdle;
      endcase

      // CONTROL WRITES
      // A write that keeps the target inside the counted range of the band in use steps in band, after one
      // fresh count, and any other write searches.
      if (!enable) begin
        state         <= StateIdle;
        band          <= 4'd8;
        ratio         <= 5'd8;
        pump_request  <= 1'b0;
        preset_en     <= 1'b0;
        preset_sel    <= TapFast;
        hold_sel      <= TapFast;
        clock_request <= 1'b0;
        lock_request  <= 1'b0;
        fail          <= 1'b0;
        cause_slow    <= 1'b0;
        cause_zero    <= 1'b0;
        cause_timeout <= 1'b0;
        cause_range   <= 1'b0;
      end else if (!restart_n) begin
        state         <= StateIdle;
        pump_request  <= 1'b0;
        clock_request <= 1'b0;
        lock_request  <= 1'b0;
        fail          <= 1'b0;
        cause_slow    <= 1'b0;
        cause_zero    <= 1'b0;
        cause_timeout <= 1'b0;
        cause_range   <= 1'b0;
      end else if (state == StateIdle || written) begin
        pump_request  <= 1'b0;
        clock_request <= 1'b0;
        lock_request  <= 1'b0;
        fail          <= 1'b0;
        cause_slow    <= 1'b0;
        cause_zero    <= 1'b0;
        cause_timeout <= 1'b0;
        cause_range   <= 1'b0;
        fresh_request <= written && (state == StateAcquire || state == StateLocked) && in_band;
        state         <= StateStop;
      end
    end
  end

  // OUTPUTS
  // A lost reference drops these at once and leaves band, ratio and taps where they were, so the output is
  // stopped before anything else moves.
  assign pump_en    = pump_request && restart_n;
  assign clk_en     = clock_request && restart_n;
  assign lock       = lock_request && restart_n;
  assign window_run = state == StateCount || state == StateAcquire || state == StateLocked;
  assign lock_clear = !(state == StateAcquire || state == StateLocked);
  assign state_code = state;

endmodule
