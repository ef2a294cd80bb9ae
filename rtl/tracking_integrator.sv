// Sign integrator with a fractional gain that sets the header DAC code.
module tracking_integrator #(
    parameter bit SAMPLE_RAISES_CODE = 1'b1
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              sample,
    input  logic              acquire,     // whole-LSB steps
    input  logic [2:0]        gain_shift,
    input  logic              preset_load,
    input  logic [9:0]        preset_code,
    input  logic [11:0]       preset_fraction,  // 1/4096 LSB above preset_code
    input  logic signed [5:0] offset,      // added at the DAC only, level untouched
    output logic [9:0]        code,
    output logic [9:0]        dac_code,
    output logic [14:0]       dac_therm,
    output logic [5:0]        dac_bin,
    output logic              saturated_high,
    output logic              saturated_low
);

  localparam int FRACTION = 12;
  localparam int WIDTH = 10 + FRACTION;
  localparam logic [WIDTH-1:0] TOP = '1;
  localparam logic [WIDTH-1:0] STEP_MAX = WIDTH'(1) << (FRACTION - 4);  // 1/16 LSB
  localparam logic [WIDTH-1:0] STEP_ACQUIRE = WIDTH'(1) << FRACTION;

  logic [WIDTH-1:0] level;
  logic [WIDTH-1:0] level_next;
  logic [WIDTH-1:0] step;
  logic             raise;
  logic [11:0]      shifted;
  logic [9:0]       applied;

  function automatic logic [14:0] thermometer(input logic [3:0] segment);
    for (int i = 0; i < 15; i++)
      thermometer[i] = segment > 4'(i);
  endfunction

  // NEXT LEVEL
  assign step = acquire ? STEP_ACQUIRE : STEP_MAX >> gain_shift;
  assign raise = (sample == SAMPLE_RAISES_CODE);

  always_comb begin
    level_next = level;
    if (preset_load)
      level_next = {preset_code, preset_fraction};
    else if (enable && raise)
      level_next = (level > TOP - step) ? TOP : level + step;
    else if (enable)
      level_next = (level < step) ? '0 : level - step;
  end

  // DAC CODE WITH OFFSET
  assign shifted = {2'b00, level_next[WIDTH-1 -: 10]} + {{6{offset[5]}}, offset};

  assign applied = shifted[11] ? '0 : shifted[10] ? '1 : shifted[9:0];

  // STATE AND DAC OUTPUTS
  // The decodes are registered from level_next so that no DAC gate sees a decode glitch.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      level          <= '0;
      dac_code       <= '0;
      dac_therm      <= '0;
      dac_bin        <= '0;
      saturated_high <= 1'b0;
      saturated_low  <= 1'b1;
    end else begin
      level          <= level_next;
      dac_code       <= applied;
      dac_therm      <= thermometer(applied[9:6]);
      dac_bin        <= applied[5:0];
      saturated_high <= (level_next == TOP);
      saturated_low  <= (level_next == '0);
    end
  end

  assign code = level[WIDTH-1 -: 10];

endmodule
