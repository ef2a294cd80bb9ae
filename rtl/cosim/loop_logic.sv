// Tracking integrator top for the ngspice co-simulation of the loop.
`timescale 1ps / 1ps

module loop_logic #(
    parameter int PRESET_CODE = 512,
    parameter int PRESET_FRACTION = 2048,  // 1/4096 LSB, half an LSB by default
    parameter int GAIN_SHIFT = 0,
    parameter bit SAMPLE_RAISES_CODE = 1'b1,
    parameter int ACQUIRE_CYCLES = 8,
    parameter int ENTRY_CYCLES = 0  // held pulses before the flop picks the start side
) (
    input  wire [3:0]  din,   // enable, rst_n, sample, ref
    output wire [23:0] dout   // sample copy, saturation, dac_bin, dac_therm
);

  wire clk = din[0];
  wire sample = din[1];
  wire rst_n = din[2];
  wire enable = din[3];

  logic [14:0] dac_therm;
  logic [5:0]  dac_bin;
  logic        saturated_high;
  logic        saturated_low;
  logic        sample_copy;
  logic [7:0]  cycles;
  logic        acquire;
  logic [7:0]  entry_count;
  logic        decide;
  logic [9:0]  start_code;

  // ACQUISITION
  // Whole-LSB steps for the first cycles after reset, then tracking at the fractional gain.
  always_ff @(posedge clk)
    if (!rst_n)
      cycles <= '0;
    else if (enable && acquire)
      cycles <= cycles + 8'd1;

  assign acquire = (cycles < 8'(ACQUIRE_CYCLES));

  // ENTRY
  // PRESET_CODE is held for ENTRY_CYCLES pulses, and the sample of the last one picks the
  // start: a high sample puts the level just under the boundary above the held code, a low one
  // just under the held code itself.
  always_ff @(posedge clk)
    if (!rst_n)
      entry_count <= '0;
    else if (entry_count <= 8'(ENTRY_CYCLES))
      entry_count <= entry_count + 8'd1;

  assign decide = (ENTRY_CYCLES > 0) && rst_n && (entry_count == 8'(ENTRY_CYCLES));
  assign start_code = (!decide || sample == SAMPLE_RAISES_CODE) ? 10'(PRESET_CODE)
                                                                : 10'(PRESET_CODE - 1);

  // INTEGRATOR
  // Reset loads the preset on the clock instead of clearing asynchronously, so the
  // DAC already shows PRESET_CODE while the loop is held in reset. PRESET_FRACTION starts
  // the integrator where a settling run left it.
  tracking_integrator #(
      .SAMPLE_RAISES_CODE(SAMPLE_RAISES_CODE)
  ) integrator (
      .clk           (clk),
      .rst_n         (1'b1),
      .enable        (enable),
      .sample        (sample),
      .acquire       (acquire),
      .gain_shift    (3'(GAIN_SHIFT)),
      .preset_load   (!rst_n || decide),
      .preset_code   (start_code),
      .preset_fraction(12'(PRESET_FRACTION)),
      .offset        (6'sd0),
      .code          (),
      .dac_code      (),
      .dac_therm     (dac_therm),
      .dac_bin       (dac_bin),
      .saturated_high(saturated_high),
      .saturated_low (saturated_low)
  );

  // PROBE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      sample_copy <= 1'b0;
    else
      sample_copy <= sample;

  assign dout = {sample_copy, saturated_low, saturated_high, dac_bin, dac_therm};

endmodule
