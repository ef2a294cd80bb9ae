// Entry of the co-simulated loop logic: the held code, then the start the last sample picks.
`timescale 1ps / 1ps

module loop_logic_entry_tb;

  logic        ref_clock = 1'b0;
  logic        sample = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b0;
  wire  [23:0] dout;
  int          failures = 0;

  loop_logic #(
      .PRESET_CODE(400),
      .PRESET_FRACTION(4096 - 256),
      .ACQUIRE_CYCLES(0),
      .ENTRY_CYCLES(3)
  ) dut (
      .din ({enable, rst_n, sample, ref_clock}),
      .dout(dout)
  );

  function automatic int code_of(input logic [23:0] bits);
    int units = 0;
    for (int i = 0; i < 15; i++)
      units += bits[i];
    return units * 64 + int'(bits[20:15]);
  endfunction

  task automatic edge_with(input logic level);
    sample = level;
    #100 ref_clock = 1'b1;
    #1900 ref_clock = 1'b0;
    #2000;
  endtask

  task automatic expect_code(input int wanted, input string where);
    if (code_of(dout) != wanted) begin
      $display("FAIL %s: code %0d, expected %0d", where, code_of(dout), wanted);
      failures++;
    end
  endtask

  // One run: reset, three held pulses with samples HELD, then the deciding sample LAST.
  task automatic run(input logic [2:0] held, input logic last, input int start, input string name);
    rst_n = 1'b0;
    enable = 1'b0;
    edge_with(1'b0);
    expect_code(400, {name, ", preset in reset"});
    rst_n = 1'b1;
    for (int i = 0; i < 3; i++) begin
      edge_with(held[i]);
      expect_code(400, {name, ", held pulse"});
    end
    enable = 1'b1;
    edge_with(last);
    expect_code(start, {name, ", start picked"});
  endtask

  initial begin
    run(3'b000, 1'b1, 400, "high after lows");
    run(3'b111, 1'b0, 399, "low after highs");
    run(3'b101, 1'b1, 400, "high");
    run(3'b010, 1'b0, 399, "low");
    $display("entry checks done, %0d failures", failures);
    if (failures)
      $display("FAIL entry");
    $finish;
  end

endmodule
