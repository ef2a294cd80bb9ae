// Band, DAC and beat searches with injection off, from divider counts and flop signs.
module band_search #(
    parameter int SETTLE = 4,
    parameter int BEAT_REPEATS = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] ratio_n,
    input  logic [2:0] edges,
    input  logic       sample,
    input  logic       crossing,

    // COMMANDS
    input  logic       start_band,
    input  logic       start_dac,
    input  logic       start_beat,   // from the DAC search's result
    input  logic       start_check,  // beat check at check_code
    input  logic       start_move,   // one DAC window after a band move
    input  logic       move_faster,
    input  logic [9:0] check_code,
    input  logic       abort,
    input  logic       band_load,
    input  logic [3:0] band_value,

    // RESULTS
    output logic [3:0] band,
    output logic [9:0] code,
    output logic       busy,
    output logic       done,         // one cycle, with result
    output logic [2:0] result,
    output logic [4:0] wait_step,    // crossing wait's DAC offset, LSB
    output logic       wait_rise     // its first sign, against the residual beat
);

  localparam logic [2:0] PASS = 3'd0;
  localparam logic [2:0] RANGE = 3'd1;
  localparam logic [2:0] FASTER = 3'd2;   // move to the next faster band
  localparam logic [2:0] SLOWER = 3'd3;
  localparam logic [2:0] TIMEOUT = 3'd4;

  localparam logic [9:0] MID_CODE = 10'd512;
  localparam logic [6:0] USABLE_BEAT = 7'd2;     // 2 changes in 64 cycles, about 4 MHz
  localparam logic [6:0] UNALIASED_BEAT = 7'd40;  // 78 MHz, far from an alias of fref / 2
  localparam logic [6:0] FILTER_LIMIT = 7'd8;
  localparam logic [9:0] DIRECTION_SPAN = 10'd16;
  localparam logic [9:0] DAC_SPAN = 10'd32;         // 31 from code 992 to the top rail
  localparam logic [4:0] WAIT_STEP_DEFAULT = 5'd4;  // no beat search yet, as under a DAC override
  localparam logic signed [11:0] RECOUNT_SPAN = 12'sd4;  // one count of a 16-cycle window
  localparam logic [9:0] FASTER_CODE = 10'd232;     // where a faster band meets the top code of the last
  localparam logic [9:0] SLOWER_CODE = 10'd456;     // and a slower band its code 0
  localparam logic [6:0] MOVE_BEAT = 7'd24;         // 47 MHz, where the move window may start a pair

  typedef enum logic [3:0] {
    IDLE,
    BAND_STEP,
    BAND_EXTRA,
    BAND_RECOUNT,
    DAC_STEP,
    DAC_MOVE,
    COVERAGE,
    BEAT_FIRST,
    BEAT_SECOND,
    DIRECTION,
    DIVIDE,
    BEAT_CHECK
  } step_t;

  step_t       step;
  logic        restart_window;
  logic [6:0]  timer;
  logic [6:0]  window;        // cycles in this window
  logic [9:0]  edge_count;
  logic [6:0]  raw_changes [2];
  logic [6:0]  filtered_changes [2];
  logic [1:0]  sign_last;
  logic [1:0]  filtered_sign;
  logic [1:0]  disagree [2];
  logic signed [7:0] turn;      // later minus earlier changes in this window

  // ---------------------------------------------------------------------------
  // WINDOW
  // Both flops count sign changes, and the smaller count is the beat. A beating ring moves
  // both twice a beat period, while a ring that stands still near one flop's threshold makes
  // only that flop chatter.

  logic        counting;
  logic        window_end;
  logic        half_end;
  logic [9:0]  edge_next;
  logic [1:0]  signs;
  logic [6:0]  raw_next [2];
  logic [6:0]  filtered_next [2];
  logic [1:0]  flip;
  logic [6:0]  flop_beat [2];
  logic [6:0]  beat_next;
  logic signed [7:0] turn_next;
  logic        turn_later;
  logic        slow_next;
  logic        known_next;

  assign counting = (timer >= 7'(SETTLE));
  assign window_end = counting && (timer - 7'(SETTLE) == window - 7'd1);
  assign half_end = counting && (timer - 7'(SETTLE) == (window >> 1) - 7'd1);
  assign edge_next = edge_count + 10'(edges);
  assign signs = {crossing, sample};

  // Quick reversals are ignored only while the count is low, because a fast beat
  // reverses the sign every cycle or two.
  for (genvar k = 0; k < 2; k++) begin : flop_count
    assign raw_next[k] = raw_changes[k] + 7'(signs[k] != sign_last[k]);
    assign flip[k] = (signs[k] != filtered_sign[k]) && (disagree[k] == 2'd2);
    assign filtered_next[k] = filtered_changes[k] + 7'(flip[k]);
    assign flop_beat[k] = (raw_next[k] > FILTER_LIMIT) ? raw_next[k] : filtered_next[k];
  end

  assign beat_next = (flop_beat[1] < flop_beat[0]) ? flop_beat[1] : flop_beat[0];

  // The flops change in quadrature. As a slow ring falls later, sample rises while crossing
  // is high and crossing falls while sample is high, so the order of the filtered changes
  // gives the beat's sign. Changes of both flops in one cycle carry no order and are skipped.
  assign turn_later = (flip == 2'b01) ? (signs[0] == filtered_sign[1]) : (signs[1] != filtered_sign[0]);
  assign turn_next = (!counting || flip == 2'b00 || flip == 2'b11) ? turn
                     : turn_later ? turn + 8'sd1 : turn - 8'sd1;

  assign slow_next = (turn_next > 0);
  assign known_next = (turn_next != 0) && raw_next[0] <= FILTER_LIMIT && raw_next[1] <= FILTER_LIMIT;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      timer         <= '0;
      edge_count    <= '0;
      sign_last     <= '0;
      filtered_sign <= '0;
      turn          <= '0;
      for (int k = 0; k < 2; k++) begin
        raw_changes[k]      <= '0;
        filtered_changes[k] <= '0;
        disagree[k]         <= '0;
      end
    end else begin
      sign_last <= signs;
      if (step == IDLE || step == DIRECTION || step == DIVIDE || window_end || restart_window) begin
        timer         <= '0;
        edge_count    <= '0;
        filtered_sign <= signs;
        turn          <= '0;
        for (int k = 0; k < 2; k++) begin
          raw_changes[k]      <= '0;
          filtered_changes[k] <= '0;
          disagree[k]         <= '0;
        end
      end else if (!counting) begin
        timer         <= timer + 7'd1;
        filtered_sign <= signs;
      end else begin
        timer      <= timer + 7'd1;
        edge_count <= edge_next;
        turn       <= turn_next;
        for (int k = 0; k < 2; k++) begin
          raw_changes[k]      <= raw_next[k];
          filtered_changes[k] <= filtered_next[k];
          if (signs[k] == filtered_sign[k])
            disagree[k] <= '0;
          else if (flip[k]) begin
            disagree[k]      <= '0;
            filtered_sign[k] <= signs[k];
          end else
            disagree[k] <= disagree[k] + 2'd1;
        end
      end
    end
  end

  // ---------------------------------------------------------------------------
  // TARGETS

  logic [9:0] target;          // count expected from the window at N times the reference
  logic [9:0] count_64;        // this window's count scaled to 64 cycles
  logic [5:0] slope_floor;     // least credible beat change over 16 LSB

  assign target = (window == 7'd16) ? 10'(ratio_n) : {2'b00, ratio_n, 2'b00};
  assign count_64 = (window == 7'd16) ? {edge_next[7:0], 2'b00} : edge_next;
  assign slope_floor = 6'(({2'b00, ratio_n} * 8'd3) >> 4);

  // ---------------------------------------------------------------------------
  // SEARCH STATE

  logic [3:0]  trial_bit;
  logic [3:0]  band_kept;
  logic [9:0]  count_kept;
  logic [9:0]  count_dropped;
  logic        have_kept;
  logic        have_dropped;
  logic        recount_kept;   // the recount is of the faster band of the pair
  logic        move_ready;     // the move window serves as the beat search's first
  logic [4:0]  dac_kept;
  logic [2:0]  dac_bit;
  logic [9:0]  beat_start;
  logic [6:0]  beat_kept;      // beat at the DAC search's last kept code
  logic [6:0]  beat_dropped;   // and at the code above it, a dropped trial or the top rail
  logic [1:0]  sense_kept;     // {known, slow} of each beat
  logic [1:0]  sense_dropped;
  logic [1:0]  sense_first;
  logic [1:0]  sense_second;
  logic        pair_ready;
  logic        wide;           // the pair spans 32 LSB
  logic [7:0]  slope;          // beat change across the pair
  logic        sizing;
  logic [9:0]  step_sum;
  logic [4:0]  step_count;
  logic [9:0]  code_first;
  logic [9:0]  code_second;
  logic [6:0]  beat_first;
  logic [6:0]  beat_second;
  logic [9:0]  code_lower;
  logic [6:0]  beat_lower;
  logic [6:0]  beat_upper;
  logic [1:0]  sense_lower;
  logic [1:0]  sense_upper;
  logic [12:0] numerator;
  logic [7:0]  denominator;
  logic [12:0] quotient;
  logic [7:0]  remainder;
  logic [3:0]  divide_count;
  logic [10:0] base;
  logic        downward;
  logic        railed;
  logic [1:0]  repeats;

  logic [3:0]  band_trial;
  logic [6:0]  beat_small;
  logic [7:0]  beat_total;
  logic [6:0]  beat_difference;
  logic [8:0]  remainder_shifted;
  logic signed [13:0] chosen;
  logic [9:0]  span;
  logic [7:0]  floor_span;
  logic [9:0]  step_goal;
  logic        nearer_known;
  logic        straddle_sensed;
  logic        toward_upper;     // the target lies beyond the upper code of a pair that misses it
  logic [7:0]  beyond_slope;     // beat change over the span, never below the least credible
  logic        band_keep;
  logic [3:0]  band_final;
  logic [9:0]  kept_next;
  logic [9:0]  dropped_next;
  logic [9:0]  target_64;
  logic [9:0]  pair_kept;
  logic [9:0]  pair_dropped;
  logic signed [11:0] pair_excess;  // sum of the pair's counts less twice the target
  logic        pair_close;
  logic signed [10:0] count_excess; // this window's count less the target
  logic [9:0]  recount_kept_next;
  logic [9:0]  recount_dropped_next;
  logic        move_near;
  logic        move_pair;
  logic        move_down;
  logic [3:0]  move_counts;
  logic [3:0]  eighths_per_count;
  logic [8:0]  move_units;
  logic [12:0] move_shift;
  logic signed [13:0] move_start;

  assign band_trial = band_kept | trial_bit;
  assign beat_small = (beat_upper < beat_lower) ? beat_upper : beat_lower;
  assign beat_total = 8'(beat_lower) + 8'(beat_upper);
  assign beat_difference = (beat_upper < beat_lower) ? beat_lower - beat_upper : beat_upper - beat_lower;
  assign remainder_shifted = {remainder, numerator[12]};
  assign chosen = downward ? 14'(base) - 14'(quotient) : 14'(base) + 14'(quotient);
  assign span = wide ? DAC_SPAN : DIRECTION_SPAN;
  assign floor_span = wide ? {1'b0, slope_floor, 1'b0} : {2'b00, slope_floor};
  assign step_goal = span << 2;

  // The target lies above a slow code and below a fast one.
  assign nearer_known = (beat_upper < beat_lower) ? sense_upper[1] : sense_lower[1];
  assign straddle_sensed = (beat_upper < beat_lower) ? !sense_upper[0] : sense_lower[0];

  // Near the top of a band at ff the header's curve is flat enough that the beat changes less
  // than the least credible slope over the span, while both codes miss the target on one side.
  // Where the nearer code's sign is known it decides, and the slope is floored, so the step
  // is short rather than aimed at the wrong side.
  assign toward_upper = nearer_known ? ((beat_upper < beat_lower) ? sense_upper[0] : sense_lower[0])
                                     : (beat_upper < beat_lower);
  assign beyond_slope = (8'(beat_difference) < floor_span) ? floor_span : 8'(beat_difference);

  // Final band from this window's decision
  assign target_64 = {2'b00, ratio_n, 2'b00};
  assign band_keep = (edge_next >= target);
  assign band_final = band_keep ? band_trial : band_kept;
  assign kept_next = band_keep ? count_64 : count_kept;
  assign dropped_next = band_keep ? count_dropped : count_64;

  // The pair is compared by the sum of its counts, so a recount that lands on the other side
  // of the target still orders correctly. On the 64-cycle scale a 16-cycle count is off by
  // less than 4 and a 64-cycle count by less than 1, so only a sum within 4 of the limit can
  // order the pair wrongly, and its 16-cycle band is counted again in 64 cycles.
  assign recount_kept_next = recount_kept ? edge_next : count_kept;
  assign recount_dropped_next = recount_kept ? count_dropped : edge_next;
  assign pair_kept = (step == BAND_RECOUNT) ? recount_kept_next : kept_next;
  assign pair_dropped = (step == BAND_RECOUNT) ? recount_dropped_next : dropped_next;
  assign pair_excess = 12'(pair_kept) + 12'(pair_dropped) - {1'b0, target_64, 1'b0};
  assign pair_close = (pair_excess >= -RECOUNT_SPAN) && (pair_excess <= RECOUNT_SPAN);

  // MOVE WINDOW
  // A count of the target leaves the ring within 62.5 MHz, and one count off within 125 MHz,
  // where the beat is not aliased and gives the distance. Either way within 47 MHz, the
  // window serves as the first of the beat search's pair, whose second code is taken towards
  // the target.
  assign count_excess = 11'(edge_next) - 11'(target_64);
  assign move_near = (count_excess >= -11'sd1) && (count_excess <= 11'sd1);
  assign move_pair = move_near && (count_excess == 0 || beat_next <= MOVE_BEAT);
  assign move_down = (count_excess > 0) || (count_excess == 0 && !(known_next && slow_next));

  // Otherwise the beat search starts afresh, moved by the beat or, further off, by the
  // count's distance from the target. A 64-cycle count is 1/4N of the target and an LSB
  // near the lower middle of a band about 2.4e-4 of it, so one count is close to 96 - 2N LSB,
  // taken in eighths as 12 - (N + 2) / 4, and one beat change, 1.95 MHz, is a 32nd of a count.
  assign move_counts = (count_excess > 11'sd15 || count_excess < -11'sd15) ? 4'd15
                       : (count_excess > 0) ? count_excess[3:0] : 4'(-count_excess);
  assign eighths_per_count = 4'd12 - 4'((ratio_n + 6'd2) >> 2);
  assign move_units = move_near ? {2'b00, beat_next} : {move_counts, 5'd0};
  assign move_shift = (13'(move_units) * 13'(eighths_per_count)) >> 2;
  assign move_start = (count_excess > 0) ? 14'(code) - 14'(move_shift) : 14'(code) + 14'(move_shift);

  // Pair of codes in order, lower first
  always_comb begin
    if (code_second < code_first) begin
      code_lower  = code_second;
      beat_lower  = beat_second;
      beat_upper  = beat_first;
      sense_lower = sense_second;
      sense_upper = sense_first;
    end else begin
      code_lower  = code_first;
      beat_lower  = beat_first;
      beat_upper  = beat_second;
      sense_lower = sense_first;
      sense_upper = sense_second;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step           <= IDLE;
      window         <= 7'd64;
      band           <= '0;
      code           <= MID_CODE;
      done           <= 1'b0;
      result         <= PASS;
      restart_window <= 1'b0;
      trial_bit      <= '0;
      band_kept      <= '0;
      count_kept     <= '0;
      count_dropped  <= '0;
      have_kept      <= 1'b0;
      have_dropped   <= 1'b0;
      recount_kept   <= 1'b0;
      move_ready     <= 1'b0;
      dac_kept       <= '0;
      dac_bit        <= '0;
      beat_start     <= MID_CODE;
      code_first     <= MID_CODE;
      code_second    <= MID_CODE;
      beat_first     <= '0;
      beat_second    <= '0;
      sense_first    <= '0;
      sense_second   <= '0;
      sense_kept     <= '0;
      sense_dropped  <= '0;
      numerator      <= '0;
      denominator    <= '0;
      quotient       <= '0;
      remainder      <= '0;
      divide_count   <= '0;
      base           <= '0;
      downward       <= 1'b0;
      railed         <= 1'b0;
      repeats        <= '0;
      beat_kept      <= '0;
      beat_dropped   <= '0;
      pair_ready     <= 1'b0;
      wide           <= 1'b0;
      slope          <= '0;
      sizing         <= 1'b0;
      step_sum       <= '0;
      step_count     <= '0;
      wait_step      <= WAIT_STEP_DEFAULT;
      wait_rise      <= 1'b1;
    end else begin
      done           <= 1'b0;
      restart_window <= 1'b0;

      if (band_load)
        band <= band_value;

      // CROSSING WAIT STEP
      // The wait's offset must move the phase twice as fast as the largest beat that the
      // check passes, 4 changes in 64 cycles (3.9 ps a cycle at N = 32, 7.8 ps at N = 16).
      // The offset is the least whole LSB whose share of the pair's slope reaches that,
      // found by one addition a cycle while the check runs.
      if (step == BEAT_CHECK && sizing && step_sum < step_goal && step_count != 5'd31) begin
        step_sum   <= step_sum + 10'(slope);
        step_count <= step_count + 5'd1;
      end

      if (abort) begin
        step <= IDLE;
      end else if (start_band) begin
        step           <= BAND_STEP;
        window         <= 7'd16;
        restart_window <= 1'b1;
        trial_bit      <= 4'b1000;
        band_kept      <= '0;
        band           <= 4'b1000;
        code           <= MID_CODE;
        have_kept      <= 1'b0;
        have_dropped   <= 1'b0;
      end else if (start_dac) begin
        step           <= DAC_STEP;
        window         <= 7'd64;
        restart_window <= 1'b1;
        dac_kept       <= '0;
        dac_bit        <= 3'd4;
        code           <= MID_CODE;
        pair_ready     <= 1'b0;
        move_ready     <= 1'b0;
      end else if (start_move) begin
        step           <= DAC_MOVE;
        window         <= 7'd64;
        restart_window <= 1'b1;
        code           <= move_faster ? FASTER_CODE : SLOWER_CODE;
        pair_ready     <= 1'b0;
        move_ready     <= 1'b0;

      // After a band move the second code of the pair is taken straight away.
      end else if (start_beat && move_ready) begin
        step           <= BEAT_SECOND;
        window         <= 7'd64;
        restart_window <= 1'b1;
        move_ready     <= 1'b0;
        wide           <= 1'b0;
        code           <= code_second;
        repeats        <= '0;
        railed         <= 1'b0;

      // The DAC search's windows counted the beat too. Its last kept code and the code above
      // it, 31 or 32 LSB higher, bracket the target, so they serve as the first pair.
      end else if (start_beat && pair_ready) begin
        step           <= DIRECTION;
        window         <= 7'd64;
        wide           <= 1'b1;
        code_first     <= beat_start;
        beat_first     <= beat_dropped;
        sense_first    <= sense_dropped;
        code_second    <= {dac_kept, 5'd0};
        beat_second    <= beat_kept;
        sense_second   <= sense_kept;
        repeats        <= '0;
        railed         <= 1'b0;
      end else if (start_beat) begin
        step           <= BEAT_FIRST;
        window         <= 7'd64;
        restart_window <= 1'b1;
        wide           <= 1'b0;
        code_first     <= beat_start;
        code           <= beat_start;
        repeats        <= '0;
        railed         <= 1'b0;
      end else if (start_check) begin
        step           <= BEAT_CHECK;
        window         <= 7'd64;
        restart_window <= 1'b1;
        code           <= check_code;
        repeats        <= '0;
        railed         <= 1'b0;
      end else begin
        case (step)

          // BAND SEARCH
          // A band is kept when it is still fast enough, so the search ends on the slowest
          // such band and the next band holds the stored count of its last dropped trial.
          BAND_STEP: if (window_end) begin
            count_kept    <= kept_next;
            count_dropped <= dropped_next;
            have_kept     <= have_kept || band_keep;
            have_dropped  <= have_dropped || !band_keep;
            band_kept     <= band_final;
            if (trial_bit != 4'b0001) begin
              trial_bit <= trial_bit >> 1;
              band      <= band_final | (trial_bit >> 1);
              if (trial_bit == 4'b0010)
                window <= 7'd64;
            end else if (!(have_kept || band_keep)) begin
              step <= BAND_EXTRA;
              band <= 4'd0;
            end else if ((have_dropped || !band_keep) && pair_close) begin
              step         <= BAND_RECOUNT;
              recount_kept <= !band_keep;
              band         <= band_keep ? band_final + 4'd1 : band_final;
            end else begin
              step   <= IDLE;
              done   <= 1'b1;
              result <= PASS;
              if (have_dropped || !band_keep)
                band <= (pair_excess <= 0) ? band_final : band_final + 4'd1;
              else
                band <= band_final;
            end
          end

          // The earlier band of the pair was counted in 16 cycles only.
          BAND_RECOUNT: if (window_end) begin
            step          <= IDLE;
            done          <= 1'b1;
            result        <= PASS;
            count_kept    <= recount_kept_next;
            count_dropped <= recount_dropped_next;
            if (pair_excess <= 0)
              band <= band_kept;
            else
              band <= band_kept + 4'd1;
          end

          // Band 0 is the only band that the four trials never measure.
          BAND_EXTRA: if (window_end) begin
            step   <= IDLE;
            done   <= 1'b1;
            result <= PASS;
            if (edge_next >= target && (edge_next - target) > (target - count_dropped))
              band <= 4'd1;
            else
              band <= 4'd0;
          end

          // DAC SEARCH
          DAC_STEP: if (window_end) begin
            if (edge_next <= target) begin
              dac_kept   <= dac_kept | (5'd1 << dac_bit);
              beat_kept  <= beat_next;
              sense_kept <= {known_next, slow_next};
            end else begin
              beat_dropped  <= beat_next;
              sense_dropped <= {known_next, slow_next};
            end
            // A search that ends within 32 LSB of a rail moves the band, because the next
            // band overlaps this one by far more. Only the end bands test the rail code.
            if (dac_bit == 3'd0) begin
              if ((dac_kept | 5'd1) == 5'h1f && edge_next <= target && band != 4'd0) begin
                step   <= IDLE;
                done   <= 1'b1;
                result <= FASTER;
              end else if (dac_kept == 5'h00 && edge_next > target && band != 4'd15) begin
                step   <= IDLE;
                done   <= 1'b1;
                result <= SLOWER;
              end else if ((dac_kept | 5'd1) == 5'h1f && edge_next <= target) begin
                step <= COVERAGE;
                code <= 10'd1023;
              end else if (dac_kept == 5'h00 && edge_next > target) begin
                step <= COVERAGE;
                code <= 10'd0;
              end else begin
                step       <= IDLE;
                done       <= 1'b1;
                result     <= PASS;
                pair_ready <= 1'b1;
                beat_start <= {dac_kept | 5'(edge_next <= target), 5'd0} + 10'd32;
              end
            end else begin
              dac_bit <= dac_bit - 3'd1;
              code    <= {dac_kept | 5'(edge_next <= target) << dac_bit | 5'd1 << (dac_bit - 3'd1), 5'd0};
            end
          end

          // One window at the code that the band step predicts
          DAC_MOVE: if (window_end) begin
            if (move_pair) begin
              step        <= IDLE;
              done        <= 1'b1;
              result      <= PASS;
              move_ready  <= 1'b1;
              code_first  <= code;
              beat_first  <= beat_next;
              sense_first <= {known_next, slow_next};
              code_second <= move_down ? code - DIRECTION_SPAN : code + DIRECTION_SPAN;
            end else begin
              step       <= IDLE;
              done       <= 1'b1;
              result     <= PASS;
              if (move_start < 0)
                beat_start <= 10'd0;
              else if (move_start > 14'sd1023)
                beat_start <= 10'd1023;
              else
                beat_start <= move_start[9:0];
            end
          end

          // Coverage of a rail code, with no margin beyond the count's own resolution.
          COVERAGE: if (window_end) begin
            step       <= IDLE;
            done       <= 1'b1;
            beat_start <= (code == 10'd0) ? 10'd32 : 10'd1023;
            pair_ready <= 1'b1;
            if (code == 10'd0) begin
              beat_kept  <= beat_next;
              sense_kept <= {known_next, slow_next};
            end else begin
              beat_dropped  <= beat_next;
              sense_dropped <= {known_next, slow_next};
            end
            if (code != 10'd0 && edge_next + 10'd1 < target)
              result <= (band == 4'd0) ? RANGE : FASTER;
            else if (code == 10'd0 && edge_next > target + 10'd1)
              result <= (band == 4'd15) ? RANGE : SLOWER;
            else
              result <= PASS;
          end

          // BEAT SEARCH
          // The start code is a dropped DAC trial, so the ring runs faster than N fref there
          // and the second code is taken below it, where the beat is slower and stays clear
          // of fref / 2.
          BEAT_FIRST: if (window_end) begin
            beat_first  <= beat_next;
            sense_first <= {known_next, slow_next};
            step        <= BEAT_SECOND;
            code        <= (code_first < DIRECTION_SPAN) ? code_first + DIRECTION_SPAN : code_first - DIRECTION_SPAN;
            code_second <= (code_first < DIRECTION_SPAN) ? code_first + DIRECTION_SPAN : code_first - DIRECTION_SPAN;
          end

          BEAT_SECOND: if (window_end) begin
            beat_second  <= beat_next;
            sense_second <= {known_next, slow_next};
            step         <= DIRECTION;
          end

          // Beats on one side of the target differ by the slope over the span, and beats
          // that straddle it add up to that slope. The smaller beat's sign, where it is known,
          // tells on which side of its code the target lies. Without it a difference below the
          // least credible slope is a straddle, unless both beats are clear of an alias and add
          // up to more than four times that slope, steeper than any band's header curve. A
          // usable beat keeps its code and a larger one is extrapolated.
          DIRECTION: begin
            step         <= DIVIDE;
            divide_count <= '0;
            quotient     <= '0;
            remainder    <= '0;
            if (nearer_known ? straddle_sensed
                             : (8'(beat_difference) < floor_span
                                && (beat_total <= floor_span << 2 || beat_lower > UNALIASED_BEAT
                                    || beat_upper > UNALIASED_BEAT))) begin
              slope       <= beat_total;
              base        <= 11'(code_lower);
              numerator   <= (wide ? 13'(beat_lower) << 5 : 13'(beat_lower) << 4) + 13'(beat_total >> 1);
              denominator <= (beat_total == 8'd0) ? 8'd1 : beat_total;
              downward    <= 1'b0;
            end else if (!nearer_known && beat_small <= USABLE_BEAT) begin
              slope       <= 8'(beat_difference);
              base        <= 11'(beat_upper < beat_lower ? code_lower + span : code_lower);
              numerator   <= '0;
              denominator <= 8'd1;
              downward    <= 1'b0;
            end else if (toward_upper) begin
              slope       <= beyond_slope;
              base        <= 11'(code_lower + span);
              numerator   <= (wide ? 13'(beat_upper) << 5 : 13'(beat_upper) << 4) + 13'(beyond_slope >> 1);
              denominator <= (beyond_slope == 8'd0) ? 8'd1 : beyond_slope;
              downward    <= 1'b0;
            end else begin
              slope       <= beyond_slope;
              base        <= 11'(code_lower);
              numerator   <= (wide ? 13'(beat_lower) << 5 : 13'(beat_lower) << 4) + 13'(beyond_slope >> 1);
              denominator <= (beyond_slope == 8'd0) ? 8'd1 : beyond_slope;
              downward    <= 1'b1;
            end
          end

          // Restoring division, one quotient bit a cycle
          DIVIDE: begin
            divide_count <= divide_count + 4'd1;
            numerator    <= numerator << 1;
            if (remainder_shifted >= {1'b0, denominator}) begin
              remainder <= 8'(remainder_shifted - {1'b0, denominator});
              quotient  <= {quotient[11:0], 1'b1};
            end else begin
              remainder <= remainder_shifted[7:0];
              quotient  <= {quotient[11:0], 1'b0};
            end
            if (divide_count == 4'd13) begin
              step           <= BEAT_CHECK;
              restart_window <= 1'b1;
              quotient       <= quotient;
              sizing         <= 1'b1;
              step_sum       <= '0;
              step_count     <= '0;
              railed         <= chosen < 0 || chosen > 14'sd1023;
              if (chosen > 14'sd1023 && band != 4'd0) begin
                step   <= IDLE;
                done   <= 1'b1;
                result <= FASTER;
                sizing <= 1'b0;
              end else if (chosen < 0 && band != 4'd15) begin
                step   <= IDLE;
                done   <= 1'b1;
                result <= SLOWER;
                sizing <= 1'b0;
              end
              if (chosen < 0)
                code <= 10'd0;
              else if (chosen > 14'sd1023)
                code <= 10'd1023;
              else
                code <= chosen[9:0];
            end
          end

          // A failed check repeats the search from the checked code, whose window serves
          // as the first of the new pair. Half a window without a sign change already
          // bounds the beat below 4 MHz, so the check then passes early.
          BEAT_CHECK: if (window_end || (half_end && beat_next == '0)) begin
            sizing <= 1'b0;
            if (beat_next <= USABLE_BEAT) begin
              step      <= IDLE;
              done      <= 1'b1;
              result    <= PASS;
              wait_rise <= !known_next || slow_next;
              if (sizing)
                wait_step <= step_count;
            end else if (railed) begin
              step   <= IDLE;
              done   <= 1'b1;
              if (code == 10'd1023)
                result <= (band == 4'd0) ? RANGE : FASTER;
              else
                result <= (band == 4'd15) ? RANGE : SLOWER;
            end else if (repeats == 2'(BEAT_REPEATS)) begin
              step   <= IDLE;
              done   <= 1'b1;
              result <= TIMEOUT;
            end else begin
              repeats     <= repeats + 2'd1;
              wide        <= 1'b0;
              code_first  <= code;
              beat_first  <= beat_next;
              sense_first <= {known_next, slow_next};
              step        <= BEAT_SECOND;
              code        <= (code > 10'd1007) ? code - DIRECTION_SPAN : code + DIRECTION_SPAN;
              code_second <= (code > 10'd1007) ? code - DIRECTION_SPAN : code + DIRECTION_SPAN;
            end
          end

          default: step <= IDLE;
        endcase
      end
    end
  end

  assign busy = (step != IDLE);

endmodule
