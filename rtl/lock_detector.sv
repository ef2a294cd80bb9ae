// Lock and loss-of-lock windows on the reference, and a reference watchdog on the divider clock.
module lock_detector #(
    parameter int WINDOW = 128,
    parameter int WATCHDOG_EDGES = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       div_clk,
    input  logic       active,       // low holds the windows, a rise starts them afresh
    input  logic [5:0] ratio,
    input  logic [2:0] edges,
    input  logic       sample,
    input  logic       crossing,
    input  logic [7:0] threshold,
    input  logic       holding,      // lock flagged
    input  logic       tracking,     // integrator stepping and off both rails
    output logic       window_done,  // one cycle, with the three results below
    output logic       count_ok,
    output logic       sum_ok,
    output logic       crossing_ok,  // the wanted crossing at every strobe of the window
    output logic [8:0] count,        // divider edges in the last window
    output logic       stopped,      // divider domain, gates the outputs directly
    output logic       stopped_seen  // reference domain
);

  localparam int FLUSH = 3;
  localparam logic [8:0] TARGET = 9'(WINDOW);

  // ---------------------------------------------------------------------------
  // LOCK WINDOWS

  typedef enum logic [1:0] {
    IDLE,
    FLUSHING,
    DISCARD,
    COUNTING
  } phase_t;

  phase_t            phase;
  logic [7:0]        cycles;
  logic [8:0]        edge_sum;
  logic signed [8:0] sign_sum;
  logic [5:0]        ratio_last;
  logic [8:0]        edge_sum_next;
  logic signed [8:0] sign_sum_next;
  logic [8:0]        sign_magnitude;
  logic              missed;        // a strobe of this window saw the other crossing
  logic              untracked;     // the integrator stood still or sat at a rail in this window
  logic              slewing;       // the last window's sum was over the threshold
  logic              slew_sign;
  logic              count_good;
  logic              sum_within;
  logic              slew;

  assign edge_sum_next = (edge_sum > 9'd500) ? edge_sum : edge_sum + 9'(edges);
  assign sign_sum_next = sample ? sign_sum + 9'sd1 : sign_sum - 9'sd1;
  assign sign_magnitude = sign_sum_next[8] ? 9'(-sign_sum_next) : 9'(sign_sum_next);
  assign count_good = (edge_sum_next >= TARGET - 9'd1) && (edge_sum_next <= TARGET + 9'd1);
  assign sum_within = (sign_magnitude <= {1'b0, threshold});

  // SLEW
  // After a small reference step the injection holds the phase while the integrator walks the
  // code to the new balance, so the signs run one way for a window or more. Once lock is
  // flagged, such a window passes the sum if the integrator stepped off the rails throughout,
  // the count and crossing passed and the sum kept the sign of the window before. A run of
  // one sign moves the code one way, so it ends at balance or at a rail, where the rail guard
  // takes over. Sums that change sign over the threshold still fail.
  assign slew = holding && !untracked && tracking && count_good && !missed && crossing
                && (!slewing || sign_sum_next[8] == slew_sign);

  // The first divider period after a ratio change mixes both ratios, so the window
  // starts at the first edge that the synchroniser can no longer hold from before it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= IDLE;
      cycles      <= '0;
      edge_sum    <= '0;
      sign_sum    <= '0;
      ratio_last  <= '0;
      window_done <= 1'b0;
      count_ok    <= 1'b0;
      sum_ok      <= 1'b0;
      crossing_ok <= 1'b0;
      count       <= '0;
      missed      <= 1'b0;
      untracked   <= 1'b0;
      slewing     <= 1'b0;
      slew_sign   <= 1'b0;
    end else begin
      ratio_last  <= ratio;
      window_done <= 1'b0;

      if (!active) begin
        phase <= IDLE;
      end else if (phase == IDLE || ratio != ratio_last) begin
        phase  <= FLUSHING;
        cycles <= '0;
      end else begin
        case (phase)
          FLUSHING: begin
            cycles <= cycles + 8'd1;
            if (cycles == 8'(FLUSH - 1))
              phase <= DISCARD;
          end
          DISCARD: begin
            cycles   <= '0;
            edge_sum <= '0;
            sign_sum <= '0;
            missed   <= 1'b0;
            untracked <= 1'b0;
            if (edges != '0)
              phase <= COUNTING;
          end
          COUNTING: begin
            cycles   <= cycles + 8'd1;
            edge_sum <= edge_sum_next;
            sign_sum <= sign_sum_next;
            missed   <= missed || !crossing;
            untracked <= untracked || !tracking;
            if (cycles == 8'(WINDOW - 1)) begin
              cycles      <= '0;
              edge_sum    <= '0;
              sign_sum    <= '0;
              missed      <= 1'b0;
              untracked   <= 1'b0;
              window_done <= 1'b1;
              count       <= edge_sum_next;
              count_ok    <= count_good;
              sum_ok      <= sum_within || slew;
              crossing_ok <= !missed && crossing;
              slewing     <= holding && !sum_within;
              slew_sign   <= sign_sum_next[8];
            end
          end
          default: phase <= IDLE;
        endcase
      end
    end
  end

  // ---------------------------------------------------------------------------
  // REFERENCE WATCHDOG

  logic       toggle;
  logic       toggle_first;
  logic       toggle_second;
  logic       toggle_last;
  logic [4:0] idle_edges;
  logic       acknowledge;
  logic       acknowledge_first;
  logic       acknowledge_second;
  logic       stopped_first;

  // Reference side
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      toggle        <= 1'b0;
      stopped_first <= 1'b0;
      stopped_seen  <= 1'b0;
      acknowledge   <= 1'b0;
    end else begin
      toggle        <= !toggle;
      stopped_first <= stopped;
      stopped_seen  <= stopped_first;
      acknowledge   <= stopped_seen;
    end
  end

  // Divider side
  // stopped is held until the reference domain has acknowledged it, which proves the
  // reference runs again and that its own registers have taken the relock.
  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      toggle_first       <= 1'b0;
      toggle_second      <= 1'b0;
      toggle_last        <= 1'b0;
      idle_edges         <= '0;
      acknowledge_first  <= 1'b0;
      acknowledge_second <= 1'b0;
      stopped            <= 1'b0;
    end else begin
      toggle_first       <= toggle;
      toggle_second      <= toggle_first;
      toggle_last        <= toggle_second;
      acknowledge_first  <= acknowledge;
      acknowledge_second <= acknowledge_first;

      if (toggle_second != toggle_last)
        idle_edges <= '0;
      else if (idle_edges != 5'(WATCHDOG_EDGES))
        idle_edges <= idle_edges + 5'd1;

      if (acknowledge_second)
        stopped <= 1'b0;
      else if (idle_edges == 5'(WATCHDOG_EDGES))
        stopped <= 1'b1;
    end
  end

endmodule
