// Reset test of wenlix_control: every output bit through reset and the cycles after it.
`timescale 1ps / 1ps

module wenlix_control_reset_tb;

  localparam int PERIOD = 4000;
  localparam int DIVIDER_HALF = 1130;   // unrelated to the reference on purpose
  localparam int RESET_CYCLES = 16;
  localparam int WIDTH = 56;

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

  logic [WIDTH-1:0] outputs;
  logic [WIDTH-1:0] unknown = '0;
  bit               watching = 1'b0;
  int               cycles = 1000;
  int               cycle = 0;
  int               seed = 7;
  bit               started = 1'b0;

  wenlix_control dut (.*);

  assign outputs = {reg_rdata, band, dac_therm, dac_bin, dac_enable, inject_en, pulse_width,
                    ratio, post_sel, out_enable, locked, fault};

  // CLOCKS AND STIMULUS
  always #(PERIOD / 2) clk = !clk;
  always #(DIVIDER_HALF) div_clk = !div_clk;

  // The read address walks through every register, except during the enabling write.
  always @(negedge clk) begin
    sample <= $random(seed);
    crossing <= $random(seed);
    if (!reg_write)
      reg_addr <= 4'(cycle);
    cycle++;
  end

  // SAMPLING
  // Bits are tested one at a time, because a reduction of a concatenation is not reliable here.
  task automatic look();
    if (watching)
      for (int i = 0; i < WIDTH; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
          unknown[i] = 1'b1;
  endtask

  always @(negedge clk) #1 look();
  always @(negedge clk) started |= (dac_enable === 1'b1);
  always @(posedge clk) #(PERIOD / 4) look();
  always @(div_clk) #1 look();

  function automatic string bit_name(input int index);
    string names[12] = '{"fault", "locked", "out_enable", "post_sel", "ratio", "pulse_width",
                         "inject_en", "dac_enable", "dac_bin", "dac_therm", "band", "reg_rdata"};
    int widths[12] = '{1, 1, 1, 2, 6, 2, 1, 1, 6, 15, 4, 16};
    int low;
    low = 0;
    for (int k = 0; k < 12; k++) begin
      if (index < low + widths[k])
        return $sformatf("%s[%0d]", names[k], index - low);
      low += widths[k];
    end
    return "?";
  endfunction

  initial begin
    void'($value$plusargs("cycles=%d", cycles));

    // RESET
    #1 rst_n = 1'b0;
    repeat (RESET_CYCLES / 2) @(negedge clk);
    watching = 1'b1;
    repeat (RESET_CYCLES / 2) @(negedge clk);
    rst_n = 1'b1;

    // FIRST CYCLES, WITH THE SEQUENCE ENABLED
    repeat (8) @(negedge clk);
    #1;
    reg_wdata = 16'h0001;
    reg_addr = 4'd0;
    reg_write = 1'b1;
    @(negedge clk);
    #1 reg_write = 1'b0;
    repeat (cycles - 9) @(negedge clk);

    for (int i = 0; i < WIDTH; i++)
      if (unknown[i])
        $display("unknown %s", bit_name(i));
    $display("sequence_started = %0d", started);
    $display("unknown_bits = %0d", $countones(unknown));
    $display("cycles = %0d", cycles + RESET_CYCLES / 2);
    $display("reset test done");
    $finish;
  end

endmodule
