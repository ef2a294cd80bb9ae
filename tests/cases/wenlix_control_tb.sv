// Self-checking testbench of wenlix_control around a simple ring model.
`timescale 1ps / 1ps

module wenlix_control_tb;

  localparam int PERIOD = 4000;
  localparam real FREF = 250.0e6;
  localparam real BAND_STEP = 1.09;
  localparam real SPAN = 0.16;                 // DAC span over the whole code range
  localparam real SLOPE = 0.8;                 // injection slope at the wanted crossing

  logic        clk = 1'b0;
  logic        rst_n;
  logic        div_clk = 1'b0;
  logic        sample = 1'b0;
  logic        crossing = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_write = 1'b0;
  logic [15:0] reg_rdata;
  logic [3:0]  band;
  logic [14:0] dac_therm;
  logic [5:0]  dac_bin;
  logic        dac_enable;
  logic        inject_en;
  logic [1:0]  pulse_width;
  logic [5:0]  ratio;
  logic [1:0]  post_sel;
  logic        out_enable;
  logic        locked;
  logic        fault;

  wenlix_control dut (.*);

  // RING MODEL
  real   scale = 1.0;        // corner factor on every band
  real   extra_hz = 0.0;     // offset on every band and code
  real   phase = 0.0;        // ring cycles
  real   frequency;
  real   error;
  int    cycle = 0;
  int    errors = 0;
  bit    reference_running = 1'b1;
  int    code;
  real   sampler_sigma = 0.004;  // ring cycles
  real   walk_sigma = 0.001;     // ring cycles a reference cycle
  int    seed = 1;

  function automatic real normal(input real sigma);
    return sigma * $dist_normal(seed, 0, 1000) / 1000.0;
  endfunction

  function automatic real ring_frequency(input logic [3:0] b, input int c);
    return scale * 10.0e9 / (BAND_STEP ** b) * (1.0 + SPAN * (c - 512) / 1024.0) + extra_hz;
  endfunction

  function automatic real wrap(input real x);
    return x - $floor(x + 0.5);
  endfunction

  task automatic divider_pulse(input int delay);
    #(delay);
    div_clk = 1'b1;
    #100;
    div_clk = 1'b0;
  endtask

  real phase_before;
  int  edges;

  always @(posedge clk) begin
    code = 64 * $countones(dac_therm) + dac_bin;
    frequency = dac_enable ? ring_frequency(band, code) : 0.0;
    phase_before = phase;
    phase = phase + frequency / FREF + (dac_enable ? normal(walk_sigma) : 0.0);

    // Strobe at the edge, then the pulse
    error = wrap(phase);
    sample <= (error + normal(sampler_sigma) < 0.0);
    crossing <= (error + normal(sampler_sigma) >= -1.0 / 6.0 && error + normal(sampler_sigma) <= 1.0 / 3.0);
    if (inject_en) begin
      if (error > -0.35 && error < 0.35)
        phase = phase - SLOPE * error;
      else
        phase = phase + 0.4 * wrap(error - 0.5);
    end

    edges = int'($floor(phase / ratio)) - int'($floor(phase_before / ratio));
    if (edges > 0)
      fork
        divider_pulse(PERIOD / (edges + 1));
        if (edges > 1) divider_pulse(2 * PERIOD / (edges + 1));
        if (edges > 2) divider_pulse(3 * PERIOD / (edges + 1));
      join_none
    cycle++;
  end

  always begin
    #(PERIOD / 2);
    if (reference_running)
      clk = !clk;
    else if (dac_enable) begin
      // Free-running divider while the reference is away
      div_clk = 1'b1;
      #(PERIOD / 4);
      div_clk = 1'b0;
      #(PERIOD / 4);
    end
  end

  // REGISTER ACCESS
  task automatic write(input int address, input int data);
    @(negedge clk);
    reg_addr = 4'(address);
    reg_wdata = 16'(data);
    reg_write = 1'b1;
    @(negedge clk);
    reg_write = 1'b0;
  endtask

  task automatic read(input int address, output int data);
    @(negedge clk);
    reg_addr = 4'(address);
    #1;
    data = reg_rdata;
  endtask

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      errors++;
      $display("FAIL at cycle %0d: %s", cycle, what);
    end
  endtask

  // Cycles from now to the lock flag, or limit
  task automatic wait_lock(input int limit, output int cycles);
    int start;
    start = cycle;
    while (!locked && cycle - start < limit)
      @(posedge clk);
    cycles = cycle - start;
  endtask

  // STATE TRACE
  logic [3:0] state_last = '0;
  always @(negedge clk)
    if (dut.state != state_last) begin
      $display("cycle %0d state %0d band %0d code %0d ratio %0d inject %b", cycle, dut.state,
               band, 64 * $countones(dac_therm) + dac_bin, ratio, inject_en);
      state_last = dut.state;
    end

  int cycles;
  int status;
  int held;
  real offset_hz;

  // LOCK SWEEP
  // Lock from enable over N and a spread of ring speeds, with the noise above.
  task automatic sweep();
    int worst;
    int ratios[5] = '{16, 20, 24, 28, 32};
    real scales[5] = '{0.86, 0.93, 1.0, 1.07, 1.14};
    worst = 0;
    foreach (ratios[i])
      foreach (scales[j]) begin
        write(0, 0);
        scale = scales[j];
        write(1, ratios[i] | (3 << 8));
        write(0, 1);
        wait_lock(2500, cycles);
        repeat (300) @(posedge clk);
        offset_hz = frequency - ratios[i] * FREF;
        $display("sweep N %0d scale %0.2f: lock after %0d cycles, band %0d code %0d, offset %0.2f MHz, state %0d",
                 ratios[i], scales[j], cycles, band, code, offset_hz / 1e6, dut.state);
        check(locked && cycles < 1250, $sformatf("lock within 5 us at N %0d scale %0.2f", ratios[i], scales[j]));
        check(offset_hz < 3.0e6 && offset_hz > -3.0e6, "free-running ring within 3 MHz of N fref");
        if (cycles > worst)
          worst = cycles;
      end
    $display("sweep worst lock %0d cycles", worst);
  endtask

  // BEAT SEARCH FROM FAR OFF
  // The ring is shifted as the beat search starts, so that its first code is the given offset away.
  task automatic far_starts();
    int ratios[2] = '{16, 32};
    real offsets[8] = '{45.0e6, -45.0e6, 64.0e6, -64.0e6, 95.0e6, -95.0e6, 126.5e6, -126.5e6};
    foreach (ratios[i])
      foreach (offsets[j]) begin
        write(0, 0);
        extra_hz = 0.0;
        scale = 1.0;
        write(1, ratios[i] | (3 << 8));
        write(0, 1);
        while (dut.state != 4'd3)
          @(posedge clk);
        repeat (2) @(posedge clk);
        extra_hz = offsets[j] - (ring_frequency(band, code) - ratios[i] * FREF);
        wait_lock(2500, cycles);
        repeat (300) @(posedge clk);
        offset_hz = frequency - ratios[i] * FREF;
        $display("far start N %0d offset %0.1f MHz: lock after %0d cycles, code %0d, offset %0.2f MHz, state %0d cause %0d count %0d",
                 ratios[i], offsets[j] / 1e6, cycles, code, offset_hz / 1e6, dut.state, dut.fail_cause, dut.count);
        check(!locked || (offset_hz < 3.0e6 && offset_hz > -3.0e6), "never locked away from N fref");
        check(locked || offsets[j] > 100.0e6 || offsets[j] < -100.0e6, "lock from a start within 95 MHz");
      end
    extra_hz = 0.0;
  endtask

  // REFERENCE RETURNS
  // Locked at N = 16, the reference stops for 1 us and returns at eight phases of the ring.
  task automatic reference_returns();
    write(0, 0);
    scale = 1.0;
    write(1, 16 | (3 << 8));
    write(0, 1);
    wait_lock(1250, cycles);
    for (int k = 0; k < 8; k++) begin
      repeat (300) @(posedge clk);
      reference_running = 1'b0;
      #(250 * PERIOD);
      check(fault && !locked && !inject_en && !out_enable, "stopped reference gates the outputs");
      phase = phase + 0.125;
      reference_running = 1'b1;
      wait_lock(1250, cycles);
      repeat (2) @(posedge clk);
      offset_hz = frequency - 16 * FREF;
      $display("reference return at phase %0d/8: relock after %0d cycles, offset %0.2f MHz, fault %b",
               k, cycles, offset_hz / 1e6, fault);
      check(locked && !fault && cycles < 1250, "relock after the reference returns");
    end
  endtask

  // FALSE LOCKS
  // The DAC is held a given distance from the balance code, and lock must never be flagged.
  task automatic false_locks();
    int codes[4] = '{40, -40, 80, -80};
    bit seen;
    write(0, 0);
    scale = 1.0;
    write(1, 32 | (3 << 8));
    write(0, 1);
    wait_lock(1250, cycles);
    held = code;
    foreach (codes[i]) begin
      write(2, band);
      write(3, held + codes[i]);
      write(0, 1 | 2 | 4 | 8);
      repeat (3) @(posedge clk);
      seen = 1'b0;
      repeat (2000) begin
        @(posedge clk);
        seen |= locked;
      end
      $display("false lock at %0d LSB off: locked %b, state %0d, count %0d", codes[i], seen, dut.state, dut.count);
      check(!seen, "no lock with the DAC held off balance");
    end
    write(0, 0);
  endtask

  initial begin
    // An edge on rst_n, so the divider domain resets with its clock stopped
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    repeat (5) @(posedge clk);
    rst_n = 1'b1;
    repeat (5) @(posedge clk);
    check(!dac_enable && !out_enable && !inject_en, "reset leaves the ring stopped");

    if ($value$plusargs("sampler=%f", sampler_sigma))
      $display("sampler sigma %0.4f ring cycles", sampler_sigma);
    if ($test$plusargs("sweep")) begin
      sweep();
      far_starts();
      reference_returns();
      false_locks();
      if (errors == 0)
        $display("PASS wenlix_control_tb sweep");
      else
        $fatal(1, "FAIL wenlix_control_tb sweep: %0d errors", errors);
      $finish;
    end

    // LOCK AT N = 32
    write(1, 32 | (3 << 8));
    write(0, 1);
    wait_lock(1250, cycles);
    $display("lock at N = 32 after %0d cycles", cycles);
    check(locked && cycles < 1250, "lock at N = 32 within 5 us");
    repeat (400) @(posedge clk);
    offset_hz = frequency - 32 * FREF;
    $display("free-running offset at lock %0.2f MHz, code %0d", offset_hz / 1e6, code);
    check(locked && out_enable, "lock held");
    check(offset_hz < 2.0e6 && offset_hz > -2.0e6, "free-running ring within 2 MHz of N fref");

    // POST-DIVIDER CHANGE
    write(1, 32 | (1 << 6) | (3 << 8));
    repeat (2) @(posedge clk);
    check(!out_enable, "output gated during a post-divider change");
    repeat (6) @(posedge clk);
    check(out_enable && post_sel == 2'b01 && locked, "post-divider changed without relock");

    // CHANGE OF N
    write(1, 16 | (1 << 6) | (3 << 8));
    repeat (3) @(posedge clk);
    check(!locked && !out_enable, "change of N restarts");
    wait_lock(1250, cycles);
    $display("lock at N = 16 after %0d cycles", cycles);
    check(locked && cycles < 1250, "lock at N = 16 within 5 us");
    repeat (400) @(posedge clk);
    check(locked, "lock held at N = 16");

    // REFERENCE STOPPED
    reference_running = 1'b0;
    #(200 * PERIOD);
    check(fault && !locked && !inject_en && !out_enable, "stopped reference gates the outputs");
    reference_running = 1'b1;
    phase = phase + 0.37;
    wait_lock(1250, cycles);
    $display("relock after the reference stop in %0d cycles", cycles);
    check(locked && !fault, "relock after the reference returns");
    read(5, status);
    check(status[5], "lost is sticky");
    write(5, 1 << 5);
    read(5, status);
    check(!status[5] && status[3:0] == 7, "lost cleared, state locked");

    // SLIP AND RELOCK
    // A frequency step beyond the hold range slips the ring, and the count fails.
    extra_hz = 200.0e6;
    repeat (100) @(posedge clk);
    extra_hz = 0.0;
    repeat (300) @(posedge clk);
    read(5, status);
    check(status[5], "a slip is reported as a loss of lock");
    wait_lock(1250, cycles);
    $display("relock after a slip in %0d cycles", cycles);
    check(locked, "relock after a slip");
    write(5, 1 << 5);

    // HOLD TRACKING
    write(0, 1 | (1 << 4));
    repeat (20) @(posedge clk);
    held = code;
    extra_hz = 2.0e6;
    repeat (600) @(posedge clk);
    check(code == held, "hold tracking freezes the code");
    write(0, 1);
    repeat (600) @(posedge clk);
    check(code < held && locked, "tracking follows a faster ring after hold");
    extra_hz = 0.0;

    // OVERRIDES
    // A fixed code rarely balances the signs, so lock is flagged on the count alone here.
    write(4, 255 << 4);
    held = code;
    write(2, band);
    write(3, held);
    write(0, 1 | 2 | 4 | 8);
    repeat (3) @(posedge clk);
    check(!locked, "restart with overrides");
    wait_lock(1250, cycles);
    $display("lock with band and DAC overrides in %0d cycles", cycles);
    check(locked && code == held && dut.state == 4'd7, "lock at the override code");
    write(4, 32 << 4);
    write(0, 1 | 2);
    repeat (3) @(posedge clk);
    wait_lock(1250, cycles);
    check(locked, "lock after the overrides are cleared");

    // RAIL GUARD
    // The ring drifts slow until the code reaches the top rail, and the band moves one step faster.
    held = band;
    while (band == 4'(held) && cycle < 40000) begin
      extra_hz = extra_hz - 0.03e6;
      @(posedge clk);
    end
    $display("band move at cycle %0d, code %0d, extra %0.1f MHz", cycle, code, extra_hz / 1e6);
    check(band == 4'(held - 1), "rail guard moves one band faster");
    read(5, status);
    check(status[5] && status[9:8] == 0, "rail guard reports the loss without a fail cause");
    wait_lock(1250, cycles);
    $display("relock after the rail guard in %0d cycles", cycles);
    check(locked, "relock in the faster band");
    extra_hz = 0.0;

    // TARGET OUT OF RANGE
    scale = 0.3;
    write(0, 3);
    repeat (1250) @(posedge clk);
    read(5, status);
    $display("out of range: STATUS %h", status);
    check(status[3:0] == 15 && status[9:8] == 1 && fault, "fail cause range within 5 us");

    if (errors == 0)
      $display("PASS wenlix_control_tb");
    else
      $fatal(1, "FAIL wenlix_control_tb: %0d errors", errors);
    $finish;
  end

endmodule
