// Wenlix control logic, clocked by the reference.
module wenlix_control (
  input  logic        clk,        // reference, 250 MHz
  input  logic        rst_n,      // asynchronous, active low
  input  logic        div_clk,    // feedback divider output (divider clock domain)
  input  logic        sample,     // ring1 vs ring2 flop: high when ring1 is above ring2 at the strobe
  input  logic        crossing,   // ring0 vs ring1 flop: high when ring0 is above ring1 at the strobe
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [15:0] reg_rdata,
  output logic [3:0]  band,       // band 15 is the slowest
  output logic [14:0] dac_therm,  // code = 64 * (number of therm bits set) + dac_bin
  output logic [5:0]  dac_bin,
  output logic        dac_enable, // low: base device off, ring stops only at code 0
  output logic        inject_en,
  output logic [1:0]  pulse_width,
  output logic [5:0]  ratio,      // feedback divider N, 16 to 32
  output logic [1:0]  post_sel,   // 00 divide by 1, 01 by 2, 10 by 4
  output logic        out_enable,
  output logic        locked,
  output logic        fault
);

  // REGISTER FIELDS
  logic        enable;
  logic        restart;
  logic        band_override;
  logic        dac_override;
  logic        hold_tracking;
  logic [5:0]  ratio_n;
  logic [1:0]  post_div;
  logic        ratio_n_changed;
  logic        post_div_changed;
  logic [3:0]  override_band;
  logic [9:0]  override_code;
  logic [2:0]  gain_shift;
  logic [7:0]  lock_threshold;

  // SEQUENCER
  logic [3:0]  state;
  logic [1:0]  fail_cause;
  logic        lost_set;
  logic        start_band;
  logic        start_dac;
  logic        start_beat;
  logic        start_check;
  logic        start_move;
  logic        moving_faster;
  logic        search_abort;
  logic        band_load;
  logic [3:0]  band_value;
  logic        integrate;
  logic        acquire;
  logic signed [5:0] offset;
  logic        lock_active;
  logic        inject_registered;
  logic        out_registered;
  logic        locked_registered;
  logic        fault_registered;

  // SEARCHES AND INTEGRATOR
  logic [9:0]  search_code;
  logic        search_busy;
  logic        search_done;
  logic [2:0]  search_result;
  logic [4:0]  wait_step;
  logic        wait_rise;
  logic [9:0]  code;
  logic [9:0]  dac_code;
  logic        saturated_high;
  logic        saturated_low;
  logic        at_top;
  logic        at_bottom;

  // COUNTS AND LOCK
  logic [7:0]  divider_gray;
  logic [2:0]  divider_edges;
  logic        window_done;
  logic        count_ok;
  logic        sum_ok;
  logic        crossing_ok;
  logic [8:0]  count;
  logic        stopped;
  logic        stopped_seen;

  // FLOP INPUTS
  logic        sample_registered;
  logic        crossing_registered;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sample_registered   <= 1'b0;
      crossing_registered <= 1'b0;
    end else begin
      sample_registered   <= sample;
      crossing_registered <= crossing;
    end
  end

  register_block registers (
      .clk, .rst_n, .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
      .enable, .restart, .band_override, .dac_override, .hold_tracking,
      .ratio_n, .post_div, .pulse_width, .ratio_n_changed, .post_div_changed,
      .override_band, .override_code, .gain_shift, .lock_threshold,
      .state, .locked(locked), .lost_set, .fault(fault), .fail_cause,
      .band, .dac_code, .count
  );

  startup_sequencer sequencer (
      .clk, .rst_n,
      .enable, .restart, .band_override, .dac_override, .hold_tracking,
      .ratio_n, .post_div, .ratio_n_changed, .post_div_changed, .override_band,
      .state, .fail_cause, .lost_set,
      .sample(sample_registered), .crossing(crossing_registered),
      .search_done, .search_result, .band, .wait_step, .wait_rise,
      .start_band, .start_dac, .start_beat, .start_check, .start_move, .moving_faster,
      .search_abort, .band_load, .band_value,
      .saturated_high(at_top), .saturated_low(at_bottom), .integrate, .acquire, .offset,
      .window_done, .count_ok, .sum_ok, .crossing_ok, .stopped_seen, .lock_active,
      .dac_enable, .inject_en(inject_registered), .ratio, .post_sel,
      .out_enable(out_registered), .locked(locked_registered), .fault(fault_registered)
  );

  band_search search (
      .clk, .rst_n, .ratio_n, .edges(divider_edges), .sample(sample_registered),
      .crossing(crossing_registered),
      .start_band, .start_dac, .start_beat, .start_check, .check_code(code),
      .start_move, .move_faster(moving_faster),
      .abort(search_abort), .band_load, .band_value,
      .band, .code(search_code), .busy(search_busy), .done(search_done), .result(search_result),
      .wait_step, .wait_rise
  );

  // The searches and a DAC override preset the integrator, so it alone drives the DAC.
  tracking_integrator integrator (
      .clk, .rst_n,
      .enable        (integrate),
      .sample        (sample_registered),
      .acquire,
      .gain_shift,
      .preset_load   (search_busy || dac_override),
      .preset_code   (dac_override ? override_code : search_code),
      .preset_fraction(12'h800),
      .offset,
      .code,
      .dac_code,
      .dac_therm,
      .dac_bin,
      .saturated_high,
      .saturated_low
  );

  // The rail guard sees the code at 0 or 1023, not the full level, so the fractional steps
  // of a sign dithered by ring noise do not clear the rail.
  assign at_top = saturated_high || (code == 10'h3ff);
  assign at_bottom = saturated_low || (code == 10'h000);

  gray_counter divider_counter (
      .div_clk, .rst_n, .gray(divider_gray)
  );

  gray_synchroniser divider_synchroniser (
      .clk, .rst_n, .gray(divider_gray), .edges(divider_edges)
  );

  lock_detector detector (
      .clk, .rst_n, .div_clk,
      .active(lock_active), .ratio, .edges(divider_edges), .sample(sample_registered),
      .crossing(crossing_registered), .threshold(lock_threshold),
      .holding(locked_registered), .tracking(integrate && !at_top && !at_bottom),
      .window_done, .count_ok, .sum_ok, .crossing_ok, .count, .stopped, .stopped_seen
  );

  // WATCHDOG GATES
  // A stopped reference leaves the registered outputs frozen, so the watchdog gates them here.
  assign inject_en = inject_registered && !stopped;
  assign out_enable = out_registered && !stopped;
  assign locked = locked_registered && !stopped;
  assign fault = fault_registered || stopped;

endmodule
