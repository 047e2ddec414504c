`timescale 1ns/1ps

module obeliq_sequencer #(
  parameter int W = 16,
  parameter int WS = 8,
  parameter int WK = 32,
  parameter int ACQUIRE_TIMEOUT = 500,
  parameter int SETTLE_TIMEOUT = 512,
  parameter int LOCK_CYCLES = 256,
  parameter int TP_TIMEOUT = 1023,
  parameter int START_WAIT = 32,
  parameter int SEARCH_HOLD = 10,
  parameter int LEVEL_SETTLE = 8,
  parameter int BAND_GAP = 3,
  parameter int PRESET_SETTLE = 36,
  parameter int PRESET_TOLERANCE = 2,
  parameter int HANDOFF_QUIET = 1,
  parameter int BOOST_HOLD = 24,
  parameter int PULL_WAIT = 4,
  parameter int PULL_QUIET = 4,
  parameter int CONFIRM_HOLD = 16,
  parameter int KICK_WATCH = 8,
  parameter int KICK_TRIES = 3,
  parameter int RETURN_LIMIT = 64
) (
  input  logic              ref_clk,
  input  logic              ref_rst_n,
  input  logic              hold_n,
  input  logic              held,

  input  logic [7:0]        rise_step,
  input  logic [7:0]        fall_step,
  input  logic              up_seen,
  input  logic              down_seen,
  input  logic              blank,
  input  logic              near,
  input  logic              tp_trip,

  input  logic              enable,
  input  logic [20:0]       divide_value,
  input  logic              write_control,
  input  logic              control_enable,
  input  logic              control_recal,
  input  logic              write_divide,
  input  logic              write_target,
  input  logic [4:0][23:0]  gain_targets,
  input  logic [4:0][15:0]  pump_targets,

  output logic [3:0]        state,
  output logic [3:0]        band,
  output logic [3:0]        m,
  output logic [2:0]        g,
  output logic [3:0]        pl,
  output logic [3:0]        ps,
  output logic              preset,
  output logic              vco_en,
  output logic              rstn,
  output logic              fll_en,
  output logic              dz_sel,
  output logic              boost_en,
  output logic              pull,
  output logic              kick,
  output logic              ss_en,
  output logic              tp_run,

  output logic [15:0][11:0] band_counts,
  output logic [3:0]        usable,
  output logic              table_valid,
  output logic [9:0]        tp_count,
  output logic [4:0][11:0]  kcounts,
  output logic [14:0]       gain_codes,
  output logic [19:0]       pump_codes,
  output logic [19:0]       level_codes,
  output logic [4:0]        level_valid,
  output logic [4:0][3:0]   level_bands,
  output logic [4:0][11:0]  low_counts,
  output logic [4:0][11:0]  high_counts,
  output logic [11:0]       last_count,
  output logic [4:0]        n_in_use,
  output logic              coder_busy,
  output logic              divide_load,
  output logic              divide_stop,

  output logic              lock_event,
  output logic              loss_event,
  output logic              no_band_event
);

  localparam logic [3:0] OFF = 4'd0;
  localparam logic [3:0] START = 4'd1;
  localparam logic [3:0] CALIBRATE = 4'd2;
  localparam logic [3:0] PRESET = 4'd3;
  localparam logic [3:0] SEARCH = 4'd4;
  localparam logic [3:0] ACQUIRE = 4'd5;
  localparam logic [3:0] SETTLE = 4'd6;
  localparam logic [3:0] LOCKED = 4'd7;
  localparam logic [3:0] FAIL = 4'd8;

  // preset level codes
  localparam logic [3:0] LEVEL_MID = 4'd8;
  localparam logic [3:0] LEVEL_HIGH = 4'd12;
  localparam logic [3:0] LEVEL_LOW = 4'd4;

  // calibrate steps
  localparam logic [2:0] SCAN = 3'd0;
  localparam logic [2:0] PICK = 3'd1;
  localparam logic [2:0] LEVEL_FIRST = 3'd2;
  localparam logic [2:0] LEVEL_SECOND = 3'd3;
  localparam logic [2:0] TP_WAIT = 3'd4;
  localparam logic [2:0] CODE = 3'd5;

  // search steps
  localparam logic [2:0] FRESH = 3'd1;
  localparam logic [2:0] CHOOSE = 3'd2;
  localparam logic [2:0] BEST = 3'd3;
  localparam logic [2:0] NEIGHBOUR = 3'd4;

  // settle steps
  localparam logic [2:0] HOLD = 3'd0;
  localparam logic [2:0] KICKED = 3'd1;
  localparam logic [2:0] RETURN = 3'd2;
  localparam logic [2:0] FINAL = 3'd3;

  // window kinds
  localparam logic [2:0] WINDOW_SHORT = 3'd0;
  localparam logic [2:0] WINDOW_RUN = 3'd1;
  localparam logic [2:0] WINDOW_FULL = 3'd2;
  localparam logic [2:0] WINDOW_LEVEL = 3'd3;
  localparam logic [2:0] WINDOW_BOTH = 3'd4;
  localparam logic [2:0] WINDOW_PRESET = 3'd5;

  localparam int SCAN_LIMIT = (WS / 2) * 20;

  // a WS-cycle count of dclk below 8 GHz fits these bits, and the table saturates
  localparam int COUNT_BITS = $clog2(WS * 32);
  localparam int STEADY_CYCLES = 16;
  localparam int QUIET_BITS = HANDOFF_QUIET > 0 ? $clog2(HANDOFF_QUIET + 1) : 1;
  localparam int NEAR_MINIMUM = 192;
  // a blank set on one edge belongs to the next edge's comparison, whose flag the pulse
  // catcher shows on up_seen and down_seen in the third cycle after the blank
  localparam int BLANK_DELAY = 3;
  localparam int NEAR_BITS = $clog2(LOCK_CYCLES + 1);

  localparam int LONGEST_WAIT = ACQUIRE_TIMEOUT > SETTLE_TIMEOUT ? ACQUIRE_TIMEOUT : SETTLE_TIMEOUT;
  localparam int TIMER_BITS = $clog2((LONGEST_WAIT > START_WAIT ? LONGEST_WAIT : START_WAIT) + SEARCH_HOLD + 1);
  localparam int TP_BITS = $clog2(TP_TIMEOUT + 1);
  localparam int HOLD_BITS = $clog2(BOOST_HOLD + 1);
  localparam int PULL_BITS = $clog2(PULL_QUIET + 1);
  localparam int KICK_BITS = $clog2(KICK_TRIES + 1);

  // held registers, cleared by a lost reference as well as by reset
  logic [2:0]            step;
  logic [TIMER_BITS-1:0] timer;
  logic                  window_start;
  logic [2:0]            window_mode;
  logic                  choose_start;
  logic                  code_start;
  logic                  failures;
  logic                  recalibrated;
  logic                  proven;
  logic [KICK_BITS-1:0]  kicks;
  logic [COUNT_BITS-1:0] fresh;
  logic [3:0]            best;
  logic [11:0]           best_count;
  logic [11:0]           level_count;
  logic [2:0]            measure_index;
  logic [4:0]            steady;
  logic [QUIET_BITS-1:0] quiet;
  logic                  last_up;
  logic                  last_down;
  logic [BLANK_DELAY-1:0] blank_delay;
  logic                  count_ok;
  logic [11:0]           run_count1;
  logic [11:0]           run_count2;
  logic [11:0]           run_count3;
  logic [1:0]            run_windows;
  logic [NEAR_BITS-1:0]  near_run;
  logic [7:0]            block_timer;
  logic [8:0]            near_total;
  logic [HOLD_BITS-1:0]  released;
  logic [PULL_BITS-1:0]  pull_quiet;
  logic                  hold_end;
  logic [TP_BITS-1:0]    tp_timer;
  logic                  tp_done;
  logic                  tp_expired;
  logic                  tp_tripped;
  logic                  tp_timed_out;

  logic                  preset_level;
  logic                  pull_next;
  logic                  preset_level_q;

  // next values
  logic [3:0]            state_next;
  logic [2:0]            step_next;
  logic [TIMER_BITS-1:0] timer_next;
  logic [3:0]            band_next;
  logic                  window_start_next;
  logic [2:0]            window_mode_next;
  logic                  choose_start_next;
  logic                  code_start_next;
  logic                  failures_next;
  logic                  recalibrated_next;
  logic                  proven_next;
  logic [KICK_BITS-1:0]  kicks_next;
  logic [COUNT_BITS-1:0] fresh_next;
  logic [3:0]            best_next;
  logic [11:0]           best_count_next;
  logic [11:0]           level_count_next;
  logic [2:0]            measure_index_next;
  logic                  count_ok_next;
  logic                  scratch_clear;
  logic                  kick_now;

  // strobes into the kept registers
  logic                  clear_table;
  logic                  store_band;
  logic                  store_usable;
  logic                  store_kcount;
  logic                  mark_valid;
  logic                  invalidate;
  logic                  enter_search_now;
  logic                  enter_preset_now;
  logic                  enter_off_now;
  logic                  lock_now;
  logic                  loss_now;
  logic                  no_band_now;

  // window, chooser and coder
  logic                  window_last;
  logic [11:0]           window_sum;
  logic                  choose_done;
  logic [3:0]            chosen;
  logic                  chosen_outside;
  logic [COUNT_BITS-1:0] choose_target;
  logic [15:0][COUNT_BITS-1:0] table_narrow;
  logic [COUNT_BITS-1:0] window_short;
  logic                  gain_busy;
  logic                  pump_busy;
  logic                  level_busy;
  logic                  code_busy;

  logic [11:0]           lock_target;
  logic [11:0]           short_target;
  logic [11:0]           target;
  logic [11:0]           sum_distance;
  logic [13:0]           long_sum;
  logic [13:0]           long_distance;
  logic [11:0]           best_distance;
  logic                  blanked;
  logic                  up_counted;
  logic                  down_counted;
  logic                  polarity_change;
  logic [4:0]            steady_next;
  logic                  pulse;
  logic [QUIET_BITS-1:0] quiet_next;
  logic                  handoff;
  logic [8:0]            near_total_next;
  logic                  calibrating;
  logic [15:0]           fraction_in_use;
  logic [20:0]           in_use;
  logic                  blanking;
  logic [3:0]            pump_code;
  logic [2:0]            divide_slot;
  logic [2:0]            slot_in_use;
  logic [2:0]            code_slot;
  logic [2:0]            searched_slot;
  logic                  search_confirmed;
  logic                  predicted;
  logic [11:0]           level_difference;
  logic [3:0]            first_level;
  logic [3:0]            second_level;

  // preset and search compare short windows, acquire and locked full ones, each count
  // target rounded from N + alpha
  assign in_use = {n_in_use, fraction_in_use};
  assign lock_target = 12'((32'(W / 2) * 32'(in_use) + 32'h8000) >> 16);
  assign short_target = 12'((32'(WS / 2) * 32'(in_use) + 32'h8000) >> 16);
  assign target = state == SEARCH || state == PRESET ? short_target : lock_target;

  function automatic logic [11:0] distance_to(input logic [11:0] count, input logic [11:0] goal);
    distance_to = count > goal ? count - goal : goal - count;
  endfunction

  assign sum_distance = distance_to(window_sum, target);

  // four back-to-back windows resolve a crossing of the acquire zone that one window cannot
  assign long_sum = 14'(window_sum) + 14'(run_count1) + 14'(run_count2) + 14'(run_count3);
  assign long_distance = long_sum > 14'(4 * lock_target) ? long_sum - 14'(4 * lock_target)
                                                         : 14'(4 * lock_target) - long_sum;
  assign best_distance = distance_to(best_count, target);

  // the pfd still raises its qualified flags in a blanked comparison, so they are left out
  // and the counts hold through that cycle
  assign blanked = blank_delay[BLANK_DELAY-1];
  assign up_counted = up_seen && !blanked;
  assign down_counted = down_seen && !blanked;

  // flag polarity and silence
  assign polarity_change = (up_counted && down_counted) || (up_counted && last_down) || (down_counted && last_up);
  assign steady_next = polarity_change ? 5'd0 : (steady == 5'd31 || blanked ? steady : steady + 5'd1);
  assign pulse = up_counted || down_counted;
  assign quiet_next = pulse ? '0 : (quiet == '1 || blanked ? quiet : quiet + 1'b1);
  assign handoff = steady_next >= 5'(STEADY_CYCLES) && quiet_next >= QUIET_BITS'(HANDOFF_QUIET);
  assign near_total_next = near_total + {8'b0, near};

  assign level_difference = window_sum > level_count ? window_sum - level_count : level_count - window_sum;
  // the tables hold the even divides, and a divide between them takes the nearest; only
  // an even divide has a predicted level, so the others go to search
  assign divide_slot = 3'((divide_value - 21'(11 << 16)) >> 17);
  assign slot_in_use = 3'((in_use - 21'(11 << 16)) >> 17);
  assign predicted = level_valid[divide_slot] && divide_value[16:0] == '0;

  // blanking every other cycle on average halves the pump's gain, so the code doubles its current
  assign blanking = n_in_use[0] || fraction_in_use != '0;
  assign search_confirmed = blanking && state == SEARCH && state_next == ACQUIRE;
  assign pump_code = pump_codes[4*(search_confirmed ? searched_slot : code_slot) +: 4];

  // a search at a divide other than an even integer ends with the codes of the nearest even divide
  // whose stored band it chose, the higher one on a tie, since those codes were counted on that band.
  // Where no even divide holds the band, the nearest even divide's codes stay.
  always_comb begin
    logic [20:0] distance;
    logic [20:0] best;
    searched_slot = slot_in_use;
    best = '1;
    if (blanking)
      for (int i = 0; i < 5; i++) begin
        distance = 21'((12 + 2 * i) << 16) > in_use ? 21'((12 + 2 * i) << 16) - in_use
                                                     : in_use - 21'((12 + 2 * i) << 16);
        if (level_bands[i] == band_next && distance <= best) begin
          searched_slot = 3'(i);
          best = distance;
        end
      end
  end

  // measurement blocks
  assign window_short = window_sum > 12'((1 << COUNT_BITS) - 1) ? '1 : COUNT_BITS'(window_sum);

  always_comb
    for (int b = 0; b < 16; b++)
      table_narrow[b] = COUNT_BITS'(band_counts[b]);

  assign calibrating = state == CALIBRATE;
  assign choose_target = calibrating ? COUNT_BITS'((WS / 2) * (12 + 2 * measure_index))
                                     : COUNT_BITS'(short_target);

  // the levels alternate from one divide to the next, so each divide changes level once
  assign first_level = measure_index_next[0] ? LEVEL_LOW : LEVEL_HIGH;
  assign second_level = measure_index_next[0] ? LEVEL_HIGH : LEVEL_LOW;

  obeliq_window #(
    .W(W), .WS(WS), .WK(WK), .BAND_GAP(BAND_GAP), .LEVEL_SETTLE(LEVEL_SETTLE), .PRESET_SETTLE(PRESET_SETTLE)
  ) window (
    .clock(ref_clk), .reset_n(hold_n), .start(window_start), .mode(window_mode),
    .rise_step(rise_step), .fall_step(fall_step), .last(window_last), .sum(window_sum)
  );

  obeliq_band_chooser #(
    .COUNT_BITS(COUNT_BITS)
  ) chooser (
    .clock(ref_clk), .reset_n(hold_n), .start(choose_start), .scaled(!calibrating),
    .target(choose_target), .fresh(fresh), .in_use(band), .usable(usable), .counts(table_narrow),
    .done(choose_done), .band(chosen), .outside(chosen_outside)
  );

  // the coders write the tables, so they keep running through a lost reference
  obeliq_gain_code gain_coder (
    .clock(ref_clk), .reset_n(ref_rst_n), .start(code_start),
    .kcounts(kcounts), .tp_count(tp_count), .targets(gain_targets),
    .busy(gain_busy), .codes(gain_codes)
  );

  obeliq_pump_code pump_coder (
    .clock(ref_clk), .reset_n(ref_rst_n), .start(code_start),
    .kcounts(kcounts), .targets(pump_targets),
    .busy(pump_busy), .codes(pump_codes)
  );

  obeliq_level_code #(
    .WK(WK)
  ) level_coder (
    .clock(ref_clk), .reset_n(ref_rst_n), .start(code_start),
    .low_counts(low_counts), .high_counts(high_counts),
    .busy(level_busy), .codes(level_codes), .valid(level_valid)
  );

  assign code_busy = gain_busy || pump_busy || level_busy;

  // the fraction path restarts with every new divide in use
  assign divide_load = !enter_off_now && ((state == START && timer == '0) || enter_search_now || enter_preset_now);
  assign divide_stop = enter_off_now;
  assign coder_busy = code_busy || code_start;

  // next state
  always_comb begin
    logic enter_off;
    logic enter_fail;
    logic enter_start;
    logic enter_calibrate;
    logic enter_preset;
    logic enter_search;
    logic enter_acquire;
    logic enter_settle;
    logic enter_locked;
    logic failure;
    logic calibration_failure;
    logic loss;

    state_next = state;
    step_next = step;
    timer_next = timer + 1'b1;
    band_next = band;
    window_start_next = 1'b0;
    window_mode_next = window_mode;
    choose_start_next = 1'b0;
    code_start_next = 1'b0;
    failures_next = failures;
    recalibrated_next = recalibrated;
    proven_next = proven;
    kicks_next = kicks;
    fresh_next = fresh;
    best_next = best;
    best_count_next = best_count;
    level_count_next = level_count;
    measure_index_next = measure_index;
    count_ok_next = count_ok;
    scratch_clear = 1'b0;
    kick_now = 1'b0;

    clear_table = 1'b0;
    store_band = 1'b0;
    store_usable = 1'b0;
    store_kcount = 1'b0;
    mark_valid = 1'b0;
    invalidate = 1'b0;
    lock_now = 1'b0;
    loss_now = 1'b0;
    no_band_now = 1'b0;

    enter_off = 1'b0;
    enter_fail = 1'b0;
    enter_start = 1'b0;
    enter_calibrate = 1'b0;
    enter_preset = 1'b0;
    enter_search = 1'b0;
    enter_acquire = 1'b0;
    enter_settle = 1'b0;
    enter_locked = 1'b0;
    failure = 1'b0;
    calibration_failure = 1'b0;
    loss = 1'b0;

    case (state)
      OFF:
        if (enable) enter_start = 1'b1;

      START:
        if (timer == TIMER_BITS'(START_WAIT - 1)) begin
          if (table_valid) enter_preset = 1'b1;
          else enter_calibrate = 1'b1;
        end

      CALIBRATE:
        case (step)
          SCAN:
            if (window_last) begin
              store_band = 1'b1;
              if (window_sum > 12'(SCAN_LIMIT) || band == 4'd15) begin
                store_usable = 1'b1;
                measure_index_next = '0;
                choose_start_next = 1'b1;
                step_next = PICK;
              end else begin
                band_next = band + 4'd1;
                window_start_next = 1'b1;
                window_mode_next = WINDOW_SHORT;
              end
            end
          PICK:
            if (choose_done) begin
              band_next = chosen;
              window_start_next = 1'b1;
              window_mode_next = measure_index == '0 ? WINDOW_LEVEL : WINDOW_BOTH;
              step_next = LEVEL_FIRST;
            end
          LEVEL_FIRST:
            if (window_last) begin
              level_count_next = window_sum;
              window_start_next = 1'b1;
              window_mode_next = WINDOW_LEVEL;
              step_next = LEVEL_SECOND;
            end
          LEVEL_SECOND:
            if (window_last) begin
              store_kcount = 1'b1;
              if (measure_index != 3'd4) begin
                measure_index_next = measure_index + 3'd1;
                choose_start_next = 1'b1;
                step_next = PICK;
              end else begin
                step_next = TP_WAIT;
              end
            end
          TP_WAIT:
            if (tp_done) begin
              code_start_next = 1'b1;
              step_next = CODE;
            end else if (tp_expired) begin
              calibration_failure = 1'b1;
            end
          default:
            if (!coder_busy) begin
              mark_valid = 1'b1;
              enter_preset = 1'b1;
            end
        endcase

      // the count at the predicted level confirms the band and nothing more, since
      // the divided edge is held until the preset ends
      PRESET:
        if (window_last) begin
          if (sum_distance <= 12'(PRESET_TOLERANCE)) enter_acquire = 1'b1;
          else enter_search = 1'b1;
        end

      SEARCH:
        case (step)
          FRESH:
            if (window_last) begin
              fresh_next = window_short;
              choose_start_next = 1'b1;
              step_next = CHOOSE;
            end
          CHOOSE:
            if (choose_done) begin
              if (chosen_outside) begin
                failure = 1'b1;
              end else begin
                band_next = chosen;
                best_next = chosen;
                window_start_next = 1'b1;
                window_mode_next = WINDOW_SHORT;
                step_next = BEST;
              end
            end
          BEST:
            if (window_last) begin
              best_count_next = window_sum;
              if (window_sum < target && band != usable) begin
                band_next = band + 4'd1;
                window_start_next = 1'b1;
                step_next = NEIGHBOUR;
              end else if (window_sum >= target && band != 4'd0) begin
                band_next = band - 4'd1;
                window_start_next = 1'b1;
                step_next = NEIGHBOUR;
              end else begin
                enter_acquire = 1'b1;
              end
            end
          default:
            if (window_last) begin
              if (!(sum_distance < best_distance)) band_next = best;
              enter_acquire = 1'b1;
            end
        endcase

      ACQUIRE: begin
        if (window_last) begin
          window_start_next = 1'b1;
          window_mode_next = WINDOW_RUN;
          count_ok_next = sum_distance <= 12'd1 && run_windows == 2'd3 && long_distance <= 14'd1;
        end
        if (count_ok_next && handoff) enter_settle = 1'b1;
        else if (timer == TIMER_BITS'(ACQUIRE_TIMEOUT - 1)) failure = 1'b1;
      end

      // a ring that only sits in the window, without a working gm, holds near as well as a
      // lock does, so one pump pulse moves the phase out and the loop must bring it back
      SETTLE:
        case (step)
          HOLD:
            if (near && near_run == NEAR_BITS'(CONFIRM_HOLD - 1)) begin
              kick_now = 1'b1;
              kicks_next = KICK_BITS'(1);
              step_next = KICKED;
              timer_next = '0;
            end else if (timer == TIMER_BITS'(SETTLE_TIMEOUT - 1)) begin
              failure = 1'b1;
            end
          // a step smaller than the window (short Tp with low R1) can land inside it again,
          // so the kick repeats from where the loop has brought the phase back to
          KICKED:
            if (!near) begin
              step_next = RETURN;
            end else if (timer == TIMER_BITS'(KICK_WATCH - 1)) begin
              if (kicks != KICK_BITS'(KICK_TRIES)) begin
                kick_now = 1'b1;
                kicks_next = kicks + 1'b1;
                timer_next = '0;
              end else begin
                failure = 1'b1;
              end
            end
          RETURN:
            if (near) begin
              step_next = FINAL;
              proven_next = 1'b1;
              timer_next = '0;
            end else if (timer == TIMER_BITS'(RETURN_LIMIT - 1)) begin
              failure = 1'b1;
            end
          default:
            if (near && near_run == NEAR_BITS'(LOCK_CYCLES - 1)) enter_locked = 1'b1;
            else if (timer == TIMER_BITS'(SETTLE_TIMEOUT - 1)) failure = 1'b1;
        endcase

      LOCKED: begin
        if (window_last) begin
          window_start_next = 1'b1;
          window_mode_next = WINDOW_RUN;
          if (sum_distance > 12'd1) loss = 1'b1;
        end
        if (block_timer == 8'd255 && near_total_next < 9'(NEAR_MINIMUM)) loss = 1'b1;

        // a loss counts as a failure, and the counts clear only once a whole near block
        // has passed, so a loop that never holds (a dead gm) still ends in fail
        if (loss) begin
          loss_now = 1'b1;
          failure = 1'b1;
        end else if (block_timer == 8'd255) begin
          failures_next = 1'b0;
          recalibrated_next = 1'b0;
        end
      end

      default: ;
    endcase

    // failures
    if (calibration_failure) begin
      if (recalibrated) enter_fail = 1'b1;
      else begin
        recalibrated_next = 1'b1;
        enter_start = 1'b1;
      end
    end
    if (failure) begin
      if (recalibrated) begin
        enter_fail = 1'b1;
      end else if (failures) begin
        failures_next = 1'b0;
        recalibrated_next = 1'b1;
        invalidate = 1'b1;
        enter_start = 1'b1;
      end else begin
        failures_next = 1'b1;
        enter_search = 1'b1;
      end
    end
    if (enter_locked) lock_now = 1'b1;

    // register commands, accepted only in off, locked and fail
    if (write_control && control_recal) invalidate = 1'b1;
    if (!enable || (write_control && !control_enable)) begin
      enter_off = 1'b1;
    end else if (write_control && control_recal && state != OFF) begin
      failures_next = 1'b0;
      recalibrated_next = 1'b0;
      enter_start = 1'b1;
    end else if (write_divide && state == LOCKED) begin
      failures_next = 1'b0;
      recalibrated_next = 1'b0;
      enter_preset = 1'b1;
    end else if (write_divide && state == FAIL) begin
      failures_next = 1'b0;
      recalibrated_next = 1'b0;
      enter_search = 1'b1;
    end
    if (enter_preset && !predicted) begin
      enter_preset = 1'b0;
      enter_search = 1'b1;
    end
    if (write_target && table_valid) code_start_next = 1'b1;

    // a working gm is shown once after every start and every failure
    if (failure || enter_start || enter_off) proven_next = 1'b0;

    // entries
    enter_search_now = 1'b0;
    enter_preset_now = 1'b0;
    enter_off_now = 1'b0;
    if (enter_off) begin
      state_next = OFF;
      step_next = '0;
      band_next = '0;
      failures_next = 1'b0;
      recalibrated_next = 1'b0;
      window_start_next = 1'b0;
      choose_start_next = 1'b0;
      lock_now = 1'b0;
      loss_now = 1'b0;
      enter_off_now = 1'b1;
    end else if (enter_fail) begin
      state_next = FAIL;
      step_next = '0;
      no_band_now = 1'b1;
    end else if (enter_start) begin
      state_next = START;
      step_next = '0;
      band_next = '0;
    end else if (enter_calibrate) begin
      state_next = CALIBRATE;
      step_next = SCAN;
      band_next = '0;
      window_start_next = 1'b1;
      window_mode_next = WINDOW_SHORT;
      clear_table = 1'b1;
    end else if (enter_preset) begin
      state_next = PRESET;
      step_next = '0;
      band_next = level_bands[divide_slot];
      window_start_next = 1'b1;
      window_mode_next = WINDOW_PRESET;
      choose_start_next = 1'b0;
      enter_preset_now = 1'b1;
    end else if (enter_search) begin
      // the fresh count needs no divided clock, so it runs while the counter is held in
      // reset, and it waits for the preset to bring the filter back to vmid
      state_next = SEARCH;
      step_next = FRESH;
      window_start_next = 1'b1;
      window_mode_next = WINDOW_PRESET;
      choose_start_next = 1'b0;
      enter_search_now = 1'b1;
    end else if (enter_acquire) begin
      state_next = ACQUIRE;
      step_next = '0;
      window_start_next = 1'b1;
      window_mode_next = WINDOW_FULL;
      count_ok_next = 1'b0;
      scratch_clear = 1'b1;
    end else if (enter_settle) begin
      state_next = SETTLE;
      step_next = proven ? FINAL : HOLD;
      scratch_clear = 1'b1;
    end else if (enter_locked) begin
      state_next = LOCKED;
      window_start_next = 1'b1;
      window_mode_next = WINDOW_RUN;
      scratch_clear = 1'b1;
    end
    if (enter_off || enter_fail || enter_start || enter_calibrate || enter_preset || enter_search
        || enter_acquire || enter_settle || enter_locked)
      timer_next = '0;
  end

  // after a predicted preset C1 stays held at the level, and only vctrl is free, while the pump
  // pulls the divided edge in. The hold ends as the boost starts, BOOST_HOLD cycles after the release
  // or earlier at the first pulse after PULL_QUIET quiet cycles, which comes from the ring's own error.
  assign hold_end = released >= HOLD_BITS'(BOOST_HOLD - 1) || (pull_quiet == PULL_BITS'(PULL_QUIET) && pulse);
  assign pull_next = state_next == ACQUIRE && (state == PRESET || (pull && !hold_end));

  assign preset_level = state_next == START || state_next == CALIBRATE || state_next == PRESET
                        || state_next == SEARCH || state_next == FAIL;

  // held registers
  always_ff @(posedge ref_clk or negedge hold_n)
    if (!hold_n) begin
      state <= OFF;
      step <= '0;
      timer <= '0;
      band <= '0;
      pl <= LEVEL_MID;
      rstn <= 1'b0;
      fll_en <= 1'b0;
      dz_sel <= 1'b0;
      boost_en <= 1'b0;
      pull <= 1'b0;
      kick <= 1'b0;
      released <= '0;
      pull_quiet <= '0;
      ss_en <= 1'b0;
      window_start <= 1'b0;
      window_mode <= WINDOW_SHORT;
      choose_start <= 1'b0;
      code_start <= 1'b0;
      failures <= 1'b0;
      recalibrated <= 1'b0;
      proven <= 1'b0;
      kicks <= '0;
      fresh <= '0;
      best <= '0;
      best_count <= '0;
      level_count <= '0;
      measure_index <= '0;
      steady <= '0;
      quiet <= '0;
      last_up <= 1'b0;
      last_down <= 1'b0;
      blank_delay <= '0;
      count_ok <= 1'b0;
      run_count1 <= '0;
      run_count2 <= '0;
      run_count3 <= '0;
      run_windows <= '0;
      near_run <= '0;
      block_timer <= '0;
      near_total <= '0;
    end else begin
      state <= state_next;
      step <= step_next;
      timer <= timer_next;
      band <= band_next;
      window_start <= window_start_next;
      window_mode <= window_mode_next;
      choose_start <= choose_start_next;
      code_start <= code_start_next;
      failures <= failures_next;
      recalibrated <= recalibrated_next;
      proven <= proven_next;
      kicks <= kicks_next;
      fresh <= fresh_next;
      best <= best_next;
      best_count <= best_count_next;
      level_count <= level_count_next;
      measure_index <= measure_index_next;
      count_ok <= count_ok_next;
      blank_delay <= {blank_delay[BLANK_DELAY-2:0], blank};

      // the level of a divide's first window is held while the next band is picked
      if (enter_preset_now) pl <= level_codes[4*divide_slot +: 4];
      else if (state_next == PRESET || pull_next) pl <= pl;
      else if (state_next != CALIBRATE) pl <= LEVEL_MID;
      else if (step_next == LEVEL_FIRST || (step_next == PICK && measure_index_next != '0)) pl <= first_level;
      else if (step_next == LEVEL_SECOND) pl <= second_level;
      else pl <= LEVEL_MID;
      rstn <= state_next == ACQUIRE || state_next == SETTLE || state_next == LOCKED || state_next == FAIL
              || (state_next == SEARCH && state == SEARCH && timer >= TIMER_BITS'(SEARCH_HOLD - 1));
      fll_en <= state_next == ACQUIRE || state_next == SETTLE || state_next == LOCKED;
      dz_sel <= state_next == SETTLE || state_next == LOCKED;
      ss_en <= state_next == SETTLE || state_next == LOCKED;

      // the pump alone pulls in the divided edge's first phase after the release,
      // so that the boost cannot leave that charge on C1
      if (!rstn) released <= '0;
      else if (released != HOLD_BITS'(BOOST_HOLD)) released <= released + 1'b1;
      // the pull-in's first pulses reach up_seen and down_seen through the synchroniser, so
      // quiet cycles count only from PULL_WAIT cycles after the release
      if (!pull || pulse || released < HOLD_BITS'(PULL_WAIT)) pull_quiet <= '0;
      else if (!blanked && pull_quiet != PULL_BITS'(PULL_QUIET)) pull_quiet <= pull_quiet + 1'b1;
      boost_en <= state_next == ACQUIRE && rstn
                  && (boost_en || released >= HOLD_BITS'(BOOST_HOLD - 1) || (pull && hold_end));
      pull <= pull_next;
      kick <= kick_now && state_next == SETTLE;

      if (scratch_clear) begin
        run_count1 <= '0;
        run_count2 <= '0;
        run_count3 <= '0;
        run_windows <= '0;
      end else if (state == ACQUIRE && window_last) begin
        run_count3 <= run_count2;
        run_count2 <= run_count1;
        run_count1 <= window_sum;
        if (run_windows != 2'd3) run_windows <= run_windows + 2'd1;
      end

      if (scratch_clear) begin
        steady <= '0;
        quiet <= '0;
        last_up <= 1'b0;
        last_down <= 1'b0;
        near_run <= '0;
        block_timer <= '0;
        near_total <= '0;
      end else begin
        steady <= steady_next;
        quiet <= quiet_next;
        if (pulse) begin
          last_up <= up_counted;
          last_down <= down_counted;
        end
        near_run <= near ? (near_run == '1 ? near_run : near_run + 1'b1) : '0;
        block_timer <= block_timer + 8'd1;
        near_total <= block_timer == 8'd255 ? 9'd0 : near_total_next;
      end
    end

  // pulse-width timer, started in the first cycle of start while the table is not valid
  assign tp_tripped = tp_run && tp_trip && state_next != OFF;
  assign tp_timed_out = tp_run && !tp_trip && state_next != OFF && tp_timer == TP_BITS'(TP_TIMEOUT - 1);

  always_ff @(posedge ref_clk or negedge hold_n)
    if (!hold_n) begin
      tp_run <= 1'b0;
      tp_timer <= '0;
      tp_done <= 1'b0;
      tp_expired <= 1'b0;
    end else if (state_next == OFF) begin
      tp_run <= 1'b0;
      tp_done <= 1'b0;
      tp_expired <= 1'b0;
    end else if (state == START && timer == '0) begin
      tp_run <= !table_valid;
      tp_timer <= '0;
      tp_done <= 1'b0;
      tp_expired <= 1'b0;
    end else if (tp_run) begin
      tp_run <= !(tp_tripped || tp_timed_out);
      tp_done <= tp_tripped;
      tp_expired <= tp_timed_out;
      tp_timer <= tp_timer + 1'b1;
    end

  // ring enable and preset keep their value while the reference is lost; held
  // raises the preset for that time
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      vco_en <= 1'b0;
      preset_level_q <= 1'b0;
    end else begin
      vco_en <= state_next != OFF;
      preset_level_q <= preset_level;
    end

  assign preset = preset_level_q || held || pull;

  // band table, gain measurement, settings and events
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      band_counts <= '0;
      usable <= '0;
      table_valid <= 1'b0;
      tp_count <= '0;
      kcounts <= '0;
      level_bands <= '0;
      low_counts <= '0;
      high_counts <= '0;
      last_count <= '0;
      n_in_use <= 5'd16;
      fraction_in_use <= '0;
      code_slot <= 3'd2;
      m <= '0;
      g <= '0;
      ps <= '0;
      lock_event <= 1'b0;
      loss_event <= 1'b0;
      no_band_event <= 1'b0;
    end else begin
      if (clear_table) band_counts <= '0;
      if (store_band) band_counts[band] <= 12'(window_short);
      if (store_usable) usable <= band;
      if (store_kcount)
        for (int i = 0; i < 5; i++)
          if (measure_index == 3'(i)) begin
            kcounts[i] <= level_difference;
            level_bands[i] <= band;
            low_counts[i] <= measure_index[0] ? level_count : window_sum;
            high_counts[i] <= measure_index[0] ? window_sum : level_count;
          end
      if (window_last) last_count <= window_sum;

      if (invalidate) table_valid <= 1'b0;
      else if (mark_valid) table_valid <= 1'b1;

      // a time-out reads as all ones, a count no trip can give
      if (tp_tripped) tp_count <= 10'(tp_timer);
      else if (tp_timed_out) tp_count <= '1;

      if (enter_off_now) begin
        m <= '0;
        g <= '0;
      end else if (state == START && timer == '0) begin
        n_in_use <= divide_value[20:16];
        fraction_in_use <= divide_value[15:0];
        m <= divide_value[20:17];
        code_slot <= divide_slot;
      end else if (enter_search_now || enter_preset_now) begin
        n_in_use <= divide_value[20:16];
        fraction_in_use <= divide_value[15:0];
        m <= divide_value[20:17];
        g <= gain_codes[3*divide_slot +: 3];
        code_slot <= divide_slot;
      end else if (search_confirmed) begin
        g <= gain_codes[3*searched_slot +: 3];
        code_slot <= searched_slot;
      end

      // the pump scale follows the table, which the coder can rewrite while locked
      if (state_next == OFF || !table_valid) ps <= '0;
      else if (blanking) ps <= pump_code[3] ? 4'd15 : {pump_code[2:0], 1'b1};
      else ps <= pump_code;

      if (lock_now) lock_event <= ~lock_event;
      if (loss_now) loss_event <= ~loss_event;
      if (no_band_now) no_band_event <= ~no_band_event;
    end

endmodule
