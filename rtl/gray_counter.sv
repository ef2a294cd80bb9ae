// Gray-coded count of feedback divider edges, in the divider's clock domain.
module gray_counter #(
    parameter int WIDTH = 8
) (
    input  logic             div_clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;

  assign binary_next = binary + WIDTH'(1);

  // Only one bit of gray moves at each edge, so the reference domain can sample it at any time.
  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

endmodule
