// Start-up, relock and failure sequence of the loop.
module startup_sequencer #(
    parameter int CROSSING_TIMEOUT = 512,
    parameter int ACQUIRE_TIMEOUT = 128,
    parameter int LOCK_TIMEOUT = 2048,
    parameter int RAIL_CYCLES = 128,
    parameter int ACQUIRE_RAIL_CYCLES = 16
) (
    input  logic              clk,
    input  logic              rst_n,

    // REGISTERS
    input  logic              enable,
    input  logic              restart,
    input  logic              band_override,
    input  logic              dac_override,
    input  logic              hold_tracking,
    input  logic [5:0]        ratio_n,
    input  logic [1:0]        post_div,
    input  logic              ratio_n_changed,
    input  logic              post_div_changed,
    input  logic [3:0]        override_band,
    output logic [3:0]        state,
    output logic [1:0]        fail_cause,
    output logic              lost_set,

    // FLOPS
    input  logic              sample,
    input  logic              crossing,

    // SEARCHES
    input  logic              search_done,
    input  logic [2:0]        search_result,
    input  logic [3:0]        band,
    input  logic [4:0]        wait_step,    // LSB, sized by the beat search
    input  logic              wait_rise,
    output logic              start_band,
    output logic              start_dac,
    output logic              start_beat,
    output logic              start_check,
    output logic              start_move,
    output logic              moving_faster,
    output logic              search_abort,
    output logic              band_load,
    output logic [3:0]        band_value,

    // INTEGRATOR
    input  logic              saturated_high,
    input  logic              saturated_low,
    output logic              integrate,
    output logic              acquire,
    output logic signed [5:0] offset,

    // LOCK DETECTOR
    input  logic              window_done,
    input  logic              count_ok,
    input  logic              sum_ok,
    input  logic              crossing_ok,
    input  logic              stopped_seen,
    output logic              lock_active,

    // CORE
    output logic              dac_enable,
    output logic              inject_en,
    output logic [5:0]        ratio,
    output logic [1:0]        post_sel,
    output logic              out_enable,
    output logic              locked,
    output logic              fault
);

  localparam logic [3:0] IDLE = 4'd0;
  localparam logic [3:0] BAND = 4'd1;
  localparam logic [3:0] DAC = 4'd2;
  localparam logic [3:0] BEAT = 4'd3;
  localparam logic [3:0] CROSSING = 4'd4;
  localparam logic [3:0] ACQUIRE = 4'd5;
  localparam logic [3:0] TRACK = 4'd6;
  localparam logic [3:0] LOCKED = 4'd7;
  localparam logic [3:0] FAILED = 4'd15;

  localparam logic [2:0] PASS = 3'd0;
  localparam logic [2:0] RANGE = 3'd1;
  localparam logic [2:0] FASTER = 3'd2;
  localparam logic [2:0] SLOWER = 3'd3;

  localparam logic [1:0] CAUSE_NONE = 2'd0;
  localparam logic [1:0] CAUSE_RANGE = 2'd1;
  localparam logic [1:0] CAUSE_TIMEOUT = 2'd2;
  localparam logic [1:0] CAUSE_REFERENCE = 2'd3;

  localparam logic [1:0] RELOCK_LIMIT = 2'd2;
  localparam logic [11:0] CAPTURE_CYCLES = 12'd4;        // pulses before the first step
  localparam logic [1:0] SETTLE_READS = 2'd2;            // reads from a dropped offset to a strobe without it
  localparam int RAIL_BITS = $clog2(RAIL_CYCLES);

  logic        output_on;     // output released by a flagged lock
  logic        divide_by_16;
  logic [11:0] timer;
  logic [RAIL_BITS-1:0] rail_cycles;
  logic [4:0]  wait_size;     // crossing wait's offset, LSB
  logic        wait_up;       // its sign
  logic        settling;      // offset dropped on a sighting of the window
  logic [1:0]  settle_reads;
  logic [4:0]  seek_cycles;   // since the wait last resumed
  logic [2:0]  gate_cycles;
  logic [1:0]  relocks;
  logic        moved_faster;
  logic        moved_slower;
  logic        sum_missed;    // last lock window's sign sum was over the threshold
  logic        slipped;       // last lock window saw the other crossing
  logic        stopped_last;
  logic        sample_last;

  logic        stop_event;
  logic        start_event;
  logic        tracking;
  logic        guarded;       // states in which the rail guard counts
  logic        rail_push;
  logic        rail_full;
  logic        move_faster;
  logic        move_blocked;
  logic [4:0]  wait_half;

  assign stop_event = stopped_seen && !stopped_last;
  assign start_event = enable && (state == IDLE || restart || ratio_n_changed);
  assign tracking = (state == TRACK || state == LOCKED);
  assign guarded = tracking || state == ACQUIRE;
  assign rail_push = (saturated_high && sample) || (saturated_low && !sample);
  assign rail_full = (rail_cycles == RAIL_BITS'(RAIL_CYCLES - 1));
  assign wait_half = (wait_size > 5'd1) ? wait_size >> 1 : 5'd1;

  // BAND MOVES
  // Before lock is flagged, a move back towards a band already left would repeat a search,
  // so it fails instead. A flagged lock clears the record, because slow drift may later
  // need either move.
  always_comb begin
    move_faster = 1'b0;
    if (state == DAC || state == BEAT)
      move_faster = (search_result == FASTER);
    else if (guarded)
      move_faster = saturated_high;
  end

  assign move_blocked = band_override
                        || (move_faster && (moved_slower || band == 4'd0))
                        || (!move_faster && (moved_faster || band == 4'd15));

  // One band the way move_faster says, then one DAC window at the predicted code
  task automatic move_band();
    state         <= DAC;
    start_move    <= 1'b1;
    moving_faster <= move_faster;
    divide_by_16  <= 1'b1;
    band_load     <= 1'b1;
    band_value    <= move_faster ? band - 4'd1 : band + 4'd1;
    moved_faster  <= moved_faster || move_faster;
    moved_slower  <= moved_slower || !move_faster;
  endtask

  // INTEGRATOR CONTROL
  // The first pulses capture the phase, and the signs they give are not yet a frequency error.
  assign integrate = ((state == ACQUIRE && timer >= CAPTURE_CYCLES) || tracking)
                     && !hold_tracking && !dac_override;
  assign acquire = (state == ACQUIRE);
  assign lock_active = tracking;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      fail_cause    <= CAUSE_NONE;
      lost_set      <= 1'b0;
      start_band    <= 1'b0;
      start_dac     <= 1'b0;
      start_beat    <= 1'b0;
      start_check   <= 1'b0;
      start_move    <= 1'b0;
      moving_faster <= 1'b0;
      search_abort  <= 1'b0;
      band_load     <= 1'b0;
      band_value    <= '0;
      offset        <= '0;
      dac_enable    <= 1'b0;
      inject_en     <= 1'b0;
      ratio         <= 6'd32;
      post_sel      <= 2'b00;
      out_enable    <= 1'b0;
      locked        <= 1'b0;
      fault         <= 1'b0;
      output_on     <= 1'b0;
      divide_by_16  <= 1'b0;
      timer         <= '0;
      rail_cycles   <= '0;
      wait_size     <= '0;
      wait_up       <= 1'b1;
      settling      <= 1'b0;
      settle_reads  <= '0;
      seek_cycles   <= '0;
      gate_cycles   <= '0;
      relocks       <= '0;
      moved_faster  <= 1'b0;
      moved_slower  <= 1'b0;
      sum_missed    <= 1'b0;
      slipped       <= 1'b0;
      stopped_last  <= 1'b0;
      sample_last   <= 1'b0;
    end else begin
      lost_set      <= 1'b0;
      start_band    <= 1'b0;
      start_dac     <= 1'b0;
      start_beat    <= 1'b0;
      start_check   <= 1'b0;
      start_move    <= 1'b0;
      search_abort  <= 1'b0;
      band_load     <= 1'b0;
      stopped_last  <= stopped_seen;
      sample_last   <= sample;
      timer         <= (timer == '1) ? timer : timer + 12'd1;

      // Every crossing wait starts with the beat search's step and sign. The sign opposes
      // the residual beat, so once the offset is dropped the residual carries the phase back
      // toward the edge it came in by rather than on through the far edge.
      if (state != CROSSING) begin
        wait_size   <= wait_step;
        wait_up     <= wait_rise;
        settling    <= 1'b0;
        seek_cycles <= '0;
      end

      // ---------------------------------------------------------------------
      // DISABLED
      if (!enable) begin
        if (state != IDLE)
          search_abort <= 1'b1;
        state        <= IDLE;
        fail_cause   <= CAUSE_NONE;
        fault        <= 1'b0;
        dac_enable   <= 1'b0;
        inject_en    <= 1'b0;
        output_on    <= 1'b0;
        locked       <= 1'b0;
        offset       <= '0;
        divide_by_16 <= 1'b0;

      // ---------------------------------------------------------------------
      // START OR RESTART
      end else if (start_event) begin
        fail_cause   <= CAUSE_NONE;
        fault        <= 1'b0;
        dac_enable   <= 1'b1;
        inject_en    <= 1'b0;
        output_on    <= 1'b0;
        locked       <= 1'b0;
        offset       <= '0;
        divide_by_16 <= 1'b1;
        relocks      <= '0;
        moved_faster <= 1'b0;
        moved_slower <= 1'b0;
        timer        <= '0;
        if (!band_override) begin
          state      <= BAND;
          start_band <= 1'b1;
        end else begin
          band_load  <= 1'b1;
          band_value <= override_band;
          if (dac_override) begin
            state        <= CROSSING;
          end else begin
            state     <= DAC;
            start_dac <= 1'b1;
          end
        end

      // ---------------------------------------------------------------------
      // REFERENCE RETURNED AFTER A STOP
      // The watchdog has already gated the core asynchronously. The registers follow here,
      // and the loop relocks through a beat check at the stored code. A start in the same
      // cycle wins, because it repeats every search anyway.
      end else if (stop_event && state != IDLE && state != FAILED) begin
        fault      <= 1'b1;
        fail_cause <= CAUSE_REFERENCE;
        lost_set   <= locked;
        locked     <= 1'b0;
        inject_en  <= 1'b0;
        output_on  <= 1'b0;
        offset     <= '0;
        timer      <= '0;
        if ((state == BAND || state == DAC || state == BEAT) && !band_override) begin
          state        <= BAND;
          start_band   <= 1'b1;
          divide_by_16 <= 1'b1;
        end else if ((state == BAND || state == DAC || state == BEAT) && !dac_override) begin
          state        <= DAC;
          start_dac    <= 1'b1;
          divide_by_16 <= 1'b1;
        end else if (dac_override) begin
          state <= CROSSING;
        end else begin
          state       <= BEAT;
          start_check <= 1'b1;
        end

      // ---------------------------------------------------------------------
      // SEQUENCE
      end else begin
        case (state)

          BAND: if (search_done) begin
            timer <= '0;
            if (dac_override) begin
              state <= CROSSING;
            end else begin
              state     <= DAC;
              start_dac <= 1'b1;
            end
          end

          DAC, BEAT: if (search_done) begin
            timer <= '0;
            if (search_result == PASS) begin
              if (state == DAC) begin
                state      <= BEAT;
                start_beat <= 1'b1;
              end else begin
                state <= CROSSING;
              end
            end else if (search_result == RANGE
                         || ((search_result == FASTER || search_result == SLOWER) && move_blocked)) begin
              state      <= FAILED;
              fault      <= 1'b1;
              fail_cause <= CAUSE_RANGE;
            end else if (search_result == FASTER || search_result == SLOWER) begin
              move_band();
            end else begin
              state      <= FAILED;
              fault      <= 1'b1;
              fail_cause <= CAUSE_TIMEOUT;
            end
          end

          // The window is where crossing and sample both read high, from the flop's null to
          // the later edge of the crossing flop's window. The flops are read two edges after
          // their strobe and the DAC code is registered, so the phase moves on for three
          // cycles after the strobe that saw the window. The offset is dropped on that
          // sighting, and injection starts only if the first strobe taken without the offset
          // still sees the window. Otherwise the phase has overshot, and the wait resumes
          // with the offset reversed and halved. The sign also changes every 128 cycles in
          // case the offset cancels the beat.
          CROSSING: begin
            if (timer == 12'(CROSSING_TIMEOUT - 1)) begin
              state      <= FAILED;
              fault      <= 1'b1;
              fail_cause <= CAUSE_TIMEOUT;
              offset     <= '0;
            end else if (settling) begin
              settle_reads <= settle_reads + 2'd1;
              if (settle_reads == SETTLE_READS && crossing && sample) begin
                state        <= (hold_tracking || dac_override) ? TRACK : ACQUIRE;
                timer        <= '0;
                inject_en    <= 1'b1;
                divide_by_16 <= 1'b0;
              end else if (settle_reads == SETTLE_READS) begin
                settling    <= 1'b0;
                seek_cycles <= '0;
                wait_up     <= !wait_up;
                wait_size   <= wait_half;
                offset      <= wait_up ? -6'(wait_half) : 6'(wait_half);
              end
            end else if (crossing && sample && timer > 12'd2) begin
              settling     <= 1'b1;
              settle_reads <= '0;
              offset       <= '0;
            end else begin
              // A halved step may no longer outrun the residual beat, so it doubles again
              // after 32 cycles without a sighting.
              seek_cycles <= seek_cycles + 5'd1;
              if (seek_cycles == '1 && wait_size < wait_step)
                wait_size <= (wait_size << 1 < wait_step) ? wait_size << 1 : wait_step;
              if (timer[6:0] == 7'h7f)
                wait_up <= !wait_up;
              offset <= (wait_up != (timer[6:0] == 7'h7f)) ? 6'(wait_size) : -6'(wait_size);
            end
          end

          // A ring that cannot reach the target pushes the code into a rail and the sign never
          // reverses, so the band moves as under the rail guard. An end band keeps acquiring.
          ACQUIRE: begin
            if (timer > CAPTURE_CYCLES && sample != sample_last) begin
              state <= TRACK;
              timer <= '0;
            end else if (rail_cycles == RAIL_BITS'(ACQUIRE_RAIL_CYCLES - 1) && rail_push
                         && !move_blocked) begin
              timer         <= '0;
              inject_en     <= 1'b0;
              move_band();
            end else if (timer == 12'(ACQUIRE_TIMEOUT - 1)) begin
              state      <= FAILED;
              fault      <= 1'b1;
              fail_cause <= CAUSE_TIMEOUT;
              inject_en  <= 1'b0;
            end
          end

          TRACK, LOCKED: begin
            if (rail_full) begin
              timer     <= '0;
              lost_set  <= locked;
              locked    <= 1'b0;
              inject_en <= 1'b0;
              output_on <= 1'b0;
              if (move_blocked) begin
                state      <= FAILED;
                fault      <= 1'b1;
                fail_cause <= CAUSE_RANGE;
              end else begin
                move_band();
              end
            end else if (window_done && count_ok && sum_ok && crossing_ok) begin
              sum_missed   <= 1'b0;
              slipped      <= 1'b0;
              state        <= LOCKED;
              locked       <= 1'b1;
              output_on    <= 1'b1;
              relocks      <= '0;
              moved_faster <= 1'b0;
              moved_slower <= 1'b0;
              if (fail_cause == CAUSE_REFERENCE) begin
                fault      <= 1'b0;
                fail_cause <= CAUSE_NONE;
              end

            // A wrong count, or the other crossing in two windows running, means a beat, a
            // slip or a wrong harmonic, so the loop relocks. A ring beating 50 MHz off at
            // N = 32 still counts 128 or 129, and only the crossing flop shows it.
            end else if (window_done && (!count_ok || (!crossing_ok && slipped))) begin
              timer     <= '0;
              slipped   <= 1'b0;
              lost_set  <= locked;
              locked    <= 1'b0;
              inject_en <= 1'b0;
              output_on <= 1'b0;
              // A second relock without a lock between suggests a neighbouring harmonic,
              // which a beat check cannot see, so the DAC search counts the divider again.
              if (relocks == RELOCK_LIMIT) begin
                state      <= FAILED;
                fault      <= 1'b1;
                fail_cause <= CAUSE_TIMEOUT;
              end else if (dac_override) begin
                relocks <= relocks + 2'd1;
                state   <= CROSSING;
              end else if (relocks == 2'd0) begin
                relocks     <= relocks + 2'd1;
                state       <= BEAT;
                start_check <= 1'b1;
              end else begin
                relocks      <= relocks + 2'd1;
                state        <= DAC;
                start_dac    <= 1'b1;
                divide_by_16 <= 1'b1;
              end

            end else if (window_done && !crossing_ok) begin
              slipped  <= 1'b1;
              state    <= TRACK;
              lost_set <= locked;
              locked   <= 1'b0;

            // Once locked, only a second sign sum in a row over the threshold clears the flag,
            // so that one noisy window does not report a loss.
            end else if (window_done && state == LOCKED && !sum_missed) begin
              sum_missed <= 1'b1;
              slipped    <= 1'b0;
            end else if (window_done) begin
              state    <= TRACK;
              slipped  <= 1'b0;
              lost_set <= locked;
              locked   <= 1'b0;
            end else if (state == TRACK && !output_on && timer == 12'(LOCK_TIMEOUT - 1)) begin
              state      <= FAILED;
              fault      <= 1'b1;
              fail_cause <= CAUSE_TIMEOUT;
              inject_en  <= 1'b0;
            end
          end

          FAILED: begin
            inject_en <= 1'b0;
            output_on <= 1'b0;
            locked    <= 1'b0;
          end

          default: state <= IDLE;
        endcase
      end

      // ---------------------------------------------------------------------
      // RAIL GUARD
      // Ring noise flips a few signs even when the rail cannot reach balance, so the guard
      // counts the net push at the rail rather than a run of pushes. Acquisition counts the
      // same way against a shorter limit.
      if (guarded && integrate && rail_push)
        rail_cycles <= rail_full ? '0 : rail_cycles + 1'b1;
      else if (guarded && integrate && (saturated_high || saturated_low) && rail_cycles != '0)
        rail_cycles <= rail_cycles - 1'b1;
      else if (!(guarded && integrate && (saturated_high || saturated_low)))
        rail_cycles <= '0;

      // ---------------------------------------------------------------------
      // RATIO AND POST-DIVIDER
      // A post-divider change under a live output is gated for 4 cycles around the switch.
      ratio <= divide_by_16 ? 6'd16 : ratio_n;
      if (post_div_changed && out_enable)
        gate_cycles <= 3'd4;
      else if (gate_cycles != 3'd0)
        gate_cycles <= gate_cycles - 3'd1;
      if ((!out_enable && gate_cycles == 3'd0) || gate_cycles == 3'd3)
        post_sel <= post_div;
      out_enable <= output_on && !(post_div_changed && out_enable) && gate_cycles <= 3'd1;
    end
  end

endmodule
