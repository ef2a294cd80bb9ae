// Self-checking testbench for the tracking integrator.
`timescale 1ns / 1ps

module tracking_integrator_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b0;
  logic        sample = 1'b0;
  logic        acquire = 1'b0;
  logic [2:0]  gain_shift = 3'd0;
  logic        preset_load = 1'b0;
  logic [9:0]  preset_code = '0;
  logic [11:0] preset_fraction = 12'h800;
  logic signed [5:0] offset = '0;

  logic [9:0]  code;
  logic [9:0]  dac_code;
  logic [14:0] dac_therm;
  logic [5:0]  dac_bin;
  logic        saturated_high;
  logic        saturated_low;
  logic [9:0]  code_falling;
  logic        low_falling;

  int errors = 0;
  int decode_codes[11] = '{0, 1, 63, 64, 127, 512, 575, 576, 960, 1022, 1023};

  always #2 clk = !clk;

  tracking_integrator dut (.*);

  // Same inputs with the opposite polarity.
  tracking_integrator #(
      .SAMPLE_RAISES_CODE(1'b0)
  ) dut_falling (
      .clk, .rst_n, .enable, .sample, .acquire, .gain_shift, .preset_load, .preset_code,
      .preset_fraction, .offset,
      .code          (code_falling),
      .dac_code      (),
      .dac_therm     (),
      .dac_bin       (),
      .saturated_high(),
      .saturated_low (low_falling)
  );

  // HELPERS
  task automatic check(input bit condition, input string what);
    if (!condition) begin
      errors++;
      $display("FAIL at %0t: %s (code %0d therm %b bin %0d high %b low %b)", $time, what,
               code, dac_therm, dac_bin, saturated_high, saturated_low);
    end
  endtask

  task automatic tick();
    @(posedge clk);
    #1;
  endtask

  task automatic preset(input int value);
    preset_code = 10'(value);
    preset_load = 1'b1;
    tick();
    preset_load = 1'b0;
  endtask

  // Steps until the code leaves start, or limit if it never does.
  task automatic run_until_change(input int limit, input bit direction, output int cycles);
    logic [9:0] start;
    start = code;
    sample = direction;
    enable = 1'b1;
    cycles = limit;
    for (int i = 1; i <= limit; i++) begin
      tick();
      if (code != start) begin
        cycles = i;
        break;
      end
    end
    enable = 1'b0;
  endtask

  task automatic run(input int count, input bit direction);
    sample = direction;
    enable = 1'b1;
    repeat (count) tick();
    enable = 1'b0;
  endtask

  function automatic bit decode_ok(input int value);
    logic [14:0] therm;
    for (int i = 0; i < 15; i++)
      therm[i] = (value >> 6) > i;
    return code == 10'(value) && dac_therm == therm && dac_bin == 6'(value);
  endfunction

  initial begin
    int cycles;

    // RESET
    #3;
    // Icarus 13 reports $isunknown of a concatenation as 1, so the reduction is tested.
    check((^{code, dac_therm, dac_bin, saturated_high, saturated_low}) !== 1'bx,
          "known outputs in reset");
    check(code == 0 && dac_therm == 0 && dac_bin == 0, "reset clears the code");
    check(saturated_low && !saturated_high, "reset flags");
    tick();
    rst_n = 1'b1;
    tick();

    // PRESET AND DECODE
    foreach (decode_codes[k]) begin
      preset(decode_codes[k]);
      check(decode_ok(decode_codes[k]), $sformatf("decode of %0d", decode_codes[k]));
      check(!saturated_high && !saturated_low, $sformatf("no saturation at %0d", decode_codes[k]));
    end

    // Preset wins over integration.
    preset(300);
    sample = 1'b1;
    enable = 1'b1;
    preset_code = 10'd301;
    preset_load = 1'b1;
    repeat (3) tick();
    preset_load = 1'b0;
    enable = 1'b0;
    check(code == 301, "preset has priority");

    // HOLD
    preset(512);
    sample = 1'b1;
    repeat (40) tick();
    check(code == 512, "no motion while disabled");

    // STEP COUNT AT 1/16 LSB
    // From a half fraction the first step up is 8 cycles away and the first step down 9.
    preset(512);
    run_until_change(64, 1'b1, cycles);
    check(cycles == 8 && code == 513, $sformatf("first step up after %0d cycles", cycles));
    run_until_change(64, 1'b1, cycles);
    check(cycles == 16 && code == 514, $sformatf("next step up after %0d cycles", cycles));

    preset(512);
    run(16, 1'b1);
    check(code == 513, "16 cycles up give exactly one LSB");
    run(16, 1'b0);
    check(code == 512, "16 cycles down return to the preset");
    run(16, 1'b0);
    check(code == 511, "16 more cycles down give one LSB");

    preset(512);
    run_until_change(64, 1'b0, cycles);
    check(cycles == 9 && code == 511, $sformatf("first step down after %0d cycles", cycles));
    run_until_change(64, 1'b0, cycles);
    check(cycles == 16 && code == 510, $sformatf("next step down after %0d cycles", cycles));

    // PRESET FRACTION
    // Fifteen sixteenths of an LSB up, the next code is one step away and the one below 16.
    preset_fraction = 12'hF00;
    preset(512);
    run_until_change(64, 1'b1, cycles);
    check(cycles == 1 && code == 513, $sformatf("from 15/16 up after %0d cycles", cycles));
    preset(512);
    run_until_change(64, 1'b0, cycles);
    check(cycles == 16 && code == 511, $sformatf("from 15/16 down after %0d cycles", cycles));
    preset_fraction = 12'h000;
    preset(512);
    run_until_change(64, 1'b0, cycles);
    check(cycles == 1 && code == 511, $sformatf("from zero down after %0d cycles", cycles));
    preset_fraction = 12'h800;

    // Up and down in equal numbers leave the code alone.
    preset(700);
    for (int i = 0; i < 40; i++)
      run(1, i[0]);
    check(code == 700, "alternating sign holds the code");

    // LOWER GAINS
    for (int shift = 1; shift < 8; shift++) begin
      gain_shift = 3'(shift);
      preset(200);
      run(16 << shift, 1'b1);
      check(code == 201, $sformatf("one LSB up at gain shift %0d", shift));
      run((16 << shift) - 1, 1'b0);
      check(code == 200, $sformatf("back down at gain shift %0d", shift));
    end
    gain_shift = 3'd0;

    // SATURATION HIGH
    preset(1023);
    run(7, 1'b1);
    check(code == 1023 && !saturated_high, "short of the top rail");
    run(1, 1'b1);
    check(code == 1023 && saturated_high && !saturated_low, "top rail reached");
    run(50, 1'b1);
    check(code == 1023 && saturated_high, "top rail holds");
    check(decode_ok(1023), "decode at the top rail");
    run(1, 1'b0);
    check(code == 1023 && !saturated_high, "leaves the top rail in one step");
    run(16, 1'b0);
    check(code == 1022, "one LSB below the top rail");

    // SATURATION LOW
    preset(0);
    run(7, 1'b0);
    check(code == 0 && !saturated_low, "short of the bottom rail");
    run(1, 1'b0);
    check(code == 0 && saturated_low && !saturated_high, "bottom rail reached");
    run(50, 1'b0);
    check(code == 0 && saturated_low, "bottom rail holds");
    run(1, 1'b1);
    check(code == 0 && !saturated_low, "leaves the bottom rail in one step");
    run(16, 1'b1);
    check(code == 1, "one LSB above the bottom rail");

    // Rail clamp with a step that does not divide the distance.
    gain_shift = 3'd7;
    preset(1023);
    run(1023, 1'b1);
    check(code == 1023 && !saturated_high, "1023 small steps stay below the rail");
    run(1, 1'b1);
    check(saturated_high, "the 1024th small step clamps");
    gain_shift = 3'd0;

    // ACQUISITION
    preset(300);
    acquire = 1'b1;
    run(5, 1'b1);
    check(code == 305, "whole-LSB steps up while acquiring");
    run(3, 1'b0);
    check(code == 302, "whole-LSB steps down while acquiring");
    acquire = 1'b0;
    run(7, 1'b1);
    check(code == 302, "fraction kept at one half after acquiring");
    run(1, 1'b1);
    check(code == 303, "tracking resumes from the acquired code");

    // POLARITY
    preset(512);
    run(16, 1'b1);
    check(code == 513 && code_falling == 511, "sample=1 lowers the code with the other polarity");
    preset(512);
    run(16, 1'b0);
    check(code == 511 && code_falling == 513, "sample=0 raises the code with the other polarity");
    preset(0);
    run(8, 1'b1);
    check(low_falling && code_falling == 0, "other polarity saturates low on sample=1");

    // DAC OFFSET
    preset(500);
    offset = 6'sd12;
    tick();
    check(code == 500 && dac_code == 512, "offset moves the DAC only");
    check(dac_therm == 15'h00ff && dac_bin == 0, "decode of the offset code");
    offset = -6'sd12;
    tick();
    check(code == 500 && dac_code == 488, "negative offset");
    preset(5);
    check(dac_code == 0, "offset clamps at code 0");
    preset(1020);
    offset = 6'sd12;
    tick();
    check(dac_code == 1023 && dac_therm == '1 && dac_bin == 6'd63, "offset clamps at code 1023");
    offset = '0;
    tick();
    check(dac_code == 1020, "offset removed");

    // RESET AGAIN
    preset(800);
    #1 rst_n = 1'b0;
    #1;
    check(code == 0 && dac_therm == 0 && saturated_low, "asynchronous reset");
    rst_n = 1'b1;

    if (errors == 0)
      $display("PASS tracking_integrator_tb");
    else
      $fatal(1, "FAIL tracking_integrator_tb: %0d errors", errors);
    $finish;
  end

endmodule
